drc off
snap internal
file delete -force comparator.mag
load comparator -force

# SIZES
# Device type, width and length (um). XM stands for XM1 and for XM2.
array set size {
    XM   {pfet_01v8_lvt 40 3}
    XP3  {pfet_01v8_lvt 8 0.35}
    XP4  {pfet_01v8_lvt 8 0.35}
    XN3  {nfet_01v8_lvt 4 0.35}
    XN4  {nfet_01v8_lvt 4 0.35}
    XR1  {nfet_01v8 1 1}
    XR2  {nfet_01v8 1 1}
    XR3  {nfet_01v8 1 1}
    XR4  {nfet_01v8 1 1}
    XPC  {pfet_01v8 1 0.15}
    XPT  {pfet_01v8 1 0.4}
    XKT  {pfet_01v8 0.42 10}
    XIP  {pfet_01v8 1 0.15}
    XIN  {nfet_01v8 0.5 0.15}
    XRP  {pfet_01v8 1 0.15}
    XRN  {nfet_01v8 0.42 1.5}
    XI1P {pfet_01v8 0.5 0.15}
    XI2P {pfet_01v8 0.5 0.15}
    XI1N {nfet_01v8 1 0.15}
    XI2N {nfet_01v8 1 0.15}
    XS1P {pfet_01v8 0.5 0.15}
    XS2P {pfet_01v8 0.5 0.15}
    XS3P {pfet_01v8 0.5 0.15}
    XS4P {pfet_01v8 0.5 0.15}
    XS1N {nfet_01v8 0.5 0.3}
    XS2N {nfet_01v8 0.5 0.15}
    XS3N {nfet_01v8 0.5 0.3}
    XS4N {nfet_01v8 0.5 0.15}
}
set pair_fingers 4  ;# of XM1 and of XM2, half of them in each row
set mim_side 14     ;# XCT

# ROWS
# Slots from the axis outward: a device left of the axis and the one mirrored
# on the right ("-" for none). Each device has the nets of its inner strip,
# outer strip and gate. The PMOS row is turned through 180 degrees so that its
# gates face the NMOS gates across the channel. Slots share their centres
# between the rows, so XP3 stands over XN3 and a net that both reach at one
# place crosses the channel straight. The strobe inverter and the tail keeper
# stand at the end, away from the latch nodes.
set pmos_row {
    XP3  {o1 x1 o2}             XP4  {o2 x2 o1}
    XI1P {vddc o1b o1}          XI2P {vddc o2b o2}
    XS1P {vddc cmpb o1b}        XS3P {vddc cmp o2b}
    XS2P {vddc cmpb cmp}        XS4P {vddc cmp cmpb}
    XPC  {charge vddc strobe}   XPT  {charge tail strobeb}
    XRP  {vddc resetb strobe}   XIP  {vddc strobeb strobe}
    XKT  {charge tail strobe}   -    {}
}
set nmos_row {
    XN3  {o1 vss o2}            XN4  {o2 vss o1}
    XI1N {vss o1b o1}           XI2N {vss o2b o2}
    XS1N {s1 cmpb o1b}          XS3N {s2 cmp o2b}
    XS2N {s1 vss cmp}           XS4N {s2 vss cmpb}
    XR1  {o1 vss resetb}        XR2  {o2 vss resetb}
    XR3  {x1 vss resetb}        XR4  {x2 vss resetb}
    XRN  {vss resetb strobe}    XIN  {vss strobeb strobe}
}

# Tracks from the top: metal2 between the pair and the PMOS row, metal3 in the
# channel. Mirrored nets share a track or lie in mirrored order, with empty
# tracks between them and the strobe pair, so that each half of the latch sees
# what the other half sees. The strobe tracks lie next to the PMOS row, so the
# PMOS wires of strobe and strobeb stop short of the latch tracks. x1 and x2
# share a track, as do s1 and s2. o1 and o2 lie on either side of the s track,
# each beside its own inverter output, so both carry 12.1 fF of wiring. Beside
# the held outputs cmp and cmpb, the latch nodes made each decision lean
# toward the one before.
set tracks(T) {x tail charge}
set tracks(C) {strobe strobeb resetb - x - o1b o1 s o2 o2b cmp cmpb}
set pitch(T) 0.8
set pitch(C) 0.7

set ports {inp inm strobe vddc vss cmp}
set labels {x1 x2 o1 o2 o1b o2b tail charge strobeb resetb s1 s2 cmpb}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    set box [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    box values {*}[lmap v $box {format %.3fum [expr {round($v*200)/200.0}]}]
    paint $layer
}
proc pad {layer x y half} {rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}
proc hwire {layer x1 x2 y {half 0.15}} {rect $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]}
proc vwire {layer x y1 y2 {half 0.2}} {rect $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]}
proc via1 {x y {half_m1 0.2}} {
    rect m1 [expr {$x-$half_m1}] [expr {$y-0.2}] [expr {$x+$half_m1}] [expr {$y+0.2}]
    pad m2 $x $y 0.2
    pad via1 $x $y 0.13
}
proc via2 {x y} {pad m2 $x $y 0.2; pad m3 $x $y 0.2; pad via2 $x $y 0.14}
proc via3 {x y} {pad m3 $x $y 0.25; pad m4 $x $y 0.25; pad via3 $x $y 0.16}
proc stack {x y} {via1 $x $y; via2 $x $y}

# One generated cell for each device size, its origin placed on (x, y)
proc place {key generator params x y {orient 0}} {
    global cells
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$params]
    }
    box values 0 0 0 0
    if {$orient} {
        getcell $cells($key) $orient child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cells($key) child 0 0 parent ${x}um ${y}um
    }
}

# Half the width and height of a ringed single-finger device as the
# generator draws it, well or implant included
proc half_width {name} {global size; lassign $size($name) type w l; expr {$l/2.0 + 0.98}}
proc half_height {name} {
    global size
    lassign $size($name) type w l
    expr {$w/2.0 + ([string match p* $type] ? 0.92 : 0.895)}
}
proc row_height {table} {
    set height 0.0
    foreach name $table {
        if {[info exists ::size($name)]} {set height [expr {max($height, 2*[half_height $name])}]}
    }
    return $height
}

# Tracks remember the span of the wires that reach them
proc track {net group} {
    global tracks pitch y_group
    set net [string map {x1 x x2 x s1 s s2 s} $net]
    set index [lsearch -exact $tracks($group) $net]
    if {$index < 0} {error "no track for $net in group $group"}
    expr {$y_group($group) - $pitch($group)*$index}
}
proc on_track {net group} {
    global tracks
    set net [string map {x1 x x2 x s1 s s2 s} $net]
    expr {$net in $tracks($group)}
}
proc reach {net group x} {
    global span
    set key $group/$net
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# A metal2 stub from a device into the channel, kept so that stubs from the
# two rows can be checked against each other
proc stub {net x y row} {
    global stubs
    set t [track $net C]
    vwire m2 $x $y $t 0.1
    via2 $x $t
    reach $net C $x
    lappend stubs [list $row $net $x]
}

# A single-finger MOSFET. Side 1 puts the outer strip on the left. A strip
# on a top track rises on metal1, a strip tied to the body joins the ring,
# and a strip on a channel track leaves on metal2, 0.6 um out from the gate
# contact. A strip that leaves at one end carries metal1 over its last 0.8 um
# only, because metal1 along the whole strip adds to the gate and to the
# neighbours of its node. The gate via sits 0.1 um toward the channel and a
# strip via has a narrow metal1 pad, so that both clear the other strip of a
# short gate. The ring reaches its supply from the side of the outer strip.
proc mos {name x side inner outer gate row} {
    global size rows y_ring y_rail
    lassign $size($name) type w l
    lassign [dict get $rows $row] edge dir
    set pmos [string match p* $type]
    set body [expr {$pmos ? "vddc" : "vss"}]
    set y0 [expr {$edge - $dir*[half_height $name]}]

    # Metal1 cover of each strip. The drain is the left strip of the
    # generated cell, which is the right one once the PMOS cell is turned.
    set part [expr {min(100, round(100*0.8/($w - 0.12)))}]
    foreach net [list $inner $outer] s [list $side [expr {-$side}]] {
        set far [expr {$pmos && [on_track $net T]}]
        set channel [on_track $net C]
        set cover 100
        if {$net ne $body && !($far && $channel)} {set cover [expr {$far ? "+$part" : "-$part"}]}
        set param([expr {($pmos ? -$s : $s) < 0 ? "viadrn" : "viasrc"}]) $cover
    }
    place $type/$w/$l/$param(viadrn)/$param(viasrc) $type \
        [list w $w l $l nf 1 topc 1 botc 0 viagl 100 viagr 100 viadrn $param(viadrn) viasrc $param(viasrc)] \
        $x $y0 [expr {$pmos ? 180 : 0}]

    # Offsets from the generator with the gate contact on top only
    set sx [expr {$l/2.0 + 0.145}]
    set v_strip [expr {-$w/2.0 - ($pmos ? 0.18 : 0.155)}]
    set v_head [expr {$v_strip + $w + ($pmos ? 0.32 : 0.275)}]
    set v_ring [expr {$w/2.0 + ($pmos ? 0.63 : 0.605)}]
    set y_far [expr {$y0 + $dir*$v_strip}]
    set y_via [expr {$y0 + $dir*($v_strip + $w - 0.3)}]
    set y_head [expr {$y0 + $dir*$v_head}]

    foreach net [list $inner $outer] s [list $side [expr {-$side}]] {
        set xs [expr {$x + $s*$sx}]
        if {$net eq $body} {
            rect m1 $xs [expr {$y0 + $dir*($v_strip + 0.1)}] [expr {$xs + $s*0.57}] [expr {$y0 + $dir*($v_strip + $w - 0.1)}]
            continue
        }
        if {$pmos && [on_track $net T]} {
            set t [track $net T]
            vwire m1 $xs $y_far $t 0.115
            via1 $xs $t
            reach $net T $xs
        }
        if {[on_track $net C]} {
            set xc [expr {$xs + $s*0.6}]
            via1 $xs $y_via 0.16
            hwire m2 $xs $xc $y_via 0.2
            stub $net $xc $y_via $row
        }
    }
    via1 $x [expr {$y_head + $dir*0.1}]
    stub $gate $x $y_head $row

    set xr [expr {$x - $side*($sx + 0.57)}]
    vwire m1 $xr [expr {$y0 - $dir*$v_ring}] [expr {$pmos ? -$y_ring : $y_rail}] 0.115
}

# INPUT PAIR GEOMETRY
# Row coordinates: u across, v up from the upper row's centre. The strips of a
# row alternate drain and tail, and the drains alternate between the devices,
# so each device has an outer and an inner finger in each row.
lassign $size(XM) pair_type pair_w pair_l
set finger_w [expr {double($pair_w)/$pair_fingers}]
set finger_pitch [expr {$pair_l + 0.29}]
set u_end [expr {$pair_fingers/2.0*$finger_pitch}]
set v_lo [expr {-$finger_w/2.0 - 0.18}]
set v_hi [expr {$v_lo + $finger_w}]
set v_head [expr {$v_hi + 0.32}]
set y_row [expr {1.8 - $v_lo}]
set v_near [expr {$v_head + 0.9}]
set v_far [expr {$v_head + 1.8}]
set y_ring [expr {$y_row + $v_head + 2.7}]
set sx_dummy [expr {$pair_l/2.0 + 0.145}]
set x_dummy [expr {$u_end + 0.59 + $sx_dummy}]
set x_ring [expr {$x_dummy + $sx_dummy + 0.595}]
set x_gate [expr {$x_ring + 0.9}]

# Drain tracks between the rows, x1 above and x2 below the tail track
set y_gap {x1 0.9 x2 -0.9 tail 0.0}
set x_riser(x1) -$finger_pitch
set x_riser(x2) $finger_pitch

# ROW GEOMETRY
# Slot centres are shared by both rows, 0.1 um between boxes and 0.8 um
# across the axis, where the drains of the two latch halves pass.
set edge 0.3
set centres {}
for {set k 0} {4*$k < max([llength $pmos_row], [llength $nmos_row])} {incr k} {
    set half 0.0
    foreach table [list $pmos_row $nmos_row] {
        foreach name [lrange $table [expr {4*$k}] [expr {4*$k + 3}]] {
            if {[info exists size($name)]} {set half [expr {max($half, [half_width $name])}]}
        }
    }
    lappend centres [expr {$edge + 0.1 + $half}]
    set edge [expr {$edge + 0.1 + 2*$half}]
}
set x_end $edge

set y_group(T) [expr {-$y_ring - 0.9}]
set edge_p [expr {[track [lindex $tracks(T) end] T] - 0.7 - [row_height $pmos_row]}]
set y_group(C) [expr {$edge_p - 0.7}]
set edge_n [expr {[track [lindex $tracks(C) end] C] - 0.7}]
set y_rail [expr {$edge_n - [row_height $nmos_row] - 0.5}]
set rows [dict create P [list $edge_p -1] N [list $edge_n 1]]

# INPUT PAIR
# The lower row is the upper one turned through 180 degrees about the origin,
# with the roles of XM1 and XM2 exchanged, so the two devices share the
# centroid at the origin.
proc prect {r layer u1 v1 u2 v2} {rect $layer [expr {$r*$u1}] [expr {$r*$v1}] [expr {$r*$u2}] [expr {$r*$v2}]}
proc pvia1 {r u v} {via1 [expr {$r*$u}] [expr {$r*$v}]}
proc pvia2 {r u v} {via2 [expr {$r*$u}] [expr {$r*$v}]}

proc pair_row {r} {
    global pair_type pair_l finger_w pair_fingers finger_pitch v_lo v_hi v_head \
        y_row v_near v_far sx_dummy x_dummy x_ring x_gate y_gap
    set drain_a [expr {$r > 0 ? "x1" : "x2"}]
    set drain_b [expr {$r > 0 ? "x2" : "x1"}]
    set orient [expr {$r > 0 ? 0 : 180}]
    set cover +[expr {round(100*1.2/($finger_w - 0.12))}]
    place pair $pair_type [list w $finger_w l $pair_l nf $pair_fingers guard 0 topc 1 botc 0 \
        viadrn $cover viasrc $cover] 0 [expr {$r*$y_row}] $orient
    foreach side {-1 1} {
        place dummy $pair_type [list w $finger_w l $pair_l nf 1 guard 0 topc 1 botc 0] \
            [expr {$side*$x_dummy}] [expr {$r*$y_row}] $orient
    }

    # Strips into the gap, each wire starting 0.3 um up the strip's own
    # metal1. Drains of device A drop straight to their track, drains of
    # device B turn 0.8 um aside first so as to pass the other row's drains of
    # device A, and tail strips run on to the other row. Only the lower end
    # of each strip carries metal1, because metal1 along the whole strip adds
    # to the gate.
    set y_end [expr {$y_row + $v_lo + 0.3}]
    set y_turn [expr {$y_end - 0.65}]
    for {set k 0} {$k <= $pair_fingers} {incr k} {
        set u [expr {($k - $pair_fingers/2.0)*$finger_pitch}]
        if {$k % 2} {
            prect $r m1 [expr {$u - 0.115}] 0 [expr {$u + 0.115}] $y_end
            pvia1 $r $u 0
        } elseif {($k/2) % 2 == 0} {
            set y [expr {$r*[dict get $y_gap $drain_a]}]
            prect $r m1 [expr {$u - 0.115}] $y [expr {$u + 0.115}] $y_end
            pvia1 $r $u $y
            reach $drain_a G [expr {$r*$u}]
        } else {
            set y [expr {$r*[dict get $y_gap $drain_b]}]
            prect $r m1 [expr {$u - 0.115}] [expr {$y_turn - 0.115}] [expr {$u + 0.115}] $y_end
            prect $r m1 [expr {$u - 0.115}] [expr {$y_turn - 0.115}] [expr {$u + 0.915}] [expr {$y_turn + 0.115}]
            prect $r m1 [expr {$u + 0.685}] $y [expr {$u + 0.915}] [expr {$y_turn + 0.115}]
            pvia1 $r [expr {$u + 0.8}] $y
            reach $drain_b G [expr {$r*($u + 0.8)}]
        }
    }

    # Gates. Each run of neighbouring fingers of one device shares a metal1
    # strap on its contacts. Runs of device A rise on metal1 to the far bus,
    # runs of device B on metal2 to the near bus.
    set y_head [expr {$y_row + $v_head}]
    set y_near [expr {$y_row + $v_near}]
    set y_far [expr {$y_row + $v_far}]
    set runs {}
    for {set j 0} {$j < $pair_fingers} {incr j} {
        set device [expr {(($j + ($j % 2))/2) % 2 ? "b" : "a"}]
        set u [expr {($j + 0.5 - $pair_fingers/2.0)*$finger_pitch}]
        if {[llength $runs] && [lindex $runs end 0] eq $device} {
            lset runs end 2 $u
        } else {
            lappend runs [list $device $u $u]
        }
    }
    set a_hi -1e9
    set b_lo 1e9
    foreach run $runs {
        lassign $run device u1 u2
        set u [expr {($u1 + $u2)/2}]
        prect $r m1 [expr {$u1 - $pair_l/2 + 0.02}] [expr {$y_head - 0.115}] [expr {$u2 + $pair_l/2 - 0.02}] [expr {$y_head + 0.115}]
        if {$device eq "a"} {
            prect $r m1 [expr {$u - 0.115}] $y_head [expr {$u + 0.115}] $y_far
            pvia1 $r $u $y_far
            set a_hi [expr {max($a_hi, $u)}]
        } else {
            # The via sits above the head so that its pad clears the strip below
            pvia1 $r $u [expr {$y_head + 0.1}]
            prect $r m2 [expr {$u - 0.15}] $y_head [expr {$u + 0.15}] $y_near
            set b_lo [expr {min($b_lo, $u)}]
        }
    }
    prect $r m2 [expr {-$x_gate - 0.15}] [expr {$y_far - 0.15}] [expr {$a_hi + 0.15}] [expr {$y_far + 0.15}]
    prect $r m2 [expr {$b_lo - 0.15}] [expr {$y_near - 0.15}] [expr {$x_gate + 0.15}] [expr {$y_near + 0.15}]
    pvia2 $r -$x_gate $y_far
    pvia2 $r $x_gate $y_near

    # Dummies: gate and both strips on the ring
    foreach side {-1 1} {
        set inner [expr {$side*($x_dummy - $sx_dummy)}]
        set outer [expr {$side*($x_dummy + $sx_dummy)}]
        prect $r m1 [expr {$inner - $side*0.115}] [expr {$y_row + $v_lo - 0.4}] [expr {$outer + $side*0.115}] [expr {$y_row + $v_lo + 0.2}]
        prect $r m1 [expr {$outer - $side*0.115}] [expr {$y_row + $v_lo}] [expr {$side*($x_ring + 0.115)}] [expr {$y_row + $v_hi}]
        prect $r m1 [expr {$side*$x_dummy}] [expr {$y_head - 0.115}] [expr {$side*($x_ring + 0.115)}] [expr {$y_head + 0.115}]
    }
}
pair_row 1
pair_row -1

# Ring and well. The ring comes from the kit's guard-ring routine, with
# contacts and metal1 on all four sides, and its lower side carries vddc to
# the PMOS rings. The side contacts stop short of the corners, because at
# full length they come too close to those of the upper and lower sides.
box values 0 0 0 0
sky130::guard_ring [expr {2*$x_ring}] [expr {2*$y_ring}] [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagb 100 viagt 100 viagl 95 viagr 95}]
hwire m1 -$x_end $x_end -$y_ring 0.145
set x_well [expr {max($x_ring, $x_end) + 0.4}]
rect nwell -$x_well $edge_p $x_well [expr {$y_ring + 0.4}]

# RISERS
# Gates inside the pair. The drains rise over the tail strips of the lower
# row, each from the upper drain track so that both cross the other's track,
# and the tail over the dummies.
vwire m3 -$x_gate [expr {$y_row + $v_far}] [expr {-$y_row - $v_near}]
vwire m3 $x_gate [expr {$y_row + $v_near}] [expr {-$y_row - $v_far}]
foreach net {x1 x2} {
    set x $x_riser($net)
    reach $net G $x
    via2 $x [dict get $y_gap $net]
    vwire m3 $x [dict get $y_gap x1] [track $net T]
    via2 $x [track $net T]
    reach $net T $x
}
foreach side {-1 1} {
    set x [expr {$side*$x_dummy}]
    reach tail G $x
    via2 $x 0
    vwire m3 $x 0 [track tail T]
    via2 $x [track tail T]
    reach tail T $x
}
foreach net {x1 x2 tail} {
    lassign $span(G/$net) lo hi
    hwire m2 $lo $hi [dict get $y_gap $net] 0.1
}

# DEVICES
foreach row {P N} table [list $pmos_row $nmos_row] {
    foreach {left left_nets right right_nets} $table centre $centres {
        if {$left ni {- ""}} {mos $left -$centre 1 {*}$left_nets $row}
        if {$right ni {- ""}} {mos $right $centre -1 {*}$right_nets $row}
    }
}

# The strobe tracks span the channel evenly, so that both halves of the
# latch cross them alike.
foreach net {strobe strobeb resetb} {
    set half [expr {max(-[lindex $span(C/$net) 0], [lindex $span(C/$net) 1])}]
    set span(C/$net) [list -$half $half]
}

# A PMOS stub and an NMOS stub at one place must be one net, or the NMOS one
# must stop below the PMOS one.
foreach a $stubs {
    lassign $a row_a net_a x_a
    if {$row_a ne "P"} continue
    foreach b $stubs {
        lassign $b row_b net_b x_b
        if {$row_b eq "N" && $net_a ne $net_b && abs($x_a - $x_b) < 0.45 &&
                [track $net_b C] > [track $net_a C] - 0.6} {
            error "stubs of $net_a and $net_b meet at x = $x_a"
        }
    }
}

# TAIL RESERVOIR
# Below the NMOS row, its bottom plate on the vss rail and its top plate
# rising on metal4 along the axis to the charge track
hwire m1 [expr {-$x_end}] $x_end $y_rail 0.2
set y_mim [expr {$y_rail - 1.2 - $mim_side/2.0 - 0.2}]
place mim cap_mim_m3_1 [list w $mim_side l $mim_side] 0 $y_mim
rect m3 -4.0 [expr {$y_mim + $mim_side/2.0}] 4.0 [expr {$y_rail + 0.2}]
foreach x {-3.5 3.5} {stack $x $y_rail}
set t [track charge T]
vwire m4 0 $y_mim $t 0.3
via3 0 $t
via2 0 $t
reach charge T 0

# TRACKS AND LABELS
# Tracks are as wide as the via pads, so pads close together on one track
# leave no notch.
foreach key [array names span] {
    lassign [split $key /] group net
    if {$group eq "G"} continue
    lassign $span($key) lo hi
    set layer [expr {$group eq "T" ? "m2" : "m3"}]
    set y [track $net $group]
    hwire $layer $lo $hi $y 0.2
    pad $layer $lo $y 0.2
    set index [lsearch $ports $net]
    if {$index >= 0} {
        label $net c $layer
        port make [expr {$index + 1}]
    } elseif {$net in $labels} {
        label $net c $layer
    }
}
foreach {net layer x y half} [list \
        inp m2 -$x_gate [expr {$y_row + $v_far}] 0.15 \
        inm m2 $x_gate [expr {$y_row + $v_near}] 0.15 \
        vddc m1 0 -$y_ring 0.1 \
        vss m1 0 $y_rail 0.2] {
    pad $layer $x $y $half
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

# OUTPUT
writeall force comparator {*}[dict values [array get cells]]
gds write comparator
quit -noprompt
