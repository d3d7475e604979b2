drc off
snap internal
file delete -force biasgen.mag
load biasgen -force

# SIZES
# Transistor width and length, MIM side, resistor length and its series segments (um)
set clamp_w 8;    set clamp_l 0.35    ;# XMA1 XMA2
set rectify_w 2;  set rectify_l 0.35  ;# XMB1 XMB2
set gate_w 3;     set gate_l 0.35     ;# XMG1 XMG2
set limit_w 4;    set limit_l 1       ;# XMN
set rep_n_w 24;   set rep_n_l 0.15    ;# XMRN
set steal_w 1;    set steal_l 0.5     ;# XMST
set follow_w 16;  set follow_l 0.15   ;# XMFL
set rep_p_w 16;   set rep_p_l 0.15    ;# XMRP
set tap_c 11                          ;# XCT3 XCT4
set boost_c 8                         ;# XCG3 XCG4
set hold_c 10                         ;# XCNG
set speed_c 22                        ;# XCB
set floor_c 8                         ;# XCD
set carry_c 30                        ;# XCVO
set rfv_l 199.5;  set rfv_n 4         ;# XRFV
set ra_l 49.5;    set ra_n 1          ;# XRA
set rb_l 199.5;   set rb_n 4          ;# XRB
set rst_l 249.5;  set rst_n 6         ;# XRST
set rd1_l 19.5;   set rd1_n 1         ;# XRD1
set rd2_l 229.5;  set rd2_n 6         ;# XRD2
set rh_l 59.5;    set rh_n 4          ;# XRH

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
proc stack {x y} {via1 $x $y; via2 $x $y}

# CHANNEL
# Every net has a metal2 track under the device row. Terminals drop to it on
# metal1 (diffusion, resistor heads, rings), metal3 (gates) or metal4 (MIM top
# plates), and each track spans only its own drops. rfp and rfn share a track.
set y_row 0.0
set y_jog -0.5
set tracks {vout vss negative tap3 tap4 boost3 boost4 vbp vbn vrn floor steal vddc vdn rfp}
proc track {net} {
    global tracks
    if {$net eq "rfn"} {set net rfp}
    expr {-1.5 - 0.9*[lsearch $tracks $net]}
}
set y_cap [expr {[track rfp] - 1.5}]

proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        set span($net) [list $x $x]
    }
}
proc drop1 {net x y} {vwire m1 $x $y [track $net] 0.115; via1 $x [track $net]; reach $net $x}
proc drop3 {net x y} {vwire m3 $x $y [track $net]; via2 $x [track $net]; reach $net $x}
proc drop4 {net x y} {vwire m4 $x $y [track $net] 0.3; via3 $x [track $net]; via2 $x [track $net]; reach $net $x}

# One generated cell for each device size. The lower edge of its bounding box
# goes on y, and its left edge (or its origin, with centre 1) on x.
proc place {key generator params x y {centre 0} {orient 0}} {
    global cells
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$params]
    }
    box values 0 0 0 0
    if {$orient} {
        getcell $cells($key) h child 0 0 parent 0 0
    } else {
        getcell $cells($key) child 0 0 parent 0 0
    }
    lassign [lmap v [box values] {expr {$v/200.0}}] x1 y1 x2 y2
    set dx [expr {$centre ? $x : $x - $x1}]
    move right ${dx}um
    move up [expr {$y - $y1}]um
    list $dx [expr {$y - $y1}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# A single-finger MOSFET. Strip a lies on the left for side 1 and on the
# right for side -1. Strip b turns away from a by 0.6 um under the device, because
# two drops at the 0.44 um strip pitch of a short gate break metal1 spacing.
# The guard ring on the side of a goes to the body net.
proc mos {type w l x side a b gate} {
    global y_row y_jog
    set pmos [string match p* $type]
    lassign [place $type/$w/$l $type [list w $w l $l nf 1 topc 1 botc 0 viagl 100 viagr 100] $x $y_row 1] x0 y0 width height
    set sx [expr {$l/2.0 + 0.145}]
    set y_lo [expr {$y0 - $w/2.0 - ($pmos ? 0.18 : 0.155)}]
    set y_gate [expr {$y_lo + $w + ($pmos ? 0.32 : 0.275)}]
    set y_ring [expr {$y0 - $w/2.0 - ($pmos ? 0.63 : 0.605)}]
    set y_via [expr {$y_row + $height + 0.5}]

    drop1 $a [expr {$x - $side*$sx}] $y_lo
    set xb [expr {$x + $side*$sx}]
    vwire m1 $xb $y_lo $y_jog 0.115
    hwire m1 $xb [expr {$xb + $side*0.6}] $y_jog 0.115
    drop1 $b [expr {$xb + $side*0.6}] $y_jog
    drop1 [expr {$pmos ? "vout" : "vss"}] [expr {$x - $side*($sx + 0.57)}] $y_ring
    vwire m1 $x $y_gate $y_via 0.115
    stack $x $y_via
    drop3 $gate $x $y_via
}

# A res_high_po_0p35 of n equal segments in series, joined by metal1 at
# alternate ends. The generator takes lengths on a 10 nm grid. End a is the lower head of the first segment, end b the last
# head. Returns the right edge.
proc res {length n left a b} {
    global y_row
    set l [expr {round($length/$n*100)/100.0}]
    lassign [place res/$l/$n res_high_po_0p35 [list l $l nx $n viagl 100] $left $y_row] x0 y0 width height
    set top [expr {$y0 + $l/2.0 + 1.0}]
    set bottom [expr {$y0 - $l/2.0 - 1.0}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set x [expr {$x0 + ($i - ($n-1)/2.0)*0.83}]
        set y [expr {$i % 2 ? $bottom : $top}]
        rect m1 [expr {$x - 0.295}] [expr {$y - 0.3}] [expr {$x + 0.83 + 0.295}] [expr {$y + 0.3}]
    }
    set first [expr {$x0 - ($n-1)/2.0*0.83}]
    set last [expr {$x0 + ($n-1)/2.0*0.83}]
    drop1 $a $first $bottom
    if {$n % 2} {
        stack $last $top
        drop3 $b $last $top
    } else {
        drop1 $b $last $bottom
    }
    drop1 vss [expr {$first - 0.74}] [expr {$y0 - $l/2.0 - 2.62}]
    expr {$left + $width}
}

# A square MIM cap with the top edge of its metal3 on y_cap. The top plate
# leaves on metal4 at xt and the bottom plate on metal3 at xb, both given from
# the centre and mirrored with the cap. The generator draws metal3 0.93 um
# beyond half the side, so neighbouring caps keep about 1.6 um of metal3
# between them.
proc mim {c x side top bottom xt xb} {
    global y_cap
    place mim/$c cap_mim_m3_1 [list w $c l $c] $x [expr {$y_cap - $c - 0.4}] 1 [expr {$side < 0}]
    set y0 [expr {$y_cap - $c/2.0 - 0.2}]
    drop4 $top [expr {$x + $side*$xt}] $y0
    drop3 $bottom [expr {$x + $side*$xb}] [expr {$y_cap - 0.3}]
}

# PUMP
# The rfp half at negative x, the rfn half its mirror image, the limiter and
# the hold cap on the axis. Every PMOS ring ties its well to vout, since the
# pump nodes fall below vss.
foreach {side n this other} {1 3 tap3 tap4 -1 4 tap4 tap3} {
    set x [expr {-$side}]
    set boost boost$n
    set cross [expr {$n == 3 ? "boost4" : "boost3"}]
    set rf [expr {$n == 3 ? "rfp" : "rfn"}]
    mos pfet_01v8_lvt $clamp_w $clamp_l [expr {$x*12}] $side vss $this $other
    mos pfet_01v8_lvt $rectify_w $rectify_l [expr {$x*8}] $side $this negative $boost
    mos pfet_01v8_lvt $gate_w $gate_l [expr {$x*4}] $side negative $boost $cross
    mim $tap_c [expr {$x*25.5}] $side $rf $this -1.0 2.0
    mim $boost_c [expr {$x*12.5}] $side $rf $boost -1.0 0.0
}
mos nfet_01v8 $limit_w $limit_l 0 1 vss negative vout
mim $hold_c 0 1 negative vss -2.0 5.5

# BIAS
# Left to right along the row from x = 25 um
set left 25.0
set gap 2.5
set left [expr {[res $rh_l $rh_n $left vbp negative] + $gap}]
mos pfet_01v8 $rep_p_w $rep_p_l [expr {$left + 1.1}] 1 vbp vout vbp
set left [expr {$left + 2.2 + $gap}]
mos nfet_01v8 $follow_w $follow_l [expr {$left + 1.1}] 1 vbn vout floor
set left [expr {$left + 2.2 + $gap}]
set left [expr {[res $rd1_l $rd1_n $left floor vout] + $gap}]
set left [expr {[res $rd2_l $rd2_n $left floor vss] + $gap}]
mos nfet_01v8 $steal_w $steal_l [expr {$left + 1.3}] 1 vbn steal vout
set left [expr {$left + 2.6 + $gap}]
set left [expr {[res $rst_l $rst_n $left steal vss] + $gap}]
set left [expr {[res $ra_l $ra_n $left vrn vbn] + $gap}]
mos nfet_01v8 $rep_n_w $rep_n_l [expr {$left + 1.1}] 1 vss vrn vrn
set left [expr {$left + 2.2 + $gap}]
set left [expr {[res $rfv_l $rfv_n $left vrn vddc] + $gap}]
set left [expr {[res $rb_l $rb_n $left vdn vbn] + $gap}]

mim $carry_c 49.5 1 vout vbn -6.0 0.0
mim $speed_c 79 1 vdn vbn -6.0 0.0
mim $floor_c 97.5 1 vout floor -2.0 3.0

# TRACKS AND LABELS
set ports {rfp rfn vout vdn vbn vbp vddc vss}
foreach net [array names span] {
    lassign $span($net) lo hi
    hwire m2 $lo $hi [track $net]
    pad m2 $lo [track $net] 0.15
    label $net c m2
    set index [lsearch $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# OUTPUT
writeall force biasgen {*}[dict values [array get cells]]
gds write biasgen
quit -noprompt
