package require tcltest 2.5
namespace import tcltest::*
package require harvest_calibrate_report

set pi [expr {acos(-1.0)}]
set omega [expr {2 * $pi * 2.4e9}]

# A run folder with known answers: 0.7 V out, the port at 100 ohm
# (S11 -9.54 dB), the gate 206 degrees behind the branch current, and after
# the code step the NMOS gate settling with 25 ns and the PMOS gate with
# 12.5 ns (4% in 80.5 and 40.2 ns).
proc write_run {folder args} {
    global pi omega
    array set option {search 1 staircase 1 ramp 0 sel 3 codes {0.50 0.60 0.65 0.70 0.72 0.69 0.60 0.50} stress {} drop {}}
    array set option $args
    file mkdir $folder

    set channel [open [file join $folder scalars.txt] w]
    puts $channel "search = $option(search)"
    puts $channel "staircase = $option(staircase)"
    if {$option(search)} {
        puts $channel "t_start = 5.2e-07"
        puts $channel "t_done = 4.132e-06"
        puts $channel "iddc = -4.2e-05"
        for {set code 0} {$code < 8} {incr code} {
            puts $channel "sel$code = [expr {$code == $option(sel) ? 1.8 : 0.0}]"
        }
    }
    set stress {
        vgs_mn1 1.1 vds_mn1 1.4 vgd_mn1 1.5
        vgs_mn2 1.2 vds_mn2 1.45 vgd_mn2 1.85
        vgs_mp1 -1.7 vds_mp1 1.2 vgd_mp1 1.6
        vgs_mp2 1.3 vds_mp2 1.1 vgd_mp2 1.0
    }
    foreach {name value} [concat $stress $option(stress)] {
        puts $channel "$name = $value"
    }
    if {$option(staircase)} {
        for {set code 0} {$code < [llength $option(codes)]} {incr code} {
            puts $channel "vout_code$code = [lindex $option(codes) $code]"
        }
    }
    close $channel

    # emf 2 V peak behind 50 ohm into 100 ohm: port 4/3 V, current 13.3 mA
    if {$option(search)} {
        set channel [open [file join $folder window.dat] w]
        puts $channel "window_time v_in v_emf v_out i_branch v_gn1"
        for {set index 0} {$index <= 4000} {incr index} {
            set time [expr {4.2e-6 + $index * 5e-12}]
            set phase [expr {$omega * $time}]
            set emf [expr {2.0 * cos($phase)}]
            set port [expr {$emf * 100.0 / 150.0}]
            set branch [expr {0.01 * cos($phase)}]
            set gate [expr {0.45 + 0.5 * cos($phase - 206 * $pi / 180)}]
            set vout [expr {0.7 + $option(ramp) * ($time - 4.21e-6) + 0.01 * cos(2 * $phase)}]
            puts $channel "$time $port $emf $vout $branch $gate"
        }
        close $channel
    }

    # code step 50 ns into the file
    if {$option(staircase)} {
        set channel [open [file join $folder step.dat] w]
        puts $channel "step_time v_gn1 v_gp1 v_bn v_bp"
        for {set index 0} {$index <= 500} {incr index} {
            set time [expr {6.63e-6 + $index * 0.5e-9}]
            set after [expr {max(0.0, $time - 6.68e-6)}]
            set gn [expr {0.60 + 0.06 * (1 - exp(-$after / 25e-9))}]
            set gp [expr {0.10 - 0.05 * (1 - exp(-$after / 12.5e-9))}]
            puts $channel "$time $gn $gp 0.6 0.1"
        }
        close $channel
    }
    foreach name $option(drop) {
        file delete [file join $folder $name]
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set folder [file join [temporaryDirectory] calibrate_run]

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
        [near [dict get $figures settle_nfet_ns] 80.5 1.5] \
        [dict exists $figures settle_pfet_ns]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 37 3 1 1 0}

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

test report-4 {worst stress device of each kind} -setup {
    write_run $folder stress {vgs_ma1 0.9 vds_ma1 -1.9 vgd_ma1 0.2}
} -body {
    set figures [harvest_report::figures $folder 10 450 1.8]
    list [dict get $figures vgs_peak_device] [dict get $figures vgs_peak_v] \
        [dict get $figures vds_peak_device] [dict get $figures vds_peak_v] \
        [dict get $figures vgd_peak_device] [dict get $figures vgd_peak_v]
} -cleanup {
    file delete -force $folder
} -result {mp1 1.7 ma1 1.9 mn2 1.85}

test report-5 {a gate-drain peak written last wins} -setup {
    write_run $folder stress {vgs_ma1 0.9 vds_ma1 0.8 vgd_ma1 -1.99}
} -body {
    set figures [harvest_report::figures $folder 10 450 1.8]
    list [dict get $figures vgd_peak_device] [dict get $figures vgd_peak_v]
} -cleanup {
    file delete -force $folder
} -result {ma1 1.99}

test report-6 {a run without the staircase gives no forced codes and needs no step} -setup {
    write_run $folder staircase 0 drop step.dat
} -body {
    set figures [harvest_report::figures $folder 0 250 1.8]
    list [dict exists $figures shortfall_pts] [dict exists $figures best_code] \
        [dict exists $figures settle_nfet_ns] [dict get $figures code]
} -cleanup {
    file delete -force $folder
} -result {0 0 0 3}

test report-7 {the stress run skips the search, reads the forced codes and needs no step} -setup {
    write_run $folder search 0 drop step.dat
} -body {
    set figures [harvest_report::figures $folder 10 450 1.8]
    list [dict exists $figures pce_pct] [dict exists $figures lock_cycles] \
        [dict exists $figures shortfall_pts] [dict get $figures best_code] \
        [dict get $figures vgd_peak_v] [dict exists $figures settle_nfet_ns]
} -cleanup {
    file delete -force $folder
} -result {0 0 0 4 1.85 0}

test report-8 {a stress run that lost a forced code fails} -setup {
    write_run $folder search 0 codes {0.50 0.60 0.65 0.70 0.72 0.69 0.60}
} -body {
    harvest_report::figures $folder 10 450 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {no scalar vout_code7 was written}

test report-9 {a run that does not say whether it searched fails} -setup {
    write_run $folder
    set channel [open [file join $folder scalars.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder scalars.txt] w]
    puts $channel [string map {"search = 1" ""} $text]
    close $channel
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {no scalar search was written}

test report-10 {a flag other than 0 or 1 fails} -setup {
    write_run $folder staircase 2
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {scalar staircase is 2, not 0 or 1}

test report-11 {two select lines high fails} -setup {
    write_run $folder
    set channel [open [file join $folder scalars.txt] a]
    puts $channel "sel5 = 1.8"
    close $channel
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not one-hot*}

test report-12 {a missing window file fails} -setup {
    write_run $folder drop window.dat
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*window.dat is missing*}

test report-13 {a missing step file fails where the staircase ran} -setup {
    write_run $folder drop step.dat
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*step.dat is missing*}

test report-14 {a run where done never rose fails} -setup {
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

test report-15 {a device without its gate-drain peak fails} -setup {
    write_run $folder stress {vgs_ma1 0.9 vds_ma1 0.8}
} -body {
    harvest_report::figures $folder 10 450 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {no scalar vgd_ma1 was written}

# 0.7 V rising 3.5 kV/s over the 20 ns window is 0.01%, with 10 mV of ripple
# at twice the RF frequency.
test report-16 {drift of a rising output over the window} -setup {
    write_run $folder ramp 3.5e3
} -body {
    set figures [harvest_report::figures $folder 6 250 1.8]
    list [near [dict get $figures vout_drift_pct] 0.01 0.001] [near [dict get $figures vout_v] 0.7 1e-4]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test report-17 {a falling output gives a negative drift} -setup {
    write_run $folder ramp -7e3
} -body {
    near [dict get [harvest_report::figures $folder 6 250 1.8] vout_drift_pct] -0.02 0.001
} -cleanup {
    file delete -force $folder
} -result 1

test report-18 {a settled output with ripple reads no drift} -setup {
    write_run $folder
} -body {
    near [dict get [harvest_report::figures $folder 6 250 1.8] vout_drift_pct] 0 2e-4
} -cleanup {
    file delete -force $folder
} -result 1

test report-19 {a garbled window file fails} -setup {
    write_run $folder
    set channel [open [file join $folder window.dat] a]
    puts $channel "4.3e-06 1.0 1.0 x 0.0 0.5"
    close $channel
} -body {
    harvest_report::figures $folder 6 250 1.8
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not a number: x}

cleanupTests
