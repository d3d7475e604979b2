package require tcltest 2.5
namespace import tcltest::*
package require harvest_calibrate_report

set pi [expr {acos(-1.0)}]
set omega [expr {2 * $pi * 2.4e9}]

# A run folder with known answers: 0.7 V out, the port at 100 ohm
# (S11 -9.54 dB), the gate 206 degrees behind the branch current, the NMOS
# turning on at 20 mV and the PMOS at 30 mV short of VOUT.
proc write_run {folder args} {
    global pi omega
    array set option {sel 3 codes {0.50 0.60 0.65 0.70 0.72 0.69 0.60 0.50} stress {} drop {}}
    array set option $args
    file mkdir $folder

    set channel [open [file join $folder scalars.txt] w]
    puts $channel "t_start = 5.2e-07"
    puts $channel "t_done = 4.132e-06"
    puts $channel "iddc = -4.2e-05"
    foreach {name value} [concat {vgs_mn1 1.1 vgs_mn2 1.2 vgs_mp1 -1.7 vgs_mp2 1.3 vds_mn1 1.4 vds_mn2 1.45 vds_mp1 1.2 vds_mp2 1.1} $option(stress)] {
        puts $channel "$name = $value"
    }
    for {set code 0} {$code < 8} {incr code} {
        puts $channel "sel$code = [expr {$code == $option(sel) ? 1.8 : 0.0}]"
        if {$option(codes) ne {}} {
            puts $channel "vout_code$code = [lindex $option(codes) $code]"
        }
    }
    close $channel

    # emf 2 V peak behind 50 ohm into 100 ohm: port 4/3 V, current 13.3 mA
    set channel [open [file join $folder window.dat] w]
    puts $channel "window_time v_in v_emf v_out i_branch v_dp v_dn v_gn1 v_gn2 v_gp1 v_gp2"
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {4.2e-6 + $index * 5e-12}]
        set phase [expr {$omega * $time}]
        set emf [expr {2.0 * cos($phase)}]
        set port [expr {$emf * 100.0 / 150.0}]
        set branch [expr {0.01 * cos($phase)}]
        set wave1 [expr {cos($phase - 206 * $pi / 180)}]
        set wave2 [expr {cos($phase - 26 * $pi / 180)}]
        set gate1 [expr {0.45 + 0.5 * $wave1}]
        set gate2 [expr {0.45 + 0.5 * $wave2}]
        # PMOS gates swing with the NMOS gates and cross |VGS| = 0.55 V at wave 0.5
        set pgate1 [expr {-0.1 + 0.5 * $wave1}]
        set pgate2 [expr {-0.1 + 0.5 * $wave2}]
        # drains sit at 20 mV around the NMOS turn-on and 30 mV below VOUT around the PMOS one
        set drain1 [expr {abs($wave1) < 0.2 ? 0.02 : (abs($wave1 - 0.5) < 0.2 ? 0.67 : 0.5)}]
        set drain2 [expr {abs($wave2) < 0.2 ? 0.02 : (abs($wave2 - 0.5) < 0.2 ? 0.67 : 0.5)}]
        puts $channel "$time $port $emf 0.7 $branch $drain1 $drain2 $gate1 $gate2 $pgate1 $pgate2"
    }
    close $channel
    foreach name $option(drop) {
        file delete [file join $folder $name]
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set folder [file join [temporaryDirectory] calibrate_run]
set harvest_report::nfet_threshold 0.45
set harvest_report::pfet_threshold 0.55

test report-1 {known figures from a synthetic run} -setup {
    write_run $folder
} -body {
    set figures [harvest_report::figures $folder 6 250 1.8]
    list \
        [near [dict get $figures pce_pct] [expr {100 * 0.49 / (250 * 3.981e-3)}] 0.05] \
        [near [dict get $figures s11_db] -9.542 0.02] \
        [near [dict get $figures gate_lag_deg] 206 0.5] \
        [dict get $figures lock_cycles] \
        [dict get $figures code] \
        [near [dict get $figures iddc_ua] 42 1e-6] \
        [near [dict get $figures turn_on_nfet_mv] 20 1e-6] \
        [near [dict get $figures turn_on_pfet_mv] 30 1e-6]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 37 3 1 1 1}

test report-2 {best forced code and shortfall} -setup {
    write_run $folder
} -body {
    set figures [harvest_report::figures $folder 6 250 1.8]
    list [dict get $figures best_code] \
        [near [dict get $figures shortfall_pts] [expr {100 * (0.72 * 0.72 - 0.49) / (250 * 3.981e-3)}] 0.05]
} -cleanup {
    file delete -force $folder
} -result {4 1}

test report-3 {the same best code with the forced values reversed} -setup {
    write_run $folder codes {0.50 0.60 0.69 0.72 0.70 0.65 0.60 0.50}
} -body {
    dict get [harvest_report::figures $folder 6 250 1.8] best_code
} -cleanup {
    file delete -force $folder
} -result 3

test report-4 {worst stress device in either order} -setup {
    write_run $folder stress {vds_bias1 -1.9}
} -body {
    set figures [harvest_report::figures $folder 10 450 1.8]
    list [dict get $figures vgs_peak_device] [dict get $figures vgs_peak_v] \
        [dict get $figures vds_peak_device] [dict get $figures vds_peak_v]
} -cleanup {
    file delete -force $folder
} -result {mp1 1.7 bias1 1.9}

test report-5 {no forced codes gives no shortfall} -setup {
    write_run $folder codes {}
} -body {
    dict exists [harvest_report::figures $folder 0 250 1.8] shortfall_pts
} -cleanup {
    file delete -force $folder
} -result 0

test report-9 {a gate drive that never reaches threshold gives no turn-on} -setup {
    write_run $folder
} -body {
    set harvest_report::nfet_threshold 2.0
    set figures [harvest_report::figures $folder 0 250 1.8]
    list [dict exists $figures turn_on_nfet_mv] [dict exists $figures turn_on_pfet_mv]
} -cleanup {
    set harvest_report::nfet_threshold 0.45
    file delete -force $folder
} -result {0 1}

test report-6 {two select lines high fails} -setup {
    write_run $folder
    set channel [open [file join $folder scalars.txt] a]
    puts $channel "sel5 = 1.8"
    close $channel
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not one-hot*}

test report-7 {a missing window file fails} -setup {
    write_run $folder drop window.dat
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*window.dat is missing*}

test report-8 {a run where done never rose fails} -setup {
    write_run $folder
    set channel [open [file join $folder scalars.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder scalars.txt] w]
    puts $channel [string map {"t_done = 4.132e-06" ""} $text]
    close $channel
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no scalar t_done*}

cleanupTests
