#!/usr/bin/env tclsh
# Usage: cost_table.tcl CPU_LOG ROOT TOTAL_CPU_S
# CPU time of one whole CI run by bench, from the process log that
# cpu_log.tcl wrote during it. ROOT is the clone that CI ran in, and
# TOTAL_CPU_S its user plus system seconds from the shell's time.

proc read_log {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "pid name cpu_s folder"} {
        error "$path is not a process log (header [lindex $lines 0])"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]} {
            error "$path: unreadable line: $line"
        }
        lappend rows $line
    }
    return $rows
}

# Group of a process from its working folder: a bench of a configuration,
# the faults of one, its drawn-block checks, or a build folder.
proc group_of {root name folder} {
    if {![string match $root/* $folder] && $folder ne $root} {
        return {}
    }
    set relative [string range $folder [string length $root/] end]
    if {[regexp {^build/signoff/([^/]+)/faults/} $relative -> config]} {
        return "$config faults"
    }
    if {[regexp {^build/signoff/([^/]+)/spec/([^/]+)/} $relative -> config bench]} {
        return "$config $bench"
    }
    if {[regexp {^build/signoff/([^/]+)} $relative -> config]} {
        return "$config drawn checks"
    }
    if {[regexp {^build/([^/]+)} $relative -> part]} {
        return "build $part"
    }
    return "top $name"
}

proc cost_table {rows root total} {
    set counted 0.0
    set groups {}
    foreach row $rows {
        lassign $row pid name cpu folder
        set group [group_of $root $name $folder]
        if {$group eq {}} continue
        dict lappend groups $group $cpu
        set counted [expr {$counted + $cpu}]
    }
    if {$counted > $total} {
        error "processes add up to $counted s, more than the run's $total s"
    }
    set table [list [list group processes each_min_s each_max_s total_min]]
    foreach group [lsort [dict keys $groups]] {
        set times [dict get $groups $group]
        set sum [tcl::mathop::+ {*}$times]
        lappend table [list [string map {" " /} $group] [llength $times] \
            [format %.1f [tcl::mathfunc::min {*}$times]] [format %.1f [tcl::mathfunc::max {*}$times]] \
            [format %.2f [expr {$sum / 60.0}]]]
    }
    lappend table [list unlisted - - - [format %.2f [expr {($total - $counted) / 60.0}]]]
    lappend table [list whole - - - [format %.2f [expr {$total / 60.0}]]]
    return $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: cost_table.tcl CPU_LOG ROOT TOTAL_CPU_S"
        exit 2
    }
    lassign $argv log root total
    foreach row [cost_table [read_log $log] [file normalize $root] $total] {
        puts [join $row "\t"]
    }
}
