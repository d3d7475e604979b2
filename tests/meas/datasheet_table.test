package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. scripts datasheet_table.tcl]

proc write_values {name lines} {
    set path [makeFile "" $name]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    foreach line $lines {puts $channel $line}
    close $channel
    return $path
}

test worst-1 {least, greatest and farthest in both orders} -body {
    list [harvest_datasheet::worst {58.1 57.5} least] [harvest_datasheet::worst {57.5 58.1} least] \
        [harvest_datasheet::worst {13.9 6.0} greatest] [harvest_datasheet::worst {6.0 13.9} greatest] \
        [harvest_datasheet::worst {1.2 -1.6} farthest] [harvest_datasheet::worst {-1.6 1.2} farthest]
} -result {57.5 57.5 13.9 13.9 -1.6 -1.6}

test worst-2 {an empty list fails} -body {
    harvest_datasheet::worst {} least
} -returnCodes error -result {no values to pick from}

test read-1 {samples gather under their corner, quoted where fields too} -body {
    set path [write_values values.csv {
        {offset_common,typical vcm=0.3 sample 1,-0.6,mV,schematic}
        {offset_common,typical vcm=0.3 sample 2,1.2,mV,schematic}
        {offset_sigma,"fast_hot vcm=0.3, sigma of 30 samples",2.07,mV,schematic}
    }]
    harvest_datasheet::read_values $path
} -result {offset_common {typical {-0.6 1.2}} offset_sigma {fast_hot 2.07}}

test read-2 {a value that is not a number fails} -body {
    harvest_datasheet::read_values [write_values garbled.csv {{pce_6dbm,typical pin_dbm=6,fifty,%,schematic}}]
} -returnCodes error -match glob -result {*not a number: fifty*}

test read-3 {a line without a corner fails} -body {
    harvest_datasheet::read_values [write_values nocorner.csv {{pce_6dbm,nokit pin_dbm=6,59.4,%,schematic}}]
} -returnCodes error -match glob -result {*names no corner*}

test read-4 {a missing file fails} -body {
    harvest_datasheet::read_values [file join [temporaryDirectory] no_values.csv]
} -returnCodes error -match glob -result {*missing or unreadable*}

test read-5 {a file without the header fails} -body {
    set path [makeFile "pce_6dbm,typical pin_dbm=6,59.4,%,schematic" headless.csv]
    harvest_datasheet::read_values $path
} -returnCodes error -match glob -result {*no header line*}

test table-1 {each corner shows its worst and a missing row fails} -body {
    set values {}
    foreach {row words limit direction netlist} $harvest_datasheet::rows {
        dict set values $row typical {1.0 2.0}
    }
    dict set values pce_6dbm typical {59.4 58.8}
    set text [harvest_datasheet::table $values "test"]
    set at [lsearch [split $text \n] "*PCE after calibration*"]
    set lines [lrange [split $text \n] $at [expr {$at + 5}]]
    set missing [catch {harvest_datasheet::table [dict remove $values decide_time] "test"} message]
    list [string trim [lindex $lines 2]] [string trim [lindex $lines 3]] $missing $message
} -result {{- 58.8} - 1 {values hold no figure of row decide_time}}

cleanupTests
