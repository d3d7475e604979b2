package require tcltest 2.5
namespace import tcltest::*
package require harvest_tracking_report

# A table with known answers. Code 3 is best at 6 dBm. At 0 dBm code 5 is
# best, 4 points above code 3, and at 10 dBm code 1 is best, 1.5 points above.
# Rows are written as PCE and turned into VOUT into 250 ohm, as the bench
# prints them.
proc write_table {path rows} {
    set channel [open $path w]
    puts $channel "pin_dbm code vout_v"
    foreach row $rows {
        lassign $row power code pce
        if {[harvest_meas::is_number $pce]} {
            set pce [expr {sqrt($pce / 100.0 * 250.0 * 1e-3 * pow(10.0, $power / 10.0))}]
        }
        puts $channel "$power $code $pce"
    }
    close $channel
}

proc rows {{low {30 31 32 33 35 37 36 34}} {middle {58 60 61 63 62 60 57 55}} {high {62 66 65.5 64.5 63 61 59 57}}} {
    set rows {}
    foreach power {0 6 10} values [list $low $middle $high] {
        set code 0
        foreach value $values {
            lappend rows "$power $code $value"
            incr code
        }
    }
    return $rows
}

proc figures_of {rows} {
    set path [makeFile {} tracking.dat]
    write_table $path $rows
    return [harvest_tracking::figures [harvest_meas::read_table $path]]
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

test tracking-1 {largest loss at the other powers, from the code best at 6 dBm} -body {
    set figures [figures_of [rows]]
    concat [rounded [list [dict get $figures tracking_pts] [dict get $figures loss_0dbm_pts] \
        [dict get $figures loss_10dbm_pts] [dict get $figures held_pce_0dbm_pct]]] \
        [dict get $figures best_code_6dbm] [dict get $figures best_code_0dbm] [dict get $figures best_code_10dbm]
} -result {4.0000 4.0000 1.5000 33.0000 3 5 1}

test tracking-1b {PCE from VOUT: 0.5 V into 250 ohm at 0 dBm is 100%} -body {
    set path [makeFile {} tracking.dat]
    set channel [open $path w]
    puts $channel "pin_dbm code vout_v"
    foreach power {0 6 10} {
        for {set code 0} {$code < 8} {incr code} {
            puts $channel "$power $code [expr {$code == 2 ? 0.5 : 0.25}]"
        }
    }
    close $channel
    set figures [harvest_tracking::figures [harvest_meas::read_table $path]]
    rounded [list [dict get $figures best_pce_0dbm_pct] [dict get $figures best_pce_6dbm_pct] [dict get $figures tracking_pts]]
} -result {100.0000 25.1189 0.0000}

test tracking-2 {the worst is taken when it lies at 10 dBm} -body {
    set figures [figures_of [rows {30 31 32 33 34 33 32 31} {58 60 61 63 62 60 57 55} {70 66 65 64.5 63 61 59 57}]]
    rounded [list [dict get $figures tracking_pts] [dict get $figures loss_0dbm_pts] [dict get $figures loss_10dbm_pts]]
} -result {5.5000 1.0000 5.5000}

test tracking-3 {rows in any order give the same figures} -body {
    set figures [figures_of [lreverse [rows]]]
    list [format %.4f [dict get $figures tracking_pts]] [dict get $figures best_code_6dbm]
} -result {4.0000 3}

test tracking-4 {no loss where the held code is best everywhere} -body {
    set figures [figures_of [rows {30 31 32 40 35 34 33 32} {58 60 61 63 62 60 57 55} {60 61 62 70 63 61 59 57}]]
    format %.4f [dict get $figures tracking_pts]
} -result 0.0000

test tracking-5 {a tie goes to the lower code} -body {
    set figures [figures_of [rows {30 31 32 33 34 33 32 31} {58 63 61 63 62 60 57 55} {60 61 62 63 63 61 59 57}]]
    dict get $figures best_code_6dbm
} -result 1

test tracking-6 {a missing code fails} -body {
    figures_of [lrange [rows] 0 end-1]
} -returnCodes error -match glob -result {*no PCE for code 7 at 10 dBm*}

test tracking-7 {a code given twice fails} -body {
    figures_of [concat [rows] [list "6 3 50"]]
} -returnCodes error -match glob -result {*code 3 at 6 dBm twice*}

test tracking-8 {an unknown power fails} -body {
    figures_of [concat [rows] [list "3 0 50"]]
} -returnCodes error -match glob -result {*power of 3 dBm*}

test tracking-9 {a garbled value fails} -body {
    figures_of [lreplace [rows] 4 4 "0 4 nan"]
} -returnCodes error -match glob -result {*not a number*}

test tracking-10 {a missing table fails} -body {
    harvest_tracking::figures [harvest_meas::read_table [file join [temporaryDirectory] absent.dat]]
} -returnCodes error -match glob -result {*missing or unreadable*}

cleanupTests
