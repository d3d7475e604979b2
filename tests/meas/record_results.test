package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. scripts record_results.tcl]

# A 1 ns switching window at 10 ps steps, with the NMOS current at 2 mA and
# the PMOS current at -3 mA throughout.
proc switching_table {stop} {
    set table {}
    for {set step 0} {$step * 10e-12 <= $stop + 1e-15} {incr step} {
        dict lappend table window_time [expr {$step * 10e-12}]
        dict lappend table v_dp 0.5
        dict lappend table v_gn1 0.6
        dict lappend table v_gp1 0.1
        dict lappend table i_mn1 2e-3
        dict lappend table i_mp1 -3e-3
    }
    return $table
}

test rf_cycle-1 {keeps exactly the last RF cycle, from 0 ps} -body {
    set rows [harvest_record::rf_cycle [switching_table 1e-9]]
    list [llength $rows] [format %.1f [lindex $rows 0 0]] [expr {[lindex $rows end 0] < 417}]
} -result {42 6.7 1}

test rf_cycle-2 {currents in mA with their sign} -body {
    lrange [lindex [harvest_record::rf_cycle [switching_table 1e-9]] 0] 4 5
} -result {2.0 -3.0}

test rf_cycle-3 {a window shorter than a cycle fails} -body {
    harvest_record::rf_cycle [switching_table 300e-12]
} -returnCodes error -match glob -result {*shorter than one RF cycle*}

test rf_cycle-4 {a missing column fails} -body {
    harvest_record::rf_cycle [dict remove [switching_table 1e-9] v_gp1]
} -returnCodes error -match glob -result {*no column v_gp1*}

test search-1 {numbers the cycles and keeps each code} -body {
    harvest_record::search {time_s {5e-7 6e-7 7e-7} code {3 4 3} vout_v {0.70 0.72 0.71}}
} -result {{1 3 0.70} {2 4 0.72} {3 3 0.71}}

test search-2 {a code outside 0 to 7 fails} -body {
    harvest_record::search {time_s {5e-7 6e-7} code {3 8} vout_v {0.7 0.7}}
} -returnCodes error -match glob -result {*code 8*}

test search-3 {a fractional code fails} -body {
    harvest_record::search {time_s {5e-7 6e-7} code {3 3.5} vout_v {0.7 0.7}}
} -returnCodes error -match glob -result {*code 3.5*}

test record-1 {a missing input file fails} -body {
    harvest_meas::read_table [file join [temporaryDirectory] no_such_search.dat]
} -returnCodes error -match glob -result {*missing or unreadable*}

cleanupTests
