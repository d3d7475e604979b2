package require Tcl 8.6
package provide harvest_meas 1.0

namespace eval harvest_meas {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# TABLES

# The whole text of a file that a measurement reads, where WHAT names the
# file in the error.
proc harvest_meas::read_file {path what} {
    if {![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A finite number: Tcl also takes nan and inf as doubles.
proc harvest_meas::is_number {value} {
    return [expr {[string is double -strict $value]
        && ![regexp -nocase {nan|inf} $value]}]
}

# Reads a whitespace table as written by ngspice wrdata with wr_vecnames and
# wr_singlescale: one header line of names, then rows of numbers.
proc harvest_meas::read_table {path} {
    set lines [lmap line [split [read_file $path "waveform file"] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines, fewer than a header and two rows"
    }

    set names [lindex $lines 0]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "waveform file $path has no header line (first field $name is a number)"
        }
        dict set table $name {}
    }
    set width [llength $names]

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "waveform file $path line $number has a wrong field count (expected $width)"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                error "waveform file $path line $number has a field that is not a number: $value"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc harvest_meas::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name (has: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Reads lines of the form "name = number" into a dict; other lines are skipped.
proc harvest_meas::read_scalars {path} {
    set values {}
    foreach line [split [read_file $path "scalar file"] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "scalar $name in $path is not a number: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc harvest_meas::scalar {values name} {
    if {![dict exists $values $name]} {
        error "no scalar $name was written"
    }
    return [dict get $values $name]
}

# POWER

proc harvest_meas::dbm_to_watts {dbm} {
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# Peak EMF of a source of impedance r0 whose available power is given in dBm.
proc harvest_meas::emf_peak {dbm r0} {
    return [expr {sqrt(8.0 * $r0 * [dbm_to_watts $dbm])}]
}

proc harvest_meas::pce_pct {vout rload pin_watts} {
    if {$rload <= 0 || $pin_watts <= 0} {
        error "PCE needs a positive load and input power (got $rload ohm, $pin_watts W)"
    }
    return [expr {100.0 * $vout * $vout / ($rload * $pin_watts)}]
}

# WINDOWS

proc harvest_meas::interpolate {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Trapezoid integral of values * weight(time) from start to stop, with the
# end points interpolated. weight is a command prefix taking a time.
proc harvest_meas::integrate {times values start stop {weight {}}} {
    if {$stop <= $start} {
        error "empty integration window $start to $stop"
    }
    set points [list [list $start [interpolate $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [interpolate $times $values $stop]]

    set sum 0.0
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$weight ne {}} {
            set value [expr {$value * [{*}$weight $time]}]
        }
        if {$previous ne {}} {
            lassign $previous time0 value0
            set sum [expr {$sum + 0.5 * ($value + $value0) * ($time - $time0)}]
        }
        set previous [list $time $value]
    }
    return $sum
}

# The longest span of whole periods of frequency that starts at start and
# ends no later than stop.
proc harvest_meas::whole_cycles {frequency start stop} {
    set cycles [expr {int(floor(($stop - $start) * $frequency + 1e-9))}]
    if {$cycles < 1} {
        error "window $start to $stop holds no whole cycle at $frequency Hz"
    }
    return [list $start [expr {$start + $cycles / double($frequency)}]]
}

proc harvest_meas::mean {times values start stop} {
    return [expr {[integrate $times $values $start $stop] / ($stop - $start)}]
}

# FUNDAMENTAL

proc harvest_meas::cosine {omega time} {
    return [expr {cos($omega * $time)}]
}

proc harvest_meas::sine {omega time} {
    return [expr {sin($omega * $time)}]
}

# Phasor {re im} of the fundamental over whole cycles, such that
# x(t) = re*cos(wt) - im*sin(wt), that is |P| cos(wt + arg P).
proc harvest_meas::fundamental {times values frequency start stop} {
    variable pi
    lassign [whole_cycles $frequency $start $stop] start stop
    set omega [expr {2.0 * $pi * $frequency}]
    set span [expr {$stop - $start}]
    set real [integrate $times $values $start $stop [list [namespace current]::cosine $omega]]
    set imaginary [integrate $times $values $start $stop [list [namespace current]::sine $omega]]
    return [list [expr {2.0 * $real / $span}] [expr {-2.0 * $imaginary / $span}]]
}

proc harvest_meas::magnitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

proc harvest_meas::phase_deg {phasor} {
    variable pi
    lassign $phasor re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# How far signal lags reference, in degrees from 0 up to 360.
proc harvest_meas::lag_deg {signal reference} {
    set lag [expr {[phase_deg $reference] - [phase_deg $signal]}]
    while {$lag < 0} {
        set lag [expr {$lag + 360.0}]
    }
    while {$lag >= 360.0} {
        set lag [expr {$lag - 360.0}]
    }
    return $lag
}

# S11 in dB from the phasors of the voltage at a port and the current that
# flows into the port there.
proc harvest_meas::s11_db {voltage current z0} {
    lassign $voltage vr vi
    lassign $current ir ii
    set denominator [expr {$ir * $ir + $ii * $ii}]
    if {$denominator == 0} {
        error "S11 needs a current; the current phasor is zero"
    }
    set zr [expr {($vr * $ir + $vi * $ii) / $denominator}]
    set zi [expr {($vi * $ir - $vr * $ii) / $denominator}]
    set gamma [expr {hypot($zr - $z0, $zi) / hypot($zr + $z0, $zi)}]
    if {$gamma == 0} {
        return -300.0
    }
    return [expr {20.0 * log10($gamma)}]
}

# PEAKS

# From a dict of name -> list of values, the name and value of the largest
# magnitude.
proc harvest_meas::worst_abs {series} {
    if {[dict size $series] == 0} {
        error "no series to take a peak from"
    }
    set worst_name {}
    set worst -1.0
    dict for {name values} $series {
        if {[llength $values] == 0} {
            error "series $name is empty"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "series $name holds a value that is not a number: $value"
            }
            if {abs($value) > $worst} {
                set worst [expr {abs($value)}]
                set worst_name $name
            }
        }
    }
    return [list $worst_name $worst]
}

# Peak |VGS|, |VDS| and |VGD| over the stressed devices (scalars vgs_DEVICE
# and so on), each with the device that reached it, and the worst of the
# three. Every device must carry all three.
proc harvest_meas::stress_peaks {values} {
    set peaks {vgs {} vds {} vgd {}}
    dict for {name value} $values {
        if {[regexp {^(vgs|vds|vgd)_(\w+)$} $name -> kind device]} {
            dict set peaks $kind $device $value
        }
    }
    set devices [lsort -unique [concat {*}[lmap kind {vgs vds vgd} {dict keys [dict get $peaks $kind]}]]]
    if {[llength $devices] == 0} {
        error "no stress was written"
    }
    set result {}
    set worst {}
    foreach kind {vgs vds vgd} {
        foreach device $devices {
            if {![dict exists $peaks $kind $device]} {
                error "no scalar ${kind}_$device was written"
            }
        }
        lassign [worst_abs [dict get $peaks $kind]] device peak
        dict set result ${kind}_peak_v $peak
        dict set result ${kind}_peak_device $device
        dict set worst $kind $peak
    }
    lassign [worst_abs $worst] kind peak
    dict set result stress_peak_v $peak
    dict set result stress_peak_kind $kind
    return $result
}

# CROSSINGS

# Times at which values crosses level in the given direction (rise or fall).
proc harvest_meas::crossings {times values level direction} {
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set share [expr {double($level - $previous_value) / ($value - $previous_value)}]
                lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Spans {from to} in which values is above level, clipped to the
# waveform's ends.
proc harvest_meas::spans {times values level} {
    set result {}
    set from [expr {[lindex $values 0] > $level ? [lindex $times 0] : {}}]
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    set events [lsort -real -index 0 [concat [lmap time $rises {list $time rise}] [lmap time $falls {list $time fall}]]]
    foreach event $events {
        lassign $event time direction
        if {$direction eq "rise"} {
            set from $time
        } elseif {$from ne {}} {
            lappend result [list $from $time]
            set from {}
        }
    }
    if {$from ne {}} {
        lappend result [list $from [lindex $times end]]
    }
    return $result
}

# The spans that two lists of spans share.
proc harvest_meas::intersect {spans other} {
    set result {}
    foreach span $spans {
        lassign $span from to
        foreach second $other {
            lassign $second second_from second_to
            set shared_from [expr {max($from, $second_from)}]
            set shared_to [expr {min($to, $second_to)}]
            if {$shared_to > $shared_from} {
                lappend result [list $shared_from $shared_to]
            }
        }
    }
    return $result
}

proc harvest_meas::span_length {spans} {
    set total 0.0
    foreach span $spans {
        lassign $span from to
        set total [expr {$total + $to - $from}]
    }
    return $total
}

# Turn-on and turn-off of a switch, read where |current| crosses a share of
# its peak: the drain-source voltage at each turn-on, the branch current at
# each turn-off as a share of the peak (the current that the switch leaves to
# the drain capacitance), and the conducting spans. The kit's drain current
# probe reads a conducting switch positive whichever way the current flows,
# so only the magnitude is used.
proc harvest_meas::switch_edges {times current vds branch share} {
    set magnitude [lmap value $current {expr {abs($value)}}]
    set peak [tcl::mathfunc::max {*}$magnitude]
    if {$peak <= 0} {
        error "the switch carries no current"
    }
    set level [expr {$share * $peak}]
    set on [crossings $times $magnitude $level rise]
    set off [crossings $times $magnitude $level fall]
    if {[llength $on] == 0 || [llength $off] == 0} {
        error "the switch current never crosses [expr {100 * $share}]% of its peak both ways"
    }
    return [dict create \
        peak $peak \
        on_vds [lmap time $on {interpolate $times $vds $time}] \
        off_share [lmap time $off {expr {abs([interpolate $times $branch $time]) / $peak}}] \
        spans [spans $times $magnitude $level]]
}

proc harvest_meas::list_mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Time from step until values last leaves a band of tolerance (a share of
# the step) around the final value, the mean of the last tenth.
proc harvest_meas::settle_time {times values step tolerance} {
    set count [llength $times]
    set tail [expr {max(1, $count / 10)}]
    set final [list_mean [lrange $values end-[expr {$tail - 1}] end]]
    set initial [interpolate $times $values $step]
    set band [expr {abs($final - $initial) * $tolerance}]
    if {$band == 0} {
        return 0.0
    }
    set last $step
    foreach time $times value $values {
        if {$time >= $step && abs($value - $final) > $band} {
            set last $time
        }
    }
    return [expr {$last - $step}]
}

# REPORTS

# Every figure that is a number, as "name = value" for signoff to read.
proc harvest_meas::print_figures {figures} {
    dict for {name value} $figures {
        if {[string is double -strict $value]} {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# The device behind each stress peak, on lines that signoff does not judge.
proc harvest_meas::print_devices {figures} {
    foreach kind {vgs vds vgd} {
        puts "stress_${kind}_device: [dict get $figures ${kind}_peak_device]"
    }
}

# Command line of a report run after a bench. A missing variable exits 2 and
# a reading that fails exits 1, so signoff never takes a run without figures.
proc harvest_meas::report_main {label variables script printer} {
    foreach name $variables {
        if {![info exists ::env($name)]} {
            puts stderr "$label report: $name is not set"
            exit 2
        }
    }
    if {[catch {uplevel #0 $script} figures]} {
        puts stderr "$label report: $figures"
        exit 1
    }
    {*}$printer $figures
}

