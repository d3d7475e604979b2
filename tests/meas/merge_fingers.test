package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases pex]
set script [file join $here .. .. scripts merge_fingers.tcl]
set output [file join [temporaryDirectory] pair.spice]

# Exit code and output text, or the message on failure.
proc merge {flat {schematic pair.spice}} {
    global cases script output
    file delete -force $output
    set code [catch {
        exec [info nameofexecutable] $script [file join $cases $flat] [file join $cases $schematic] pair $output
    } message]
    if {$code} {
        return [list 1 $message]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return [list 0 $text]
}

proc expected {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test merge-1 {fingers of each device merge into w, nf and summed areas} -body {
    merge fingers.spice
} -result [list 0 [expected fingers_merged.spice]]

test merge-2 {fingers on another gate or length stay apart} -body {
    merge apart.spice
} -result [list 0 [expected apart_merged.spice]]

test merge-3 {a missing netlist fails} -body {
    lassign [merge no_such_netlist.spice] code message
    list $code [string match "*cannot read*" $message] [file exists $output]
} -result {1 1 0}

test merge-4 {a missing schematic fails} -body {
    lassign [merge fingers.spice no_such_schematic.spice] code message
    list $code [string match "*cannot read*" $message] [file exists $output]
} -result {1 1 0}

test merge-5 {a garbled size fails} -body {
    lassign [merge garbled.spice] code message
    list $code [string match "*ad=0.3#3 is no size*" $message] [file exists $output]
} -result {1 1 0}

test merge-6 {a netlist cut short fails} -body {
    lassign [merge truncated.spice] code message
    list $code [string match "*has no .ends*" $message] [file exists $output]
} -result {1 1 0}

test merge-7 {a port that the layout does not label fails} -body {
    lassign [merge unlabelled.spice] code message
    list $code [string match "*differ from the schematic's*" $message] [file exists $output]
} -result {1 1 0}

cleanupTests
