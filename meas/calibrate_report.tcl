package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require harvest_meas
package provide harvest_calibrate_report 1.0

namespace eval harvest_report {
    namespace import ::harvest_meas::*

    variable frequency 2.4e9
    variable cycle 100e-9
    variable source_ohm 50.0
}

proc harvest_report::locked_code {values vdd} {
    set high {}
    for {set code 0} {$code < 8} {incr code} {
        if {[scalar $values sel$code] > $vdd / 2.0} {
            lappend high $code
        }
    }
    if {[llength $high] != 1} {
        error "select lines after lock are not one-hot (high: [list $high])"
    }
    return [lindex $high 0]
}

# Figures of one calibrate run, from the files that the deck wrote into folder.
# The deck states whether it ran the search and the forced-code staircase,
# and each of those parts must then have left its figures.
proc harvest_report::figures {folder pin_dbm rload vdd} {
    variable frequency
    variable cycle
    variable source_ohm

    set values [read_scalars [file join $folder scalars.txt]]
    set search [flag $values search]
    set staircase [flag $values staircase]
    set pin [dbm_to_watts $pin_dbm]
    set result {}

    # SEARCH
    if {$search} {
        set t_start [scalar $values t_start]
        set t_done [scalar $values t_done]
        if {$t_done <= $t_start} {
            error "done rose at $t_done, before start at $t_start"
        }
        dict set result lock_cycles [expr {int(ceil(($t_done - $t_start) / $cycle - 1e-6))}]
        dict set result code [locked_code $values $vdd]
        dict set result iddc_ua [expr {-1e6 * [scalar $values iddc]}]
    }

    # WINDOW AFTER LOCK
    if {$search} {
        set window [read_table [file join $folder window.dat]]
        set times [column $window window_time]
        lassign [whole_cycles $frequency [lindex $times 0] [lindex $times end]] start stop
        set vout [mean $times [column $window v_out] $start $stop]
        dict set result vout_v $vout
        dict set result pce_pct [pce_pct $vout $rload $pin]
        dict set result vout_drift_pct [drift_pct $times [column $window v_out] $start $stop]

        set current [lmap emf [column $window v_emf] port [column $window v_in] {
            expr {($emf - $port) / $source_ohm}
        }]
        set voltage_phasor [fundamental $times [column $window v_in] $frequency $start $stop]
        set current_phasor [fundamental $times $current $frequency $start $stop]
        dict set result s11_db [s11_db $voltage_phasor $current_phasor $source_ohm]

        set branch [fundamental $times [column $window i_branch] $frequency $start $stop]
        set gate [fundamental $times [column $window v_gn1] $frequency $start $stop]
        dict set result gate_lag_deg [lag_deg $gate $branch]
    }

    # STRESS
    set result [dict merge $result [stress_peaks $values]]

    # FORCED CODES
    if {$staircase} {
        set best_code 0
        set best -1.0
        for {set code 0} {$code < 8} {incr code} {
            set pce [pce_pct [scalar $values vout_code$code] $rload $pin]
            dict set result pce_code$code $pce
            if {$pce > $best} {
                set best $pce
                set best_code $code
            }
        }
        dict set result best_code $best_code
        dict set result best_pce_pct $best
        if {$search} {
            dict set result shortfall_pts [expr {$best - [dict get $result pce_pct]}]
        }
    }

    # BIAS STEP
    if {$search && $staircase} {
        set step [read_table [file join $folder step.dat]]
        set step_times [column $step step_time]
        set step_at [expr {[lindex $step_times 0] + 50e-9}]
        # The code moves the NMOS bias alone, so only its gate is read.
        lassign [cycle_means $step_times [column $step v_gn1] $frequency] mean_times means
        dict set result settle_nfet_ns [expr {1e9 * [settle_time $mean_times $means $step_at 0.04]}]
    }
    return $result
}

# Change of the least-squares line through values over start to stop, in
# percent of their mean. Over whole RF cycles the ripple adds well under
# 0.01% to a 200 ns window.
proc harvest_report::drift_pct {times values start stop} {
    set span [expr {$stop - $start}]
    set middle [expr {($start + $stop) / 2.0}]
    set level [mean $times $values $start $stop]
    if {$level <= 0} {
        error "mean over the window is $level, not positive"
    }
    set moment [integrate $times $values $start $stop [list [namespace current]::offset_time $middle]]
    set slope [expr {12.0 * $moment / pow($span, 3)}]
    return [expr {100.0 * $slope * $span / $level}]
}

proc harvest_report::offset_time {middle time} {
    return [expr {$time - $middle}]
}

# A 0 or 1 that the deck wrote.
proc harvest_report::flag {values name} {
    set value [scalar $values $name]
    if {$value != 0 && $value != 1} {
        error "scalar $name is $value, not 0 or 1"
    }
    return [expr {$value == 1}]
}

# Means over each whole RF cycle, to take the bias out of the gate swing.
proc harvest_report::cycle_means {times values frequency} {
    set period [expr {1.0 / $frequency}]
    set start [lindex $times 0]
    set mean_times {}
    set means {}
    while {$start + $period <= [lindex $times end]} {
        lappend mean_times [expr {$start + $period / 2.0}]
        lappend means [mean $times $values $start [expr {$start + $period}]]
        set start [expr {$start + $period}]
    }
    return [list $mean_times $means]
}

proc harvest_report::print {figures} {
    harvest_meas::print_figures $figures
    harvest_meas::print_devices $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    harvest_meas::report_main calibrate {SIGNOFF_DIR SIGNOFF_PIN_DBM SIGNOFF_RLOAD SIGNOFF_VDD} {
        harvest_report::figures $::env(SIGNOFF_DIR) $::env(SIGNOFF_PIN_DBM) $::env(SIGNOFF_RLOAD) $::env(SIGNOFF_VDD)
    } harvest_report::print
}
