#!/usr/bin/env tclsh
# Usage: tclsh scripts/merge_fingers.tcl FLAT SCHEMATIC CELL OUTPUT

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc canonical {value} {
    return [format %.10g $value]
}

# Cards of a SPICE file as line number and text, continuations joined and
# comments dropped.
proc read_cards {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set comment [string first " \$ " $line]
        if {$comment >= 0} {
            set line [string range $line 0 $comment-1]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                fail "$path:$number: continuation with no card above"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Ports and cards of one subcircuit.
proc subcircuit {path cell} {
    set inside 0
    set found 0
    set ports {}
    set body {}
    foreach card [read_cards $path] {
        lassign $card number line
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                fail "$path:$number: .subckt inside .subckt"
            }
            if {[string equal -nocase [lindex $tokens 1] $cell]} {
                set inside 1
                set found 1
                set ports [lrange $tokens 2 end]
            } else {
                set inside -1
            }
        } elseif {$keyword eq ".ends"} {
            if {$inside == 0} {
                fail "$path:$number: .ends with no .subckt"
            }
            if {$inside == 1} {
                return [list $ports $body]
            }
            set inside 0
        } elseif {$inside == 1} {
            lappend body [list $path:$number $line]
        }
    }
    if {$found} {
        fail "$path: .subckt $cell has no .ends"
    }
    fail "$path: no .subckt $cell"
}

# An X card as name, nodes, model and a dict of its parameters.
proc instance {card} {
    set positional {}
    set parameters {}
    foreach token [regexp -all -inline {\S+} $card] {
        if {[string first = $token] >= 0} {
            set pair [split $token =]
            lassign $pair key value
            if {[llength $pair] != 2 || $key eq "" || $value eq ""} {
                error "garbled parameter $token"
            }
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "node or model after a parameter"
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] < 3} {
        error "too few nodes"
    }
    return [list [lindex $positional 0] [lrange $positional 1 end-1] [lindex $positional end] $parameters]
}

proc is_transistor {nodes parameters} {
    if {[llength $nodes] != 4} {
        return 0
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            return 0
        }
    }
    return 1
}

# What a merged device and a schematic transistor must share to take its name.
proc signature {model drain gate source bulk length} {
    return [string tolower [list $model $gate $bulk [lsort [list $drain $source]] [canonical $length]]]
}

# Schematic transistors as name and signature. Cards that do not read are
# skipped, because they only cost a name.
proc schematic_transistors {body} {
    set result {}
    foreach card $body {
        lassign $card where line
        if {![string match -nocase x* $line] || [catch {instance $line} parsed]} {
            continue
        }
        lassign $parsed name nodes model parameters
        if {[llength $nodes] != 4 || ![dict exists $parameters l]
                || ![string is double -strict [dict get $parameters l]]} {
            continue
        }
        lappend result [list $name [signature $model {*}$nodes [dict get $parameters l]]]
    }
    return $result
}

proc main {flat schematic cell output} {
    # An earlier netlist must not outlive a failed merge.
    file delete -force $output

    lassign [subcircuit $schematic $cell] ports schematic_body
    lassign [subcircuit $flat $cell] extracted body
    if {[lsort [string tolower $ports]] ne [lsort [string tolower $extracted]]} {
        fail "$flat: ports {$extracted} differ from the schematic's {$ports}"
    }

    # FINGERS
    # Fingers merge where model, gate, bulk, the pair of channel nets, finger
    # width, length and every other parameter agree.
    set groups [dict create]
    set others {}
    set capacitors {}
    foreach card $body {
        lassign $card where line
        switch -- [string tolower [string index $line 0]] {
            x {
                if {[catch {instance $line} parsed]} {
                    fail "$where: $parsed"
                }
                lassign $parsed name nodes model parameters
                if {![is_transistor $nodes $parameters]} {
                    lappend others $line
                    continue
                }
                foreach key {m mult nf} {
                    if {[dict exists $parameters $key]} {
                        fail "$where: $name already carries $key"
                    }
                }
                foreach key {w l ad as pd ps} {
                    set value [dict get $parameters $key]
                    if {![string is double -strict $value] || $value < 0} {
                        fail "$where: $key=$value is no size"
                    }
                }
                lassign $nodes drain gate source bulk
                set width [canonical [dict get $parameters w]]
                set length [canonical [dict get $parameters l]]
                set rest [lsort -stride 2 [dict remove $parameters w l ad as pd ps]]
                set key [list $model $gate $bulk [lsort [list $drain $source]] $width $length $rest]

                # Source on the bulk where one side is tied to it
                if {![dict exists $groups $key]} {
                    set channel [list $drain $source]
                    if {$drain eq $bulk && $source ne $bulk} {
                        set channel [list $source $drain]
                    }
                    lassign $channel group_drain group_source
                    dict set groups $key [dict create name $name model $model \
                        drain $group_drain gate $gate source $group_source bulk $bulk \
                        width $width length $length rest $rest fingers 0 ad 0 as 0 pd 0 ps 0 \
                        signature [signature $model $group_drain $gate $group_source $bulk $length]]
                }
                set group [dict get $groups $key]
                if {$drain eq [dict get $group drain]} {
                    set sides {ad ad as as pd pd ps ps}
                } else {
                    set sides {ad as as ad pd ps ps pd}
                }
                foreach {from to} $sides {
                    dict set group $to [expr {[dict get $group $to] + [dict get $parameters $from]}]
                }
                dict incr group fingers
                dict set groups $key $group
            }
            c {
                if {[llength [regexp -all -inline {\S+} $line]] != 4} {
                    fail "$where: a capacitor needs two nodes and a value"
                }
                lappend capacitors $line
            }
            default {
                fail "$where: unexpected card $line"
            }
        }
    }
    if {![dict size $groups] && ![llength $others]} {
        fail "$flat: no device in $cell"
    }

    # NAMES
    # A merged device takes the schematic's name where it and exactly one
    # schematic transistor share a signature, so that probes written against
    # the schematic still find it. Other devices keep Magic's names.
    set drawn [schematic_transistors $schematic_body]
    set taken {}
    foreach line [concat $others $capacitors] {
        lappend taken [string tolower [lindex $line 0]]
    }
    dict for {key group} $groups {
        lappend taken [string tolower [dict get $group name]]
    }
    set merged {}
    dict for {key group} $groups {
        set signature [dict get $group signature]
        set matches [lsearch -all -exact -index 1 $drawn $signature]
        set twins [llength [lsearch -all -exact \
            [lmap other [dict values $groups] {dict get $other signature}] $signature]]
        set name [dict get $group name]
        if {[llength $matches] == 1 && $twins == 1} {
            set candidate [lindex $drawn [lindex $matches 0] 0]
            if {[string tolower $candidate] ni $taken} {
                lappend taken [string tolower $candidate]
                set name $candidate
            }
        }

        set card [list $name [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group bulk] [dict get $group model] \
            w=[canonical [expr {[dict get $group width] * [dict get $group fingers]}]] \
            l=[dict get $group length]]
        if {[dict get $group fingers] > 1} {
            lappend card nf=[dict get $group fingers]
        }
        foreach side {ad as pd ps} {
            lappend card $side=[canonical [dict get $group $side]]
        }
        dict for {parameter value} [dict get $group rest] {
            lappend card $parameter=$value
        }
        lappend merged [join $card]
    }

    # Magic lists wiring capacitors in no fixed order.
    set wiring {}
    foreach line $capacitors {
        lassign $line name first second value
        lappend wiring [list [string tolower [lsort [list $first $second]]] $first $second $value]
    }
    set capacitors {}
    set index 0
    foreach capacitor [lsort -index 0 $wiring] {
        lappend capacitors [join [list C$index {*}[lrange $capacitor 1 end]]]
        incr index
    }

    # OUTPUT
    set partial $output.partial
    set channel [open $partial w]
    puts $channel "* $cell, extracted by Magic, fingers merged"
    puts $channel ".subckt $cell [join $ports]"
    foreach line [concat $merged $others $capacitors] {
        puts $channel $line
    }
    puts $channel ".ends $cell"
    close $channel
    file rename -force $partial $output
}

if {[llength $argv] != 4} {
    fail "usage: tclsh merge_fingers.tcl FLAT SCHEMATIC CELL OUTPUT"
}
main {*}$argv
