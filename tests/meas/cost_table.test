package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. scripts cost_table.tcl]
source [file join [file dirname [info script]] .. .. scripts cpu_log.tcl]

proc write_log {name lines} {
    set path [makeFile "" $name]
    set channel [open $path w]
    puts $channel "pid name cpu_s folder"
    foreach line $lines {puts $channel $line}
    close $channel
    return $path
}

set runs {
    "101 ngspice 600.00 /ci/build/signoff/harvest/spec/calibrate/typical_pin_dbm_6_rload_250"
    "102 ngspice 300.00 /ci/build/signoff/harvest/spec/calibrate/slow_cold_pin_dbm_0_rload_250"
    "103 ngspice 30.00 /ci/build/signoff/harvest/spec/offset/typical_vcm_0.3_seed_1"
    "104 ngspice 12.00 /ci/build/signoff/biasgen/faults/biasgen_summing_resistor/run/spec/biasgen/typical"
    "105 klayout 6.00 /ci/build/signoff/sense/drc"
    "106 openroad 90.00 /ci/build/flow/run"
    "107 ngspice 500.00 /elsewhere/build/signoff/harvest/spec/calibrate/typical"
}

test cost-1 {runs grouped by configuration and bench, with the rest unlisted} -body {
    cost_table [read_log [write_log runs.log $runs]] /ci 1200
} -result {{group processes each_min_s each_max_s total_min} {biasgen/faults 1 12.0 12.0 0.20} {build/flow 1 90.0 90.0 1.50} {harvest/calibrate 2 300.0 600.0 15.00} {harvest/offset 1 30.0 30.0 0.50} {sense/drawn/checks 1 6.0 6.0 0.10} {unlisted - - - 2.70} {whole - - - 20.00}}

test cost-2 {a process of another folder is left out, in either order} -body {
    set first [cost_table [read_log [write_log a.log [lrange $runs 0 1]]] /ci 900]
    set second [cost_table [read_log [write_log b.log [list [lindex $runs 6] [lindex $runs 1] [lindex $runs 0]]]] /ci 900]
    list [expr {$first eq $second}] [lindex $first 1 1] [lindex $first 1 4]
} -result {1 2 15.00}

test cost-3 {processes that add up to more than the whole run fail} -body {
    cost_table [read_log [write_log runs.log $runs]] /ci 1000
} -returnCodes error -match glob -result {processes add up to 1038.0 s*}

test cost-4 {a garbled line fails} -body {
    read_log [write_log garbled.log [list "101 ngspice x /ci/build"]]
} -returnCodes error -match glob -result {*unreadable line*}

test cost-5 {a file without the header fails} -body {
    set path [makeFile "101 ngspice 1.0 /ci" noheader.log]
    read_log $path
} -returnCodes error -match glob -result {*is not a process log*}

# A child that spins until it has used 1.5 s of CPU by its own count, so the
# answer holds on a loaded machine.
test cpu-log-1 {a busy process is logged with its CPU time and folder} -body {
    set log [makeFile "" cpu.log]
    set busy [makeFile {
        while 1 {
            set handle [open /proc/self/stat]
            set stat [read $handle]
            close $handle
            set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
            if {[lindex $fields 11] + [lindex $fields 12] >= 150} break
        }
    } busy.tcl]
    set child [exec [info nameofexecutable] $busy &]
    watch $child $log
    set found {}
    foreach row [read_log $log] {
        lassign $row pid name cpu folder
        if {$pid == $child} { set found [list [expr {$cpu >= 1.5 && $cpu < 1.6}] [expr {$folder eq [pwd]}]] }
    }
    set found
} -result {1 1}

cleanupTests
