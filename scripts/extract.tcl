proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

foreach name {PEX_CELL PEX_LAYOUT PEX_CTHRESH} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $::env(PEX_CELL)
set layout [file normalize [file join $::env(PEX_LAYOUT) $cell.gds]]
set output [file join [pwd] $cell.flat.spice]

if {![file exists $layout]} {
    fail "no layout $layout"
}
file delete -force $output

drc off
crashbackups stop

# Flatten the kit's device cells as they are read. Magic's flatten command
# paints via4 over a MIM cap's contact, which opens the cap's top plate, and a
# flat netlist of the hierarchy puts the diffusion of a whole net, twice over
# where a cell is used twice, on a single finger.
gds flatglob sky130_fd_pr__*

if {[catch {
    gds read $layout
    load $cell
    select top cell
    set children [cellname list children]
    if {[llength $children]} {
        fail "$cell still holds cells [join $children]"
    }

    # EXTRACTION
    extract path [pwd]
    extract all

    # NETLIST
    # One device a finger, so that each finger keeps its own share of the
    # diffusion. Magic's own merge writes m and sums the shares unevenly.
    ext2spice lvs
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice merge none
    ext2spice subcircuit top on
    ext2spice cthresh $::env(PEX_CTHRESH)
    ext2spice -p [pwd] -o $output
} message]} {
    fail $message
}

if {![file exists $output] || [file size $output] == 0} {
    fail "no netlist written for $cell"
}
quit -noprompt
