drc off
units microns

# Start from an empty cell, even where an earlier bridge.mag is on disk.
cellname create bridge
load bridge

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Branch shapes are given in um as distances from the differential axis
# (x = 0). The p branch lies at negative x, the n branch is its mirror image.
proc side_rect {side layer a y1 b y2} {
    if {$side < 0} {
        rect $layer [expr {-$b}] $y1 [expr {-$a}] $y2
    } else {
        rect $layer $a $y1 $b $y2
    }
}

# Place a kit device with its centre at (x, y), mirrored on the n side.
proc device {side name x y generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$side > 0} {sideways}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$side * $x - ($x2 - $x1) / 2.0}]
    set dy [expr {$y - ($y2 - $y1) / 2.0}]
    move to ${dx}um ${dy}um
    select clear
}

# Label a port on metal, in the order of the schematic.
set ports {rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp vss}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

proc side_pin {side name layer a y1 b y2} {
    if {$side < 0} {
        pin $name $layer [expr {-$b}] $y1 [expr {-$a}] $y2
    } else {
        pin $name $layer $a $y1 $b $y2
    }
}

# BRANCH
proc branch {side} {
    set suffix [expr {$side < 0 ? 1 : 2}]
    set mos {l 0.15 w 10 guard 1 viagl 0 viagr 100}

    device $side mn$suffix 14 44 sky130_fd_pr__nfet_01v8 {*}$mos nf 16
    device $side mp$suffix 14 64 sky130_fd_pr__pfet_01v8 {*}$mos nf 40
    device $side rn$suffix 19.2 30.2 sky130_fd_pr__res_high_po_0p35 l 9.3
    device $side rp$suffix 24.8 78.4 sky130_fd_pr__res_high_po_0p35 l 9.3
    device $side cn$suffix 38.5 31.3 sky130_fd_pr__cap_mim_m3_1 w 19.85 l 19.85
    device $side cr$suffix 38.5 56 sky130_fd_pr__cap_mim_m3_1 w 22.7 l 22.7
    device $side cp$suffix 38.5 81.3 sky130_fd_pr__cap_mim_m3_1 w 21.07 l 21.07
    device $side co$suffix 81 56.3 sky130_fd_pr__cap_mim_m3_1 w 24.9 l 24.9 nx 2 ny 4

    # NMOS fingers: odd stripes drain (upper half), even stripes source (lower half)
    # Stripes sit at the generator's 0.48 um pitch. The guard ring's inner
    # side joins the source strap, so every switch is ringed by its own tap.
    for {set k 0} {$k <= 16} {incr k} {
        set d [expr {17.84 - 0.48 * $k}]
        if {$k % 2} {
            side_rect $side via1 [expr {$d - 0.13}] 44.6 [expr {$d + 0.13}] 48.8
        } else {
            side_rect $side via1 [expr {$d - 0.13}] 39.2 [expr {$d + 0.13}] 43.4
        }
    }
    side_rect $side m2 10.4 44.45 17.6 48.95
    side_rect $side via2 10.6 44.7 17.4 48.7
    side_rect $side m2 0 39.05 18 43.55
    side_rect $side via1 9.46 39.2 9.72 43.4 ;# substrate ring to VSS

    # PMOS fingers: odd stripes drain (lower half), even stripes source (upper half)
    for {set k 0} {$k <= 40} {incr k} {
        set d [expr {23.6 - 0.48 * $k}]
        if {$k % 2} {
            side_rect $side via1 [expr {$d - 0.13}] 59.2 [expr {$d + 0.13}] 63.4
        } else {
            side_rect $side via1 [expr {$d - 0.13}] 64.6 [expr {$d + 0.13}] 68.8
        }
    }
    side_rect $side m2 4.7 59.05 23.3 63.55
    side_rect $side via2 4.9 59.3 23.1 63.3
    side_rect $side m2 0 64.45 23.8 68.95
    side_rect $side via1 3.7 64.6 3.96 68.8 ;# well ring to VOUT

    # Drain node, joined to the tuning cap bottom plate
    side_rect $side m3 4.6 44.45 26.4 63.55

    # NMOS gate, its feed resistor and coupling cap
    side_rect $side m1 10.25 49.16 19.45 49.6
    side_rect $side m1 10.25 38.4 19.45 38.84
    side_rect $side m1 18.95 34.8 19.45 49.6
    side_rect $side via1 18.95 35.9 19.45 36.7
    side_rect $side m2 18.95 35.9 27.45 36.7
    side_rect $side via2 26.9 35.9 27.4 36.7
    side_rect $side m3 26.8 35.8 27.9 36.8

    # PMOS gate, its feed resistor and coupling cap
    side_rect $side m1 4.495 69.16 25.05 69.6
    side_rect $side m1 4.495 58.4 25.05 58.84
    side_rect $side m1 24.55 58.4 25.05 73.8
    side_rect $side via1 24.55 70.3 25.05 71.0
    side_rect $side m2 24.55 70.3 26.7 71.0
    side_rect $side via2 26.2 70.3 26.7 71.0
    side_rect $side m3 26.1 70.2 27.4 71.1

    # Bias feeds
    side_rect $side m1 18.95 21.5 19.45 25.6
    side_rect $side via1 18.95 21.6 19.45 22.4
    side_rect $side m2 0 21.6 19.45 22.4
    side_rect $side m1 24.55 83.0 25.05 86.9
    side_rect $side via1 24.55 86.1 25.05 86.9
    side_rect $side m2 0 86.1 25.05 86.9

    # Opposite input to both coupling caps, on metal5 beside the column
    side_rect $side m5 51.2 29.3 53.2 83.3
    side_rect $side m5 44 29.3 53.2 33.3
    side_rect $side via4 45 30 47.5 32.6
    side_rect $side m5 44 79.3 53.2 83.3
    side_rect $side via4 45 80 47.5 82.6

    # Output cap plates: top to VOUT at the upper edge, bottom to VSS at the lower edge
    foreach d {53.64 81.6} {
        side_rect $side m4 $d 2.4 [expr {$d + 0.52}] 3.4
    }
    foreach d {67.49 95.45} {
        side_rect $side m4 $d 109.2 [expr {$d + 0.52}] 110.2
    }

    # PORTS
    if {$side < 0} {
        lassign {rfn lxp dp gn1 gp1} rf lx d gn gp
    } else {
        lassign {rfp lxn dn gn2 gp2} rf lx d gn gp
    }
    side_rect $side m4 36 54 40 58
    side_pin $side $lx m4 36 54 40 58
    side_pin $side $rf m5 51.2 50 53.2 52
    side_pin $side $d m3 14 52 16 54
    side_pin $side $gn m1 18.95 42 19.45 43
    side_pin $side $gp m1 24.55 62 25.05 63
}

branch -1
branch 1

# SHARED RAILS
# VSS and VOUT run up the axis on metal3 to full-width metal4 rails.
rect m3 -1.5 0.3 1.5 43.55
rect via2 -1.4 39.2 1.4 43.4
rect via3 -1.4 0.4 1.4 2.4
rect m4 -82.12 0 82.12 2.5
rect m3 -1.5 64.45 1.5 112.4
rect via2 -1.4 64.6 1.4 68.8
rect via3 -1.4 110.3 1.4 112.4
rect m4 -95.97 110.1 95.97 112.6

pin vout m4 -4 110.5 4 112.2
pin vbn m2 -4 21.6 4 22.4
pin vbp m2 -4 86.1 4 86.9
pin vss m4 -4 0.2 4 2.2

# OUTPUT
select top cell
writeall force
gds write bridge
quit -noprompt
