package require Tcl 8.6

namespace eval harvest_plot {
    variable size "640,420"
}

proc harvest_plot::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

# One RF cycle of the NMOS and PMOS of one branch: drain and gate voltages
# above, switch currents below.
proc harvest_plot::rf_cycle {data png} {
    variable size
    gnuplot [subst {
        set terminal pngcairo size $size font "sans,10"
        set output "$png"
        set multiplot layout 2,1
        set grid
        set key outside right
        set xrange \[0:417\]
        set ylabel "V"
        set format x ""
        set lmargin 8
        plot "$data" using 1:2 with lines lw 2 title "drain dp", \
             "" using 1:3 with lines lw 2 title "gate gn1", \
             "" using 1:4 with lines lw 2 title "gate gp1"
        set format x "%g"
        set xlabel "time in the cycle (ps)"
        set ylabel "mA"
        plot "$data" using 1:5 with lines lw 2 title "MN1 id", \
             "" using 1:6 with lines lw 2 title "MP1 id"
        unset multiplot
    }]
}

# The code on the DAC and VOUT at each clock cycle of one calibration.
proc harvest_plot::search {data png} {
    variable size
    gnuplot [subst {
        set terminal pngcairo size $size font "sans,10"
        set output "$png"
        set grid
        set key bottom right
        set xlabel "clock cycle after start"
        set ylabel "code"
        set yrange \[-0.5:7.5\]
        set ytics 1
        set y2label "VOUT (V)"
        set y2tics
        plot "$data" using 1:2 with steps lw 2 title "code", \
             "" using 1:3 axes x1y2 with lines lw 2 title "VOUT"
    }]
}

# COMMAND LINE
# plot_records.tcl rf_cycle|search DATA PNG
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {rf_cycle search}} {
        puts stderr "usage: plot_records.tcl rf_cycle|search DATA PNG"
        exit 2
    }
    lassign $argv kind data png
    if {![file readable $data]} {
        puts stderr "plot_records: $data is missing"
        exit 1
    }
    if {[catch {harvest_plot::$kind $data $png} message]} {
        puts stderr "plot_records: $message"
        exit 1
    }
}
