#!/usr/bin/env tclsh
# Usage: cpu_log.tcl LOG PID
# Polls /proc four times a second while PID lives and writes, for PID and
# every descendant seen, its last user plus system CPU seconds, its command
# name and its working folder. A process shorter than a poll can be missed,
# so the cost table takes its total from the shell's own time and lists the
# rest.

# Name, CPU ticks, working folder, parent and state of a process, or nothing
# once it has gone.
proc read_process {pid} {
    if {[catch {
        set handle [open /proc/$pid/stat]
        set stat [read $handle]
        close $handle
    }]} { return {} }
    set close [string last ")" $stat]
    set name [string range $stat [expr {[string first "(" $stat] + 1}] [expr {$close - 1}]]
    set fields [string range $stat [expr {$close + 2}] end]
    set cpu [expr {[lindex $fields 11] + [lindex $fields 12]}]
    if {[catch {file readlink /proc/$pid/cwd} folder]} { set folder ? }
    return [list $name $cpu $folder [lindex $fields 1] [lindex $fields 0]]
}

# A zombie has ended, though its parent has not reaped it yet.
proc alive {pid} {
    set record [read_process $pid]
    return [expr {$record ne {} && [lindex $record 4] ne "Z"}]
}

# Every descendant of watched seen while it lives, with its last reading.
# Processes that were running before are left out, since their CPU time
# would count from their own start.
proc watch {watched log_file} {
    set ticks 100.0
    array set seen {}
    set family [dict create $watched 1]
    set running 1
    while {$running} {
        set running [alive $watched]
        set readings {}
        foreach entry [lsort -integer [glob -nocomplain -directory /proc -tails {[0-9]*}]] {
            set record [read_process $entry]
            if {$record ne {}} { dict set readings $entry $record }
        }
        set grown 1
        while {$grown} {
            set grown 0
            dict for {entry record} $readings {
                if {![dict exists $family $entry] && [dict exists $family [lindex $record 3]]} {
                    dict set family $entry 1
                    set grown 1
                }
            }
        }
        dict for {entry record} $readings {
            if {![dict exists $family $entry]} continue
            # An ended process has no working folder left, so keep the one seen before.
            if {[lindex $record 2] eq "?" && [info exists seen($entry)]} {
                lset record 2 [lindex $seen($entry) 2]
            }
            set seen($entry) $record
        }
        if {$running} { after 250 }
    }

    set handle [open $log_file w]
    puts $handle "pid name cpu_s folder"
    foreach pid [lsort -integer [array names seen]] {
        lassign $seen($pid) name cpu folder
        if {$cpu == 0} continue
        puts $handle [format "%s %s %.2f %s" $pid [string map {" " _} $name] [expr {$cpu / $ticks}] $folder]
    }
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: cpu_log.tcl LOG PID"
        exit 2
    }
    watch [lindex $argv 1] [lindex $argv 0]
}
