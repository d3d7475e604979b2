package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require harvest_meas

namespace eval harvest_datasheet {
    variable corners {typical slow_cold fast_hot}

    # Row, words, limit, which value is the worst, and the netlist behind it.
    variable rows {
        pce_6dbm         "PCE after calibration, 6 dBm, 250 ohm"          "at least 35%"        least    "extracted core"
        pce_0dbm         "PCE at the locked code, 0 dBm, 250 ohm"         "at least 20%"        least    "extracted core"
        pce_10dbm        "PCE at the locked code, 10 dBm, 250 ohm"        "at least 20%"        least    "extracted core"
        cal_vs_best      "Best fixed code less calibrated PCE, 6 dBm"     "at most 2 points"    greatest "extracted core"
        function         "Cycles from start to done, 6 dBm"               "at most 50"          greatest "extracted core"
        lock_cycles      "Cycles from start to done, 0, 6 and 10 dBm"     "at most 30 (project)" greatest "extracted core"
        vout_drift       "Drift of VOUT over the PCE window, 0, 6 and 10 dBm (%)" "within 0.1% (project)" farthest "extracted core"
        stress_vgs       "Peak VGS, 10 dBm, 450 ohm, every code"          "at most 1.95 V"      greatest "extracted core"
        stress_vds       "Peak VDS, 10 dBm, 450 ohm, every code"          "at most 1.95 V"      greatest "extracted core"
        stress_vgd       "Peak VGD, 10 dBm, 450 ohm, every code"          "at most 1.95 V (project)" greatest "extracted core"
        stress_vddc_off  "Peak VGS, VDS or VGD, 10 dBm, 450 ohm, VDDC off" "at most 1.95 V (project)" greatest "extracted core"
        startup          "VOUT to 0.1 V from rest, 0 dBm, VDDC off"       "at most 500 ns"      greatest "extracted core"
        tracking_pts     "Loss at 0 or 10 dBm of the code best at 6 dBm"  "at most 3 points (project)" greatest "extracted core"
        iddc_cal         "VDDC current during calibration (transistors)"  "at most 100 uA, typical" greatest "extracted core"
        offset_sigma     "Comparator offset sigma, 30 samples"            "at most 2.5 mV"      greatest "extracted sense and comparator"
        offset_common    "Offset shared by both swap states, worst of 30" "within 2 mV (project)" farthest "extracted sense and comparator"
        decide_time      "Decision at 1 mV, worst of 30"                  "at most 20 ns (project)" greatest "extracted sense and comparator"
        junction_forward "Largest junction forward bias in a trial, worst of 30 (V)" "at most 0.3 V (project)" greatest "extracted sense and comparator"
        first_sample_error "First sample after 10 us idle, held 0.3 V off (mV)" "within 0.3 mV (project)" farthest "extracted sense and comparator"
        decision_step    "Step one decision leaves on the held nodes (mV)" "at most 0.3 mV (project)" greatest "extracted sense and comparator"
        carry_over       "Kept 7 mV step left at the next comparison (mV)" "within 0.3 mV (project)" farthest "extracted sense and comparator"
        model_agreement  "Model PCE less transistor PCE, 6 dBm, best code" "within 3 points"    greatest "model against extracted core"
        model_vbn_step   "Smallest vbn step a code, model bench, 6 dBm"   "at least 24 mV (project)" least "extracted biasgen and DAC"
        logic_bench      "Failed checks of the logic bench, every corner's model" "none"         greatest "logic and model (Icarus)"
        logic_reset      "Outputs unknown after reset"                    "none"                greatest "logic (Icarus)"
        flow_slack_slow  "Worst slack, slow corner, 5% derate (ns)"       "at least 0"          least    "routed logic (OpenROAD)"
        flow_slack_fast  "Worst slack, fast corner, 5% derate (ns)"       "at least 0"          least    "routed logic (OpenROAD)"
        flow_violations  "Routing, DRC and antenna violations"            "none"                greatest "routed logic (OpenROAD)"
        s11_stretch      "S11 at the source, 6 dBm (stretch)"             "at most -8 dB"       greatest "extracted core"
    }
}

# Values of a signoff values.csv as a dict row -> corner -> list of values.
proc harvest_datasheet::read_values {path} {
    variable corners

    set lines [split [string trim [harvest_meas::read_file $path "values file"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file $path has no header line"
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # The where field is quoted when it holds a comma.
        if {![regexp {^([a-z0-9_]+),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            error "values file $path line $number can't be read: $line"
        }
        if {![string is double -strict $value]} {
            error "values file $path line $number has a value that is not a number: $value"
        }
        set corner [lindex [string trim $where \"] 0]
        set corner [string trimright $corner ,]
        if {$corner ni $corners} {
            error "values file $path line $number names no corner: $where"
        }
        set current {}
        if {[dict exists $values $row $corner]} {
            set current [dict get $values $row $corner]
        }
        lappend current $value
        dict set values $row $corner $current
    }
    return $values
}

proc harvest_datasheet::worst {values direction} {
    if {![llength $values]} {
        error "no values to pick from"
    }
    switch -- $direction {
        least    {return [tcl::mathfunc::min {*}$values]}
        greatest {return [tcl::mathfunc::max {*}$values]}
        farthest {
            set pick [lindex $values 0]
            foreach value $values {
                if {abs($value) > abs($pick)} {set pick $value}
            }
            return $pick
        }
        default {error "unknown direction $direction"}
    }
}

# The figures table in reStructuredText: one line a row, the worst value of
# each corner, or a dash where the row is not judged at that corner.
proc harvest_datasheet::table {values run} {
    variable rows
    variable corners

    set lines [list ".. generated by scripts/datasheet_table.tcl from the values of $run" ""]
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Figure" "     - Specification" "     - typical" "     - slow_cold" "     - fast_hot" "     - Netlist"
    foreach {row words limit direction netlist} $rows {
        if {![dict exists $values $row]} {
            error "values hold no figure of row $row"
        }
        lappend lines "   * - $words" "     - $limit"
        foreach corner $corners {
            if {[dict exists $values $row $corner]} {
                set value [worst [dict get $values $row $corner] $direction]
                lappend lines "     - [format %.3g $value]"
            } else {
                lappend lines "     - "
            }
        }
        lappend lines "     - $netlist"
    }
    return [join $lines \n]\n
}

# COMMAND LINE
# datasheet_table.tcl VALUES_CSV RUN_NAME OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: datasheet_table.tcl VALUES_CSV RUN_NAME OUTPUT"
        exit 2
    }
    lassign $argv input run output
    if {[catch {
        set text [harvest_datasheet::table [harvest_datasheet::read_values $input] $run]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
