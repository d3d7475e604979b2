package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require harvest_meas
package provide harvest_tracking_report 1.0

namespace eval harvest_tracking {
    namespace import ::harvest_meas::*

    variable powers {0 6 10}
    variable reference 6
    variable codes 8
    variable rload 250.0
}

# PCE of every code at every power, as a dict power -> code -> PCE, from the
# rows of the bench's table (pin_dbm code vout_v).
proc harvest_tracking::grid {table} {
    variable rload
    variable powers
    variable codes

    set grid {}
    foreach power [column $table pin_dbm] code [column $table code] vout [column $table vout_v] {
        set power [expr {round($power)}]
        if {$power ni $powers} {
            error "tracking table holds a power of $power dBm, not one of $powers"
        }
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            error "tracking table holds code $code"
        }
        set code [expr {round($code)}]
        if {[dict exists $grid $power $code]} {
            error "tracking table holds code $code at $power dBm twice"
        }
        dict set grid $power $code [pce_pct $vout $rload [dbm_to_watts $power]]
    }
    foreach power $powers {
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $grid $power $code]} {
                error "tracking table has no PCE for code $code at $power dBm"
            }
        }
    }
    return $grid
}

# The lowest code with the highest PCE.
proc harvest_tracking::best_code {values} {
    set best 0
    dict for {code pce} $values {
        if {$pce > [dict get $values $best] || ($pce == [dict get $values $best] && $code < $best)} {
            set best $code
        }
    }
    return $best
}

# Figures of one tracking run. The loss at a power is the best PCE there less
# the PCE of the code that is best at the reference power, and tracking_pts
# is the larger loss of the other two powers.
proc harvest_tracking::figures {table} {
    variable powers
    variable reference

    set grid [grid $table]
    set held [best_code [dict get $grid $reference]]
    set result [dict create tracking_pts 0.0]
    foreach power $powers {
        set values [dict get $grid $power]
        set best [best_code $values]
        set loss [expr {[dict get $values $best] - [dict get $values $held]}]
        dict set result best_code_${power}dbm $best
        dict set result best_pce_${power}dbm_pct [dict get $values $best]
        dict set result held_pce_${power}dbm_pct [dict get $values $held]
        if {$power != $reference} {
            dict set result loss_${power}dbm_pts $loss
            if {$loss > [dict get $result tracking_pts]} {
                dict set result tracking_pts $loss
            }
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    harvest_meas::report_main tracking SIGNOFF_DIR {
        harvest_tracking::figures [harvest_meas::read_table [file join $::env(SIGNOFF_DIR) tracking.dat]]
    } harvest_meas::print_figures
}
