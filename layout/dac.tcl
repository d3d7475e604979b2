drc off
snap internal
file delete -force dac.mag
load dac -force

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr {round($v*200)/200.0}]}]
    paint $layer
}
proc pad {layer x y half} {rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}
proc hwire {layer x1 x2 y {half 0.15}} {rect $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]}
proc vwire {layer x y1 y2 {half 0.2}} {rect $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]}
proc via1 {x y} {pad m1 $x $y 0.2; pad m2 $x $y 0.2; pad via1 $x $y 0.13}
proc via2 {x y} {pad m2 $x $y 0.2; pad m3 $x $y 0.2; pad via2 $x $y 0.14}
proc stack {x y} {via1 $x $y; via2 $x $y}
proc pin {name layer x y} {
    pad $layer $x $y 0.15
    label $name c $layer
    port make
}

# One generated cell for each device size, with its origin at (x, y)
proc place {type w l x y} {
    global cells
    set key $type/$w/$l
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 topc 1 botc 0 viagl 100]
    }
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent ${x}um ${y}um
}

# STRING
# Twelve segments and a dummy at each end, drawn by one generator call so that
# all fourteen share orientation, pitch and guard ring. Segment 1 is XR11 and
# segment 12 is XR0.
set x_r0 -7.605
proc rx {i} {global x_r0; expr {$x_r0 + 1.17*$i}}
set cells(string) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 11.6 nx 14 viagb 100]
box values 0 0 0 0
getcell $cells(string) child 0 0 parent 0um 0um
set y_top 6.8
set y_bot -6.8
set y_ring -8.445

# Segment i joins segment i+1 at the top for odd i, at the bottom for even i
for {set i 1} {$i < 12} {incr i} {
    set y [expr {$i % 2 ? $y_top : $y_bot}]
    rect m1 [expr {[rx $i]-0.295}] [expr {$y-0.3}] [expr {[rx [expr {$i+1}]]+0.295}] [expr {$y+0.3}]
}

# Dummies and the bottom of XR0 on the guard ring
foreach i {0 13} {vwire m1 [rx $i] $y_top $y_ring 0.15}
vwire m1 [rx 12] $y_bot $y_ring 0.15

# FLOORPLAN
# Column k serves tap k: its switch in row B and, for k below 3, the inverter
# of its PMOS gate in rows E and F. Each tap crosses on a metal2 track of its
# own between the string and row B.
set y_track 10.0
proc xc {k} {expr {($k-3.5)*7.0}}
set x_vdd [expr {[xc 0]-4.5}]
set x_vss [expr {[xc 7]+3.5}]
set x_west [expr {[xc 0]-3.5}]

set rows {}
set y [expr {-$y_track - 0.9*7 - 1.6 - 10.715}]
foreach {row half} {B 10.715 E 1.24 F 0.925} {
    if {[dict size $rows]} {set y [expr {$y - $prev - $half - 3.0}]}
    dict set rows $row [list $y $half]
    set prev $half
}
proc row_y {row what} {
    global rows
    lassign [dict get $rows $row] y half
    dict get [dict create centre $y gate [expr {$y+$half+0.6}] \
        low [expr {$y-$half-0.6}] bus [expr {$y-$half-1.4}]] $what
}

# DEVICES
# Column, row, type, w, l, gate track, output. The gate track is an x offset
# from the column centre (-2.8 the inverter input, 2.4 the PMOS gate line of
# row B). A switch puts its left strip on the tap line at
# -2.0 and its right strip on the output bus; an inverter ties its left strip
# to the guard ring and its right strip to the gate line given as output.
set devices {
    0 B pfet_01v8_lvt 2 0.35 2.4 vdn
    1 B pfet_01v8_lvt 2 0.35 2.4 vdn
    2 B pfet_01v8_lvt 4 0.35 2.4 vdn
    3 B nfet_01v8_lvt 20 0.15 2.4 vdn
    4 B nfet_01v8_lvt 12 0.15 2.4 vdn
    5 B nfet_01v8_lvt 4 0.15 2.4 vdn
    6 B nfet_01v8_lvt 2 0.15 2.4 vdn
    7 B nfet_01v8_lvt 1 0.15 2.4 vdn
    0 E pfet_01v8 1 0.15 -2.8 2.4
    1 E pfet_01v8 1 0.15 -2.8 2.4
    2 E pfet_01v8 1 0.15 -2.8 2.4
    0 F nfet_01v8 0.42 0.15 -2.8 2.4
    1 F nfet_01v8 0.42 0.15 -2.8 2.4
    2 F nfet_01v8 0.42 0.15 -2.8 2.4
}

# The offsets below follow the generator with the gate contact on top only.
# The strips sit l/2+0.145 from the centre, the diffusion is shifted down by
# 0.155 (NMOS) or 0.18 (PMOS), and the left side of the ring carries metal1.
foreach {k row type w l gate out} $devices {
    set x [xc $k]
    set y [row_y $row centre]
    place $type $w $l $x $y
    set pmos [string match p* $type]
    set sx [expr {$l/2.0 + 0.145}]
    set y_lo [expr {$y - $w/2.0 - ($pmos ? 0.18 : 0.155)}]
    set y_hi [expr {$y_lo + $w}]
    set x_ring [expr {$x - $sx - 0.57}]

    vwire m1 $x [expr {$y_hi + ($pmos ? 0.32 : 0.275)}] [row_y $row gate] 0.115
    hwire m1 $x [expr {$x+$gate}] [row_y $row gate] 0.115
    stack [expr {$x+$gate}] [row_y $row gate]
    via1 $x_ring $y

    if {[string is double $out]} {
        hwire m1 $x_ring [expr {$x-$sx}] [expr {($y_lo+$y_hi)/2}] 0.115
        vwire m1 [expr {$x+$sx}] $y_lo [row_y $row low] 0.115
        hwire m1 [expr {$x+$sx}] [expr {$x+$out}] [row_y $row low] 0.115
        stack [expr {$x+$out}] [row_y $row low]
    } else {
        vwire m1 [expr {$x-$sx}] $y_lo [row_y $row low] 0.115
        hwire m1 [expr {$x-$sx}] [expr {$x-2.0}] [row_y $row low] 0.115
        stack [expr {$x-2.0}] [row_y $row low]
        vwire m1 [expr {$x+$sx}] $y_lo [row_y $row bus] 0.115
        via1 [expr {$x+$sx}] [row_y $row bus]
    }
}

# BODY RAILS
# A metal2 rail through each row centre, vddc under the PMOS columns and vss
# under the NMOS ones
foreach row {B E} {
    hwire m2 $x_vdd [expr {[xc 2]+1.0}] [row_y $row centre]
    via2 $x_vdd [row_y $row centre]
}
foreach row {B F} {
    hwire m2 [expr {[xc [expr {$row eq "B" ? 3 : 0}]]-1.0}] $x_vss [row_y $row centre]
    via2 $x_vss [row_y $row centre]
}

# SUPPLY TRUNKS
via1 [rx 1] $y_bot
hwire m2 [rx 1] $x_vdd $y_bot
via2 $x_vdd $y_bot
vwire m3 $x_vdd $y_bot [row_y E centre]
pin vddc m3 $x_vdd [row_y E centre]

via1 [expr {[rx 13]+0.6}] $y_ring
hwire m2 [expr {[rx 13]+0.6}] $x_vss $y_ring
via2 $x_vss $y_ring
vwire m3 $x_vss $y_ring [row_y F centre]
pin vss m3 $x_vss [row_y F centre]

# TAPS
# Tap k joins segments k+2 and k+3. The line of tap 4 passes under the string
# line of tap 5, so tap 4 takes the lowest track.
set order {0 1 2 3 7 4 5 6}
for {set k 0} {$k < 8} {incr k} {
    set x_s [expr {([rx [expr {$k+2}]] + [rx [expr {$k+3}]])/2}]
    set y_s [expr {$k % 2 ? $y_top : $y_bot}]
    set y_t [expr {-$y_track - 0.9*[lindex $order $k]}]
    set x_t [expr {[xc $k]-2.0}]
    stack $x_s $y_s
    vwire m3 $x_s $y_s $y_t
    via2 $x_s $y_t
    hwire m2 $x_s $x_t $y_t
    via2 $x_t $y_t
    vwire m3 $x_t $y_t [row_y B low]
}

set x_ref [expr {([rx 10] + [rx 11])/2}]
via1 $x_ref $y_bot
hwire m2 $x_ref [expr {[rx 13]+1.5}] $y_bot
pin vref m2 [expr {[rx 13]+1.5}] $y_bot

# OUTPUT BUS
hwire m2 $x_west [expr {[xc 7]+1.0}] [row_y B bus]
pin vdn m2 $x_west [row_y B bus]

# SELECT LINES
# A metal2 bus for each select line under row F, reached on metal3 from the
# NMOS gates of columns 3 to 7 and from the inverter inputs
set y_sel [expr {[row_y F bus] - 1.0}]
proc sel_y {j} {global y_sel; expr {$y_sel - 0.9*$j}}
proc drop {x y j} {vwire m3 $x $y [sel_y $j]; via2 $x [sel_y $j]}
for {set k 0} {$k < 8} {incr k} {
    set x [xc $k]
    if {$k < 3} {
        vwire m3 [expr {$x+2.4}] [row_y B gate] [row_y F low]
        drop [expr {$x-2.8}] [row_y E gate] [expr {7-$k}]
    } else {
        drop [expr {$x+2.4}] [row_y B gate] [expr {7-$k}]
    }
}
for {set j 0} {$j < 8} {incr j} {
    hwire m2 $x_west [expr {[xc 7]+2.4}] [sel_y $j]
    pin sel$j m2 $x_west [sel_y $j]
}

# OUTPUT
writeall force dac {*}[dict values [array get cells]]
gds write dac
quit -noprompt
