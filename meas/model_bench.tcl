package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require harvest_meas
package provide harvest_model_bench 1.0

namespace eval harvest_model_bench {
    namespace export *
    namespace import ::harvest_meas::*

    variable codes 8

    # Gate-source voltage at which the on-resistance is quoted, and the
    # two points of the straight-line threshold fit.
    variable ron_vgs 1.2
    variable fit_low 0.8
    variable fit_high 1.2

    # The model's SLOPE_FACTOR, which the threshold shift is read through,
    # and the largest shift that a fit may give. The shift comes out
    # negative where the straight-line threshold lies below the switch's
    # own, as for the PMOS at slow_cold.
    variable slope_factor 1.5
    variable shift_limit 0.3
}

# SPICE NUMBERS

# A SPICE value with an optional scale suffix (f p n u m k meg g t) and
# trailing unit letters.
proc harvest_model_bench::spice_number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set factor 1.0
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            set factor $scale
            break
        }
    }
    return [expr {$mantissa * $factor}]
}

# FRONT END

# Element values of the bench front end, read from its subcircuit. Every
# arm of the balun and both halves of the coupled pair must agree, because
# the model takes them as one value each.
proc harvest_model_bench::frontend_params {path} {
    set elements {}
    foreach line [split [harvest_meas::read_file $path "front end netlist"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "front end netlist $path has a short element line: $line"
        }
        dict set elements [string toupper [lindex $fields 0]] [spice_number [lindex $fields 3]]
    }

    set groups {
        balun_l_h {LB1 LB4}
        balun_c_f {CB2 CB3}
        balun_r_ohm {RB1 RB2 RB3 RB4}
        shunt_l_h {LSH}
        shunt_r_ohm {RSH}
        coupled_l_h {LR1 LR2}
        coupled_r_ohm {RR1 RR2}
        coupled_k {KR}
    }
    set result {}
    foreach {parameter names} $groups {
        set values {}
        foreach name $names {
            if {![dict exists $elements $name]} {
                error "front end netlist $path has no element $name"
            }
            lappend values [dict get $elements $name]
        }
        set first [lindex $values 0]
        foreach value $values {
            if {abs($value - $first) > 1e-6 * abs($first)} {
                error "front end elements $names differ ($values)"
            }
        }
        dict set result $parameter $first
    }
    return $result
}

# SWITCHES

# Threshold and on-resistance of one switch from its table of conductance g
# against gate-source voltage gs, taken with drain_v across the channel: a
# straight line through the two fit points, and 1/g at ron_vgs. The measured
# conductance is the channel's at its midpoint, where the overdrive is
# drain_v/2 lower than at the source, so the threshold is the line's
# intercept less drain_v/2 and the on-resistance is scaled to a vanishing
# drain voltage, as the model pins it.
proc harvest_model_bench::switch_fit {table drain_v} {
    variable ron_vgs
    variable fit_low
    variable fit_high

    set gs [column $table gs]
    set g [column $table g]
    set order [lsort -real -indices $gs]
    set gs [lmap i $order {lindex $gs $i}]
    set g [lmap i $order {lindex $g $i}]

    set low [interpolate $gs $g $fit_low]
    set high [interpolate $gs $g $fit_high]
    set slope [expr {($high - $low) / ($fit_high - $fit_low)}]
    if {$slope <= 0} {
        error "switch conductance does not rise with gate voltage ($low S at $fit_low V, $high S at $fit_high V)"
    }
    if {!($drain_v > 0) || $drain_v >= $fit_low} {
        error "switch drain voltage $drain_v V is not a small positive voltage"
    }
    set threshold [expr {$fit_low - $low / $slope - 0.5 * $drain_v}]
    set on [interpolate $gs $g $ron_vgs]
    if {$on <= 0} {
        error "switch conductance at $ron_vgs V is not positive: $on"
    }
    set knee [expr {$ron_vgs - $threshold}]
    set on [expr {$on * $knee / ($knee - 0.5 * $drain_v)}]
    return [dict create vth_v $threshold ron_ohm [expr {1.0 / $on}]]
}

# Drain-induced threshold shift of one switch, in volts of threshold a volt
# across the channel, from its table of current id against gate-source
# voltage gs with drain_v across it. The current at a gate-source voltage
# equal to the threshold is read back through the model's channel in
# saturation, K softplus(u)^2 / 2, to the overdrive u that it needs, and the
# shift is u / drain_v.
proc harvest_model_bench::switch_dibl {table vth ron drain_v temp_c} {
    variable ron_vgs
    variable slope_factor
    variable shift_limit

    if {!($drain_v > 0)} {
        error "switch drain voltage $drain_v V is not positive"
    }
    set gs [column $table gs]
    set current [column $table id]
    set order [lsort -real -indices $gs]
    set gs [lmap i $order {lindex $gs $i}]
    set current [lmap i $order {lindex $current $i}]
    if {$vth < [lindex $gs 0] || $vth > [lindex $gs end]} {
        error "switch current table covers [lindex $gs 0] to [lindex $gs end] V, not the threshold $vth V"
    }
    set at [interpolate $gs $current $vth]
    if {!($at > 0)} {
        error "switch current at the threshold $vth V is not positive: $at"
    }

    set width [expr {2.0 * $slope_factor * 8.617333e-5 * ($temp_c + 273.15)}]
    set knee [expr {$ron_vgs - $vth}]
    set gain [expr {1.0 / ($ron * [softplus $knee $width] / (1.0 + exp(-$knee / $width)))}]
    set smooth [expr {sqrt(2.0 * $at / $gain)}]
    set overdrive [expr {$smooth > 30.0 * $width ? $smooth : $width * log(exp($smooth / $width) - 1.0)}]
    set shift [expr {$overdrive / $drain_v}]
    if {abs($shift) > $shift_limit} {
        error "switch threshold shift [format %.3f $shift] V/V at $drain_v V is beyond $shift_limit V/V"
    }
    return $shift
}

proc harvest_model_bench::softplus {x width} {
    if {$x > 30.0 * $width} {
        return $x
    }
    return [expr {$width * log(1.0 + exp($x / $width))}]
}

# DRAIN NODE

# Charge-average capacitance and conductance of the drain node over its
# swing, from lines "bias capacitance conductance" at the bottom, middle and
# top (Simpson's rule). The conductance is the loss of the junctions and
# their body networks, which the extracted bridge carries.
proc harvest_model_bench::drain_node {path} {
    set points {}
    foreach line [split [harvest_meas::read_file $path "drain node file"] \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 3
                || ![is_number [lindex $line 0]] || ![is_number [lindex $line 1]] || ![is_number [lindex $line 2]]} {
            error "drain node file $path has a line that is not a bias, a capacitance and a conductance: $line"
        }
        lappend points $line
    }
    if {[llength $points] != 3} {
        error "drain node file $path holds [llength $points] points, not 3"
    }
    set points [lsort -real -index 0 $points]
    set result {}
    foreach {name index} {c_f 1 g_s 2} {
        lassign [lmap point $points {lindex $point $index}] bottom middle top
        foreach value [list $bottom $middle $top] {
            if {$value < 0 || ($name eq "c_f" && $value == 0)} {
                error "drain node $name $value is out of range"
            }
        }
        dict set result $name [expr {($bottom + 4.0 * $middle + $top) / 6.0}]
    }
    return $result
}

# BIAS GENERATOR

# vbn from the parameter table vbn_I_J (vdn = I * vbn_vdn_step_v, vout =
# J * vbn_vout_step_v), bilinear as in the model, held at the grid's edges.
proc harvest_model_bench::vbn_at {params vdn vout} {
    set x [expr {$vdn / [dict get $params vbn_vdn_step_v]}]
    set y [expr {$vout / [dict get $params vbn_vout_step_v]}]
    set last_i 0
    while {[dict exists $params vbn_[expr {$last_i + 1}]_0]} {
        incr last_i
    }
    set last_j 0
    while {[dict exists $params vbn_0_[expr {$last_j + 1}]]} {
        incr last_j
    }
    if {$last_i < 1 || $last_j < 1} {
        error "the parameters hold no vbn table of at least 2 x 2 points"
    }
    set x [expr {min(max($x, 0.0), $last_i - 1.000001)}]
    set y [expr {min(max($y, 0.0), $last_j - 1.000001)}]
    set i [expr {int(floor($x))}]
    set j [expr {int(floor($y))}]
    set fx [expr {$x - $i}]
    set fy [expr {$y - $j}]
    set corner {}
    foreach di {0 1} {
        foreach dj {0 1} {
            set name vbn_[expr {$i + $di}]_[expr {$j + $dj}]
            if {![dict exists $params $name]} {
                error "the parameters have no $name"
            }
            lappend corner [dict get $params $name]
        }
    }
    lassign $corner v00 v01 v10 v11
    return [expr {(1 - $fx) * (1 - $fy) * $v00 + (1 - $fx) * $fy * $v01 + $fx * (1 - $fy) * $v10 + $fx * $fy * $v11}]
}

# The smallest change of vbn between adjacent codes at the given vout, each
# code at its DAC tap dac_tap_CODE_v.
proc harvest_model_bench::step_min {params vout} {
    variable codes
    set previous {}
    set steps {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $params dac_tap_${code}_v]} {
            error "the parameters have no dac_tap_${code}_v"
        }
        set bias [vbn_at $params [dict get $params dac_tap_${code}_v] $vout]
        if {$previous ne {}} {
            lappend steps [expr {abs($bias - $previous)}]
        }
        set previous $bias
    }
    return [tcl::mathfunc::min {*}$steps]
}

# PMOS bias and detector power on the grid of bias_rf.sp, checked against
# the grid that was asked for, as a dict {amplitude vout} -> {vbp power
# input_capacitance}.
proc harvest_model_bench::bias_rf {path amplitudes vouts} {
    set table [read_table $path]
    set result {}
    foreach amplitude [column $table amplitude_v] vout [column $table vout_v] \
            vbp [column $table vbp_v] power [column $table power_w] input [column $table input_c_f] {
        dict set result [list [format %g $amplitude] [format %g $vout]] [list $vbp $power $input]
    }
    foreach amplitude $amplitudes {
        foreach vout $vouts {
            if {![dict exists $result [list [format %g $amplitude] [format %g $vout]]]} {
                error "bias table $path has no point at $amplitude V amplitude and $vout V vout"
            }
        }
    }
    if {[dict size $result] != [llength $amplitudes] * [llength $vouts]} {
        error "bias table $path holds [dict size $result] points, not [expr {[llength $amplitudes] * [llength $vouts]}]"
    }
    return $result
}

# Piecewise-linear staircase for a pwl source: each value holds until its
# end time, and the next follows over 1 ns.
proc harvest_model_bench::staircase_pwl {values ends} {
    if {[llength $ends] != [llength $values]} {
        error "staircase of [llength $values] values has [llength $ends] end times"
    }
    set points [list 0 [lindex $values 0]]
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] end [lrange $ends 0 end-1] {
        lappend points [format %.9g $end] $previous [format %.9g [expr {$end + 1e-9}]] $value
        set previous $value
    }
    return [join $points " "]
}

# TRANSISTORS

# PCE of the held-code point from its scalars (vout_v over the last 100 ns,
# vout_early_v over the 100 ns before), and the drift between the two spans
# in points, which tells a settled point from one still rising.
proc harvest_model_bench::point_figures {scalars pin_dbm rload} {
    set watts [dbm_to_watts $pin_dbm]
    set last [pce_pct [scalar $scalars vout_v] $rload $watts]
    set early [pce_pct [scalar $scalars vout_early_v] $rload $watts]
    return [dict create pce_pct $last drift_pts [expr {$last - $early}] vbn_v [scalar $scalars vbn_v]]
}

# The row's figures: the model's PCE at the compared code against the
# transistors' PCE there.
proc harvest_model_bench::agreement {model_pce code transistor_pce} {
    if {![dict exists $model_pce $code]} {
        error "the model gave no PCE at code $code"
    }
    set model [dict get $model_pce $code]
    return [dict create pce_error_pts [expr {abs($model - $transistor_pce)}] pce_pct $model \
        transistor_pce_pct $transistor_pce code $code]
}

proc harvest_model_bench::best_code {values} {
    set best {}
    dict for {code value} $values {
        if {$best eq {} || $value > [dict get $values $best] || ($value == [dict get $values $best] && $code < $best)} {
            set best $code
        }
    }
    return $best
}

# MODEL RUNS

# Rows "pin_dbm rload code vout pce" printed by the model driver, after its
# header line, as a list of dicts. Every row must be whole and numeric.
proc harvest_model_bench::model_rows {path} {
    set table [read_table $path]
    set rows {}
    foreach pin [column $table pin_dbm] rload [column $table rload] code [column $table code] \
            vout [column $table vout_v] pce [column $table pce] {
        lappend rows [dict create pin_dbm $pin rload $rload code $code vout $vout pce $pce]
    }
    return $rows
}

# PARAMETER FILES

proc harvest_model_bench::write_params {path params header} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    dict for {name value} $params {
        if {![is_number $value]} {
            close $channel
            error "parameter $name is not a number: $value"
        }
        puts $channel [format "%s = %.9g" $name $value]
    }
    close $channel
}

# Runs ngspice in batch mode on one thread. A non-zero exit, an error line
# in the log or a missing output fails the run.
proc harvest_model_bench::run_ngspice {directory deck outputs} {
    set log [file join $directory [file rootname $deck].log]
    foreach output $outputs {
        file delete -force [file join $directory $output]
    }
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck (log $log): $message"
    }
    log_errors $log
    foreach output $outputs {
        if {![file exists [file join $directory $output]]} {
            error "ngspice left no $output after $deck (log $log)"
        }
    }
}

# An error line in an ngspice log, which batch mode does not always turn into
# an exit status.
proc harvest_model_bench::log_errors {log} {
    foreach line [split [harvest_meas::read_file $log "ngspice log"] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [regexp {measure .* failed|no such vector} $line]} {
            error "ngspice log $log: [string trim $line]"
        }
    }
}

# SWEEPS

# One row a sweep point from the calibration rows (pin_dbm rload code
# cycles vout_v pce) and the model rows at every code: the locked code and
# its PCE, the PCE of the code held from the lock at the reference point,
# and the best of the eight codes. PCE in percent.
proc harvest_model_bench::sweep_rows {locked model reference} {
    variable codes
    set grid {}
    foreach row $model {
        set key [list [format %g [dict get $row pin_dbm]] [format %g [dict get $row rload]]]
        dict set grid $key [expr {round([dict get $row code])}] [expr {100.0 * [dict get $row pce]}]
    }
    set held {}
    foreach row $locked {
        if {[format %g [dict get $row pin_dbm]] eq [format %g [lindex $reference 0]]
                && [format %g [dict get $row rload]] eq [format %g [lindex $reference 1]]} {
            set held [expr {round([dict get $row code])}]
        }
    }
    if {$held eq {}} {
        error "no lock at the reference point [lindex $reference 0] dBm, [lindex $reference 1] ohm"
    }
    set rows {}
    foreach row $locked {
        set key [list [format %g [dict get $row pin_dbm]] [format %g [dict get $row rload]]]
        if {![dict exists $grid $key]} {
            error "the model has no row at [lindex $key 0] dBm, [lindex $key 1] ohm"
        }
        set values [dict get $grid $key]
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $values $code]} {
                error "the model has no code $code at [lindex $key 0] dBm, [lindex $key 1] ohm"
            }
        }
        set best [best_code $values]
        lappend rows [dict create pin_dbm [dict get $row pin_dbm] rload [dict get $row rload] \
            locked_code [expr {round([dict get $row code])}] lock_cycles [expr {round([dict get $row cycles])}] \
            locked_pce_pct [expr {100.0 * [dict get $row pce]}] \
            held_code $held held_pce_pct [dict get $values $held] \
            best_code $best best_pce_pct [dict get $values $best]]
    }
    return $rows
}

# Rows of the calibration driver (pin_dbm rload code cycles vout_v pce).
proc harvest_model_bench::lock_rows {path} {
    set table [read_table $path]
    set rows {}
    foreach pin [column $table pin_dbm] rload [column $table rload] code [column $table code] \
            cycles [column $table cycles] vout [column $table vout_v] pce [column $table pce] {
        lappend rows [dict create pin_dbm $pin rload $rload code $code cycles $cycles vout $vout pce $pce]
    }
    return $rows
}
