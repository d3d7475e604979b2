package require tcltest 2.5
namespace import tcltest::*
package require harvest_switching_report

set cases [file join [file dirname [file normalize [info script]]] .. cases meas]
set pi [expr {acos(-1.0)}]
set omega [expr {2 * $pi * 2.4e9}]

# Half-sine switch currents at phase theta. The NMOS of branch dp conducts
# for sin(theta) > 0.05 and its PMOS for sin(theta - pi + lead_dp) > 0.05, so
# both carry more than 5% of their peaks for lead - 2 asin(0.05) of each
# cycle; branch dn runs half a cycle later with lead_dn. The drains swing
# 0.4 + 0.5 cos and the branch currents 5 mA cos + 2 mA, so turn-on and
# turn-off read different values.
proc write_window {folder lead_dp lead_dn} {
    global omega pi
    file mkdir $folder
    set channel [open [file join $folder switching.dat] w]
    puts $channel "window_time v_out v_dp v_dn i_dp i_dn i_mn1 i_mn2 i_mp1 i_mp2"
    for {set index 0} {$index <= 1700} {incr index} {
        set time [expr {$index * 1e-12}]
        set theta [expr {$omega * $time}]
        set other [expr {$theta + $pi}]
        set row [list $time 0.7 \
            [expr {0.4 + 0.5 * cos($theta)}] [expr {0.4 + 0.5 * cos($other)}] \
            [expr {5e-3 * cos($theta) + 2e-3}] [expr {5e-3 * cos($other) + 2e-3}] \
            [expr {10e-3 * max(0.0, sin($theta))}] [expr {10e-3 * max(0.0, sin($other))}] \
            [expr {-8e-3 * max(0.0, sin($theta - $pi + $lead_dp))}] [expr {-8e-3 * max(0.0, sin($other - $pi + $lead_dn))}]]
        puts $channel $row
    }
    close $channel
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set folder [file join [temporaryDirectory] switching_run]
set edge [expr {asin(0.05)}]

test switching-1 {turn-on voltage and turn-off current of each switch} -setup {
    write_window $folder 0.5 0.8
} -body {
    set figures [harvest_switching::figures $folder]
    list \
        [near [dict get $figures peak_mn1_ma] 10 0.01] \
        [near [dict get $figures peak_mp2_ma] 8 0.01] \
        [near [dict get $figures turn_on_vds_mn1_mv] [expr {1e3 * (0.4 + 0.5 * cos($edge))}] 0.5] \
        [near [dict get $figures turn_on_vds_mn2_mv] [expr {1e3 * (0.4 + 0.5 * cos($edge))}] 0.5] \
        [near [dict get $figures turn_on_vds_mp1_mv] [expr {1e3 * (0.4 - 0.5 * cos(0.5 - $edge) - 0.7)}] 0.5] \
        [near [dict get $figures turn_on_vds_mp2_mv] [expr {1e3 * (0.4 - 0.5 * cos(0.8 - $edge) - 0.7)}] 0.5] \
        [near [dict get $figures turn_off_mn1_pct] [expr {10 * abs(-5 * cos($edge) + 2)}] 0.2] \
        [near [dict get $figures turn_off_mp1_pct] [expr {100 / 8.0 * abs(5 * cos(0.5 + $edge) + 2)}] 0.2]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1 1 1}

test switching-2 {overlap of each branch and the worst} -setup {
    write_window $folder 0.5 0.8
} -body {
    set figures [harvest_switching::figures $folder]
    list \
        [near [dict get $figures overlap_dp_pct] [expr {100 * (0.5 - 2 * $edge) / (2 * $pi)}] 0.05] \
        [near [dict get $figures overlap_dn_pct] [expr {100 * (0.8 - 2 * $edge) / (2 * $pi)}] 0.05] \
        [near [dict get $figures overlap_pct] [expr {100 * (0.8 - 2 * $edge) / (2 * $pi)}] 0.05]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test switching-3 {the same worst overlap on the other branch} -setup {
    write_window $folder 0.8 0.5
} -body {
    near [dict get [harvest_switching::figures $folder] overlap_pct] [expr {100 * (0.8 - 2 * $edge) / (2 * $pi)}] 0.05
} -cleanup {
    file delete -force $folder
} -result 1

test switching-4 {switches that never conduct together do not overlap} -setup {
    write_window $folder 0.0 0.05
} -body {
    dict get [harvest_switching::figures $folder] overlap_pct
} -cleanup {
    file delete -force $folder
} -result 0.0

test switching-5 {a missing window fails} -body {
    harvest_switching::figures [file join [temporaryDirectory] absent]
} -returnCodes error -match glob -result {*switching.dat is missing*}

test switching-6 {a garbled window fails} -body {
    harvest_switching::figures [file join $cases switching_garbled]
} -returnCodes error -match glob -result {*not a number: nan*}

test switching-7 {a window without a switch current fails} -body {
    harvest_switching::figures [file join $cases switching_no_mp2]
} -returnCodes error -match glob -result {*no column i_mp2*}

cleanupTests
