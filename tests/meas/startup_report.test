package require tcltest 2.5
namespace import tcltest::*
package require harvest_startup_report

set cases [file join [file dirname [file normalize [info script]]] .. cases meas]

proc write_scalars {folder lines} {
    file mkdir $folder
    set channel [open [file join $folder scalars.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

set folder [file join [temporaryDirectory] startup_run]

test startup-1 {worst device of each kind and the worst of the three} -body {
    set figures [harvest_startup::figures [file join $cases startup_run]]
    list [dict get $figures vgs_peak_v] [dict get $figures vgs_peak_device] \
        [dict get $figures vds_peak_v] [dict get $figures vds_peak_device] \
        [dict get $figures vgd_peak_v] [dict get $figures vgd_peak_device] \
        [dict get $figures stress_peak_v]
} -result {1.75 mp1 1.71 mf 2.18 mn1 2.18}

test startup-2 {a drain-source peak above the others is the worst} -setup {
    write_scalars $folder {
        "vgs_mn1 = 1.2" "vds_mn1 = -1.97" "vgd_mn1 = 1.5"
        "vgs_mp1 = 1.6" "vds_mp1 = 1.1" "vgd_mp1 = 1.7"
    }
} -body {
    set figures [harvest_startup::figures $folder]
    list [dict get $figures stress_peak_v] [dict get $figures vgd_peak_device]
} -cleanup {
    file delete -force $folder
} -result {1.97 mp1}

test startup-3 {the same figures with the devices in the other order} -setup {
    write_scalars $folder {
        "vgs_mp1 = 1.6" "vds_mp1 = 1.1" "vgd_mp1 = 1.7"
        "vgs_mn1 = 1.2" "vds_mn1 = -1.97" "vgd_mn1 = 1.5"
    }
} -body {
    set figures [harvest_startup::figures $folder]
    list [dict get $figures stress_peak_v] [dict get $figures vgd_peak_device]
} -cleanup {
    file delete -force $folder
} -result {1.97 mp1}

test startup-4 {a device without its gate-drain peak fails} -body {
    harvest_startup::figures [file join $cases startup_no_vgd]
} -returnCodes error -result {no scalar vgd_mf was written}

test startup-5 {a run that wrote no scalars fails} -body {
    harvest_startup::figures [file join [temporaryDirectory] absent]
} -returnCodes error -match glob -result {*scalars.txt is missing*}

test startup-6 {a garbled peak fails} -setup {
    write_scalars $folder {"vgs_mn1 = 1.2" "vds_mn1 = 1.1x" "vgd_mn1 = 1.5"}
} -body {
    harvest_startup::figures $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*vds_mn1*not a number: 1.1x*}

cleanupTests
