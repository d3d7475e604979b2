package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require harvest_meas

namespace eval harvest_flow {}

proc harvest_flow::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

proc harvest_flow::whole {value what} {
    if {![string is integer -strict $value] || $value < 0} {
        error "$what is not a count: $value"
    }
    return $value
}

# The one match of pattern in text, whose first group is a number.
proc harvest_flow::single {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "no $what in the report"
    }
    if {[llength $matches] != 2} {
        error "[expr {[llength $matches] / 2}] lines give $what"
    }
    return [number [lindex $matches 1] $what]
}

# STA AT ONE CORNER
# The log of flow/sta.tcl: worst setup and hold slack, electrical violations, antennas, unrouted
# nets, total power, and the logic cells.
proc harvest_flow::sta_figures {text corner} {
    if {![regexp -line {^sta complete$} $text]} {
        error "STA log for $corner did not run to its end"
    }
    if {![regexp -line {^corner (\S+) liberty} $text -> found] || $found ne $corner} {
        error "STA log is not for the $corner corner"
    }
    set figures [dict create corner $corner]
    dict set figures setup_ns [single $text {^worst slack max (\S+)$} "worst setup slack"]
    dict set figures hold_ns [single $text {^worst slack min (\S+)$} "worst hold slack"]
    foreach {key kind} {slew "max slew" capacitance "max capacitance" fanout "max fanout"} {
        dict set figures $key \
            [whole [single $text "^$kind violations (\\S+)\$" "$kind violations"] "$kind violations"]
    }
    dict set figures antenna_nets [whole \
        [single $text {ANT-0002\] Found (\S+) net violations\.$} "antenna net violations"] \
        "antenna net violations"]
    dict set figures unrouted_nets \
        [whole [single $text {^unrouted nets (\S+)$} "unrouted net count"] "unrouted net count"]
    dict set figures power_w [single $text \
        {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$} "total power"]
    dict set figures cells [single $text {^logic cells (\S+)$} "logic cell count"]
    dict set figures area_um2 [single $text {^logic area (\S+) um2$} "logic area"]

    # The strobe must pass exactly one of the kit's clock-gating cells.
    set gates [whole [single $text {^clock gates (\S+)$} "clock gate count"] "clock gate count"]
    if {$gates != 1} {
        error "the routed logic has $gates dlclkp clock gates, not one"
    }
    return $figures
}

# ROUTING DRC
# The detailed router's last violation count in its log must agree with the violations listed
# in its DRC report, which is empty when routing is clean.
proc harvest_flow::drc_count {log_text report_text} {
    set counts [regexp -all -inline -line {Number of violations = (\S+)\.$} $log_text]
    if {[llength $counts] == 0} {
        error "the route log gives no violation count"
    }
    set logged [number [lindex $counts end] "the route log's violation count"]

    set listed 0
    set number 0
    foreach line [split $report_text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: } $line]} {
            incr listed
        } elseif {![regexp {^\s+(srcs|bbox|comment|congestion)} $line]} {
            error "DRC report line $number is not part of a violation: $line"
        }
    }
    if {$listed != $logged} {
        error "the DRC report lists $listed violations and the route log $logged"
    }
    return $listed
}

# ALL FIGURES
# Slack at a corner is the worse of setup and hold. Violations add the routing DRC, the antenna
# nets and unrouted nets of the layout, and the slew, capacitance and fanout violations at both
# timing corners.
proc harvest_flow::figures {slow fast typical drc} {
    set result [dict create]
    foreach {name corner} [list slow $slow fast $fast] {
        dict set result slack_${name}_ns \
            [expr {min([dict get $corner setup_ns], [dict get $corner hold_ns])}]
        dict set result setup_${name}_ns [dict get $corner setup_ns]
        dict set result hold_${name}_ns [dict get $corner hold_ns]
    }
    set electrical 0
    foreach corner [list $slow $fast] {
        foreach key {slew capacitance fanout} {
            set electrical [expr {$electrical + [dict get $corner $key]}]
        }
    }
    dict set result drc_violations $drc
    dict set result antenna_nets [dict get $typical antenna_nets]
    dict set result unrouted_nets [dict get $typical unrouted_nets]
    dict set result electrical_violations $electrical
    dict set result violations [expr {$drc + [dict get $typical antenna_nets] \
        + [dict get $typical unrouted_nets] + $electrical}]
    dict set result power_uw_10mhz [expr {1e6 * [dict get $typical power_w]}]
    dict set result cells [dict get $typical cells]
    dict set result area_um2 [dict get $typical area_um2]
    return $result
}

proc harvest_flow::print {figures} {
    foreach name {slack_slow_ns slack_fast_ns setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns
                  violations drc_violations antenna_nets unrouted_nets electrical_violations
                  power_uw_10mhz cells area_um2} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
