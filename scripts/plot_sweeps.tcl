package require Tcl 8.6

set results [expr {[llength $argv] > 0 ? [lindex $argv 0] : "doc/results"}]
set pictures [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc"}]
set corners {typical slow_cold fast_hot}
set colours {typical "#1f77b4" slow_cold "#2ca02c" fast_hot "#d62728"}

foreach file [concat {*}[lmap corner $corners {list sweep_pin_$corner.dat sweep_rload_$corner.dat}] sweep_transistors.dat] {
    if {![file readable [file join $results $file]]} {
        puts stderr "plot_sweeps: [file join $results $file] is missing; run make sweeps"
        exit 1
    }
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        puts stderr "plot_sweeps: gnuplot failed: $message"
        exit 1
    }
}

proc corner_lines {results sweep column corners colours {dash 1} {suffix ""}} {
    set axis [expr {$sweep eq "pin" ? 1 : 2}]
    lmap corner $corners {
        format {"%s" using %d:%d with linespoints lw 2 pt 7 ps 0.6 dt %d lc rgb "%s" title "%s%s"} \
            [file join $results sweep_${sweep}_$corner.dat] $axis $column $dash [dict get $colours $corner] $corner $suffix
    }
}

set header {
    set terminal pngcairo size 640,420 font "sans,10" noenhanced
    set grid
    set ylabel "PCE (%)"
    set key bottom right
}
set transistors [file join $results sweep_transistors.dat]

# PCE AGAINST POWER, LOCKED CODE
gnuplot [join [list $header \
    "set output \"[file join $pictures pce_pin.png]\"" \
    {set xlabel "Pin (dBm), 250 ohm"} \
    {set xrange [-0.5:10.5]} \
    "plot [join [corner_lines $results pin 5 $corners $colours] {, }], \
        \"$transistors\" using (\$2 == 250 ? \$1 : 1/0):5 with points pt 5 ps 1.3 lc rgb \"black\" title \"typical, extracted\""] \n]

# PCE AGAINST LOAD, LOCKED CODE
gnuplot [join [list $header \
    "set output \"[file join $pictures pce_rload.png]\"" \
    {set xlabel "RL (ohm), 6 dBm"} \
    {set xrange [80:470]} \
    "plot [join [corner_lines $results rload 5 $corners $colours] {, }], \
        \"$transistors\" using (\$1 == 6 ? \$2 : 1/0):5 with points pt 5 ps 1.3 lc rgb \"black\" title \"typical, extracted\""] \n]

# PCE AGAINST POWER, CODE HELD FROM 6 DBM
gnuplot [join [list $header \
    "set output \"[file join $pictures pce_pin_held.png]\"" \
    {set xlabel "Pin (dBm), 250 ohm, code held from the lock at 6 dBm"} \
    {set xrange [-0.5:10.5]} \
    "plot [join [concat [corner_lines $results pin 7 $corners $colours] \
        [corner_lines $results pin 9 $corners $colours 2 ", best code"]] {, }]"] \n]

puts "plot_sweeps: [file join $pictures pce_pin.png] [file join $pictures pce_rload.png] [file join $pictures pce_pin_held.png]"
