package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require harvest_meas
package provide harvest_switching_report 1.0

namespace eval harvest_switching {
    namespace import ::harvest_meas::*

    variable frequency 2.4e9
    variable share 0.05
}

# Figures of one switching run, from the window that the deck wrote into folder.
proc harvest_switching::figures {folder} {
    variable frequency
    variable share

    set window [read_table [file join $folder switching.dat]]
    set times [column $window window_time]
    lassign [whole_cycles $frequency [lindex $times 0] [lindex $times end]] start stop
    set zero [lmap time $times {expr {0.0}}]
    set result {}

    # SWITCHES
    set spans {}
    foreach switch {mn1 mn2 mp1 mp2} drain {v_dp v_dn v_dp v_dn} branch {i_dp i_dn i_dp i_dn} {
        set source [expr {[string match mn* $switch] ? $zero : [column $window v_out]}]
        set vds [lmap value [column $window $drain] reference $source {expr {$value - $reference}}]
        set edges [switch_edges $times [column $window i_$switch] $vds [column $window $branch] $share]
        dict set result peak_${switch}_ma [expr {1e3 * [dict get $edges peak]}]
        dict set result turn_on_vds_${switch}_mv [expr {1e3 * [list_mean [dict get $edges on_vds]]}]
        dict set result turn_off_${switch}_pct [expr {100.0 * [list_mean [dict get $edges off_share]]}]
        dict set spans $switch [dict get $edges spans]
    }

    # OVERLAP
    set overlap {}
    foreach branch {dp dn} nfet {mn1 mn2} pfet {mp1 mp2} {
        set both [intersect [dict get $spans $nfet] [dict get $spans $pfet]]
        set both [intersect $both [list [list $start $stop]]]
        dict set overlap $branch [expr {100.0 * [span_length $both] / ($stop - $start)}]
        dict set result overlap_${branch}_pct [dict get $overlap $branch]
    }
    lassign [worst_abs $overlap] branch worst
    dict set result overlap_pct $worst
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    harvest_meas::report_main switching SIGNOFF_DIR {
        harvest_switching::figures $::env(SIGNOFF_DIR)
    } harvest_meas::print_figures
}
