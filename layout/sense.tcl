drc off
snap internal
file delete -force sense.mag
load sense -force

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
proc via3 {x y} {pad m3 $x $y 0.25; pad m4 $x $y 0.25; pad via3 $x $y 0.16}
proc via4 {x y} {pad m4 $x $y 0.6; pad m5 $x $y 0.8; pad via4 $x $y 0.59}
proc stack {x y} {via1 $x $y; via2 $x $y}
proc pin {name layer x y} {
    pad $layer $x $y [expr {$layer eq "m5" ? 0.8 : 0.15}]
    label $name c $layer
    port make
}
proc tag {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# One generated cell for each device size, with its origin at (x, y)
proc place {key generator params x y {orient 0}} {
    global cells
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$params]
    }
    box values 0 0 0 0
    getcell $cells($key) $orient child 0 0 parent ${x}um ${y}um
}

# HOLD CAP ARRAY
# Row 0 (upper) is ABBA and row 1 is BAAB, A a unit of XCH and B one of XCM,
# so both caps have their centroid on the origin. The left half is mirrored,
# and the whole array with its wiring maps onto itself under a half turn that
# exchanges held with matched and vdh with replica. Units sit 19 um apart
# because capm must keep 1.34 um from any other metal3, which includes the
# bottom-plate strip of the neighbour.
set unit 16
set columns {-28.5 -9.5 9.5 28.5}
set rows {11.4 -11.4}
set pattern {{A B B A} {B A A B}}
set y_held 1.6
set y_matched -1.6

# The generator puts the capm centre 0.73 um left of the cell origin, with the
# bottom-plate via3 strip on the right.
proc mim {w l x y} {
    set flip [expr {$x < 0}]
    set origin [expr {$flip ? $x - 0.73 : $x + 0.73}]
    place mim/$w/$l cap_mim_m3_1 [list w $w l $l] $origin $y [expr {$flip ? "h" : 0}]
}

foreach y $rows line $pattern {
    set side [expr {$y > 0 ? 1 : -1}]
    foreach x $columns cap $line {
        mim $unit $unit $x $y
        set track [expr {$cap eq "A" ? $y_held : $y_matched}]
        # Bottom plate on a metal3 stub to its track between the rows, 3 um
        # left of the unit centre in the upper row and right of it in the lower
        set x_stub [expr {$x - 3*$side}]
        vwire m3 $x_stub [expr {$y - $side*7.8}] $track
        via2 $x_stub $track

        # Top plate on a metal5 track 4 um off the row centre
        set inner [expr {$y - $side*4}]
        set outer [expr {$y + $side*4}]
        if {($cap eq "A") == ($side > 0)} {via4 $x $inner} else {via4 $x $outer}
    }
}

# Held and matched tracks of equal length
hwire m2 -31.5 56.6 $y_held 0.2
hwire m2 -31.5 57.02 $y_matched 0.2

# Metal5 top-plate tracks. vdh takes the inner track of row 0 and the outer
# of row 1, replica the other two, each pair joined at its own end. vdh's
# outer track runs on to the far column, as long as replica's, because the
# strobe lifts both held nodes together and each fF that one top plate has
# to vss beyond the other leaves about 0.3 mV of offset that the swap does
# not cancel.
set y_vdh_upper 7.4
set y_vdh_lower -15.4
set y_rep_upper 15.4
set y_rep_lower -7.4
set x_res -49.5
hwire m5 -41.5 28.5 $y_vdh_upper 0.8
hwire m5 [expr {$x_res - 0.83}] 41.5 $y_vdh_lower 0.8
vwire m5 -41.5 $y_vdh_lower $y_vdh_upper 0.8
hwire m5 [expr {$x_res + 0.83}] 41.5 $y_rep_upper 0.8
hwire m5 -28.5 41.5 $y_rep_lower 0.8
vwire m5 41.5 $y_rep_lower $y_rep_upper 0.8

# DUMMIES
# A ring of narrow dummy caps around the array, every unit seeing capm at
# 3 um on all four sides. Their bottom plates merge into one metal3 ring on
# vss, and a metal4 patch ties each top plate to its bottom-plate strip.
set x_ring 41.5
set y_ring 24.4
proc dummy {w l x y} {
    mim $w $l $x $y
    if {$x < 0} {
        set edge [expr {$x - $w/2.0}]
        rect m4 [expr {$edge - 1.5}] [expr {$y - 1}] [expr {$edge + 0.6}] [expr {$y + 1}]
    } else {
        set edge [expr {$x + $w/2.0}]
        rect m4 [expr {$edge - 0.6}] [expr {$y - 1}] [expr {$edge + 1.5}] [expr {$y + 1}]
    }
}
foreach y $rows {
    dummy 4 $unit -$x_ring $y
    dummy 4 $unit $x_ring $y
}
foreach y [list $y_ring -$y_ring] {
    foreach x $columns {dummy $unit 4 $x $y}
    dummy 4 4 -$x_ring $y
    dummy 4 4 $x_ring $y
}
set x_band [expr {$x_ring + 3.66}]
set y_band [expr {$y_ring + 2.2}]
rect m3 -$x_band [expr {$y_ring - 2.2}] $x_band $y_band
rect m3 -$x_band -$y_band $x_band [expr {2.2 - $y_ring}]
rect m3 [expr {$x_ring - 2.2}] -$y_band $x_band $y_band
rect m3 -$x_band -$y_band [expr {2.2 - $x_ring}] $y_band

# DIVIDER AND REPLICA
# One generator call of six segments: a dummy, XRT, XRB, XRRB, XRRT and a
# dummy. Heads sit 1 um beyond the body and the guard ring's metal1 runs
# along its lower side. The replica half is the divider turned by a half
# turn about the centre of the string, XRRT's foot on vss standing for XRT's
# head on vout.
proc rx {i} {global x_res; expr {$x_res + 0.83*($i - 2.5)}}
set res_l 19.2
set y_head [expr {$res_l/2 + 1.0}]
set y_guard [expr {-$res_l/2 - 2.645}]
place string res_high_po_0p35 [list l $res_l nx 6 viagb 100] $x_res 0
foreach i {0 5} {vwire m1 [rx $i] $y_head $y_guard 0.15}
vwire m1 [rx 4] -$y_head $y_guard 0.15
foreach {i j y} [list 1 2 -$y_head 3 4 $y_head] {
    rect m1 [expr {[rx $i] - 0.295}] [expr {$y - 0.3}] [expr {[rx $j] + 0.295}] [expr {$y + 0.3}]
}

# vdh and replica climb to metal5 from the joined heads
foreach {x y y_track} [list [expr {$x_res - 0.83}] -$y_head $y_vdh_lower [expr {$x_res + 0.83}] $y_head $y_rep_upper] {
    stack $x $y
    via3 $x $y
    via4 $x $y
    vwire m5 $x $y $y_track 0.8
}

via1 [rx 1] [expr {$y_head + 0.5}]
hwire m2 [rx 1] [expr {$x_res - 3.5}] [expr {$y_head + 0.5}]

# vss reaches the dummy ring through via2 on the strip side of its outer
# column, where no capm lies above
set x_west [expr {-$x_band + 0.86}]
via1 [expr {$x_res + 2.3}] $y_guard
hwire m2 [expr {$x_res + 2.3}] $x_west $y_guard
via2 $x_west $y_guard

# TRANSISTORS
# Offsets follow the generator with the gate contact on top: strips at
# +-0.22, diffusion shifted down by 0.155 (NMOS) or 0.18 (PMOS), gate contact
# 0.12 or 0.14 beyond the diffusion, ring metal1 at -0.79. A device turned by
# a half turn has sx = sy = -1, one flipped upside down sy = -1.
proc mos {name type w x y sx sy} {
    global dev
    set orient [expr {$sx < 0 ? 180 : ($sy < 0 ? "v" : 0)}]
    place $type/$w $type [list w $w l 0.15 nf 1 topc 1 botc 0 viagl 100] $x $y $orient
    set p [string match p* $type]
    set d [expr {$p ? 0.18 : 0.155}]
    set g [expr {$p ? 0.14 : 0.12}]
    set dev($name) [dict create \
        a [expr {$x - $sx*0.22}] b [expr {$x + $sx*0.22}] x $x y $y sx $sx sy $sy \
        end [expr {$y - $sy*($w/2.0 + $d)}] middle [expr {$y - $sy*$d}] \
        gate [expr {$y + $sy*($w/2.0 + $g)}] ring [expr {$x - $sx*0.79}]]
}
proc get {name key} {global dev; dict get $dev($name) $key}

# Strip a straight to its track, strip b after a 0.6 um jog away from a
proc drop_a {name y} {
    vwire m1 [get $name a] [get $name end] $y 0.115
    via1 [get $name a] $y
}
proc drop_b {name y} {
    set x [get $name b]
    set y_jog [expr {[get $name end] - [get $name sy]*0.3}]
    set x_jog [expr {$x + [get $name sx]*0.6}]
    vwire m1 $x [get $name end] $y_jog 0.115
    hwire m1 $x $x_jog $y_jog 0.115
    vwire m1 $x_jog $y_jog $y 0.115
    via1 $x_jog $y
}
proc gate_to {name y} {
    vwire m1 [get $name x] [get $name gate] $y 0.115
    via1 [get $name x] $y
}
proc source_to_ring {name} {hwire m1 [get $name ring] [get $name a] [get $name middle] 0.115}

# SWITCHES
# Held switches in the upper row, matched ones in the lower row turned by a
# half turn about the block centre, so each pair is the image of the other.
# Strip a carries held or matched, strip b the far side.
set x_switch 49.0
set pitch 2.6
set y_row 3.4
set y_track {vref 0 inp 0.8 inm -0.8}
set y_bus {sample 5.4 enb 6.2 swapb 7.0 swap 7.8}
set x_link {sample 59.4 enb 60.2 swapb 61.0 swap 61.8}
set switches {
    XSH XSM 1 sample vref vref
    XKH XKM 0.42 enb vref vref
    XA1 XA2 1.5 swapb inp inm
    XB1 XB2 1.5 swap inm inp
}
set k 0
foreach {upper lower w gate far_upper far_lower} $switches {
    set x [expr {$x_switch + $pitch*$k}]
    set x_turned [expr {$x_switch + $pitch*(3 - $k)}]
    mos $upper nfet_01v8 $w $x $y_row 1 1
    mos $lower nfet_01v8 $w $x_turned -$y_row -1 -1
    drop_a $upper $y_held
    drop_a $lower $y_matched
    drop_b $upper [dict get $y_track $far_upper]
    drop_b $lower [dict get $y_track $far_lower]
    set y [dict get $y_bus $gate]
    gate_to $upper $y
    gate_to $lower -$y
    hwire m2 $x [dict get $x_link $gate] $y
    hwire m2 $x_turned [dict get $x_link $gate] -$y
    via1 [get $upper ring] $y_row
    via1 [get $lower ring] -$y_row
    incr k
}

foreach net {vref inp inm} {hwire m2 48.0 58.4 [dict get $y_track $net] 0.15}
foreach net {sample enb swapb swap} {
    set x [dict get $x_link $net]
    set y [dict get $y_bus $net]
    via2 $x $y
    via2 $x -$y
    vwire m3 $x -$y $y
}

# INVERTERS
# en to enb and swap to swapb, PMOS above, NMOS flipped below, the gates
# joined on metal3 and the drains on one metal1 line
set x_inv {en 64.0 swap 67.6}
foreach {net pmos nmos output y_out} {en XIP XIN enb 0.4 swap XSWP XSWN swapb -0.4} {
    set x [dict get $x_inv $net]
    mos $pmos pfet_01v8 1 $x $y_row 1 1
    mos $nmos nfet_01v8 0.5 $x -$y_row 1 -1
    source_to_ring $pmos
    source_to_ring $nmos
    vwire m1 [get $pmos b] [get $pmos end] [get $nmos end] 0.115
    via1 [get $pmos b] $y_out
    hwire m2 [dict get $x_link $output] [get $pmos b] $y_out
    via2 [dict get $x_link $output] $y_out
    gate_to $pmos 4.6
    gate_to $nmos -4.4
    via2 $x 4.6
    via2 $x -4.4
    vwire m3 $x -4.4 4.6
    via1 [get $pmos ring] $y_row
    via1 [get $nmos ring] -$y_row
}
hwire m2 [dict get $x_link swap] [dict get $x_inv swap] [dict get $y_bus swap]
via2 [dict get $x_inv swap] [dict get $y_bus swap]
vwire m3 [dict get $x_inv swap] 4.6 [dict get $y_bus swap]

# DIVIDER SWITCH
# XEN sits above the string, its strip b straight over the head of XRB
set y_en 21.0
mos XEN nfet_01v8 2 [expr {[rx 2] - 0.22}] 17.5 1 1
source_to_ring XEN
vwire m1 [get XEN b] [get XEN end] $y_head 0.115
gate_to XEN $y_en
hwire m2 [get XEN x] [dict get $x_inv en] $y_en
via2 [dict get $x_inv en] $y_en
vwire m3 [dict get $x_inv en] 4.6 $y_en
via1 [get XEN ring] 17.5
hwire m2 [get XEN ring] $x_west 17.5
via2 $x_west 17.5

# XREN below the string, the image of XEN under the same half turn. Its
# drain crosses the guard ring's metal1 on metal2, and en arrives along the
# lower edge of the array.
mos XREN nfet_01v8 2 [expr {[rx 3] + 0.22}] -17.5 -1 -1
source_to_ring XREN
set y_cross [expr {$y_guard - 1.15}]
vwire m1 [get XREN b] [get XREN end] $y_cross 0.115
via1 [get XREN b] $y_cross
vwire m2 [get XREN b] $y_cross -$y_head
via1 [get XREN b] -$y_head
gate_to XREN -$y_en
hwire m2 [get XREN x] [dict get $x_inv en] -$y_en
via2 [dict get $x_inv en] -$y_en
vwire m3 [dict get $x_inv en] -4.4 -$y_en
via1 [get XREN ring] -17.5
hwire m2 [get XREN ring] $x_west -17.5
via2 $x_west -17.5

# SUPPLIES
# Both switch rows and the inverter NMOS reach the dummy ring on metal2
set x_east [expr {$x_band - 0.86}]
hwire m2 $x_east [get XB1 ring] $y_row
hwire m2 $x_east [get XSWN ring] -$y_row
via2 $x_east $y_row
via2 $x_east -$y_row
hwire m2 [get XIP ring] [get XSWP ring] $y_row

# LABELS
pin vout m2 [expr {$x_res - 3.5}] [expr {$y_head + 0.5}]
pin en m2 [get XEN x] $y_en
pin sample m3 [dict get $x_link sample] 0
pin swap m3 [dict get $x_link swap] 0
pin vref m2 58.4 [dict get $y_track vref]
pin vdh m5 -45.0 $y_vdh_lower
pin inp m2 58.4 [dict get $y_track inp]
pin inm m2 58.4 [dict get $y_track inm]
pin vddc m2 [get XSWP ring] $y_row
pin vss m3 0 [expr {-$y_ring - 1}]
tag held m2 46.5 $y_held
tag matched m2 46.5 $y_matched
tag bottom m1 [get XEN b] 15.0
tag replica_bottom m1 [get XREN b] -15.0
tag replica m5 0 $y_rep_upper
tag enb m3 [dict get $x_link enb] 0
tag swapb m3 [dict get $x_link swapb] 0

# OUTPUT
writeall force sense {*}[dict values [array get cells]]
gds write sense
quit -noprompt
