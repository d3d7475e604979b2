package require Tcl 8.6
set root [pwd]
lappend auto_path [file join $root meas]
package require harvest_model_bench

namespace eval model {
    namespace import ::harvest_model_bench::*

    variable pin_dbm 6
    variable rload 250
    variable frequency 2.4e9

    # Largest PCE change, in points, between the last two 100 ns spans of the transistor point
    variable drift_limit 0.5

    # Detector grid: rfp amplitude and vout. The negative pump starts between
    # 0.2 and 0.3 V of amplitude, so the grid is dense there.
    variable amplitudes {0.15 0.2 0.25 0.3 0.35 0.45 0.55 0.65 0.8 1.0 1.2}
    variable vouts {0.1 0.2 0.35 0.5 0.8 1.1 1.4 1.8}
    variable t_first 400e-9
    variable t_point 100e-9

    # The pump settles in about 150 ns near its start, so those points hold longer
    variable t_slow 250e-9
    variable slow_below 0.4
    variable t_average 30e-9

    # Drain voltages of the switch sweeps: small for the threshold and
    # on-resistance, near VOUT at 6 dBm for the threshold shift
    variable vds_low 0.05
    variable vds_high 0.8
    variable pmos_source 1.8

    # vbn table grid, as in bias_dc.sp
    variable vdn_step 0.1
    variable vdn_points 19
    variable vout_step 0.1
    variable vout_points 21
}

# DECKS

proc model::write_deck {template name substitutions} {
    global root env
    set channel [open [file join $root benches model $template] r]
    set text [read $channel]
    close $channel
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root @VDD@ $env(SIGNOFF_VDD)]
    set text [string map [concat $map $substitutions] $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "deck $template keeps the placeholder $placeholder"
    }
    set channel [open [file join $env(SIGNOFF_DIR) $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc model::bias_rf_deck {} {
    variable amplitudes
    variable vouts
    variable t_first
    variable t_point
    variable t_slow
    variable slow_below
    variable t_average
    variable frequency

    # vout runs up and down in turn, so each step is small
    set amplitude_steps {}
    set vout_steps {}
    set ends {}
    set order $vouts
    set time $t_first
    foreach amplitude $amplitudes {
        foreach vout $order {
            lappend amplitude_steps $amplitude
            lappend vout_steps $vout
            lappend ends $time
            set time [expr {$time + ($amplitude < $slow_below ? $t_slow : $t_point)}]
        }
        set order [lreverse $order]
    }

    set measures {}
    set point 0
    foreach amplitude $amplitude_steps vout $vout_steps to $ends {
        set from [expr {$to - $t_average}]
        set span "from=[format %.9g $from] to=[format %.9g $to]"
        lappend measures "meas tran vbp_$point avg v(vbp) $span"
        lappend measures "meas tran power_$point avg power $span"
        lappend measures "meas tran quadrature_$point avg quadrature $span"
        lappend measures "let input_$point = 2 * quadrature_$point / (2 * pi * $frequency * $amplitude)"
        lappend measures "echo \"$amplitude $vout \$&vbp_$point \$&power_$point \$&input_$point\" >> bias_rf.dat"
        incr point
    }
    write_deck bias_rf.sp bias_rf.sp [list \
        @AMPLITUDE_PWL@ [staircase_pwl $amplitude_steps $ends] \
        @VOUT_PWL@ [staircase_pwl $vout_steps $ends] \
        @STOP@ [format %.9g [lindex $ends end]] \
        @MEASURES@ [join $measures \n]]
}

# PARAMETERS

proc model::parameters {} {
    global env root
    variable amplitudes
    variable vouts
    variable frequency
    variable vdn_step
    variable vdn_points
    variable vout_step
    variable vout_points
    variable vds_low
    variable vds_high
    variable pmos_source
    set directory $env(SIGNOFF_DIR)

    # BLOCK SIMULATIONS
    write_deck switches.sp switches.sp [list @VDS_LOW@ $vds_low @VDS_HIGH@ $vds_high \
        @PMOS_SOURCE@ $pmos_source @PMOS_DRAIN_LOW@ [expr {$pmos_source - $vds_low}] \
        @PMOS_DRAIN_HIGH@ [expr {$pmos_source - $vds_high}]]
    set tables {}
    foreach switch {mn1 mn2 mp1 mp2} {
        lappend tables switches_$switch.dat switches_${switch}_high.dat
    }
    run_ngspice $directory switches.sp $tables
    write_deck drain.sp drain.sp {}
    run_ngspice $directory drain.sp {drain_cp.dat drain_ctune.txt drain_gate.txt}
    write_deck bias_dc.sp bias_dc.sp {}
    run_ngspice $directory bias_dc.sp {bias_dc.dat}
    write_deck dac_taps.sp dac_taps.sp {}
    run_ngspice $directory dac_taps.sp {dac_taps.dat}
    bias_rf_deck
    run_ngspice $directory bias_rf.sp {bias_rf.dat}

    # CORNER AND FRONT END
    set params [dict create frequency_hz $frequency temp_c $env(SIGNOFF_TEMP) source_r_ohm 50.0]
    set params [dict merge $params [frontend_params [file join $root benches frontend.spice]]]

    # SWITCHES
    foreach switch {mn1 mn2 mp1 mp2} {
        set fit [switch_fit [read_table [file join $directory switches_$switch.dat]] $vds_low]
        dict set params ${switch}_vth_v [dict get $fit vth_v]
        dict set params ${switch}_ron_ohm [dict get $fit ron_ohm]
        dict set params ${switch}_dibl [switch_dibl [read_table [file join $directory switches_${switch}_high.dat]] \
            [dict get $fit vth_v] [dict get $fit ron_ohm] $vds_high $env(SIGNOFF_TEMP)]
    }
    dict set params ron_vgs_v $::harvest_model_bench::ron_vgs

    # DRAIN, TUNING AND GATE PATHS
    set drain [drain_node [file join $directory drain_cp.dat]]
    dict set params drain_c_f [dict get $drain c_f]
    dict set params drain_g_s [dict get $drain g_s]
    set tuning [read_scalars [file join $directory drain_ctune.txt]]
    dict set params tuning_c_f [scalar $tuning tuning_c_f]
    set gate [read_scalars [file join $directory drain_gate.txt]]
    foreach name {gate_n_re gate_n_im gate_p_re gate_p_im} {
        dict set params $name [scalar $gate $name]
    }
    foreach polarity {n p} {
        foreach part {re im} {
            dict set params drain_gate_${polarity}_$part [scalar $gate drain_${polarity}_$part]
        }
    }
    dict set params gate_g_s [scalar $gate gate_g]
    dict set params gate_c_f [scalar $gate gate_c]
    dict set params vbn_vdn_step_v $vdn_step
    dict set params vbn_vout_step_v $vout_step

    # DAC TAPS
    set taps [read_table [file join $directory dac_taps.dat]]
    if {[column $taps code] ne {0 1 2 3 4 5 6 7}} {
        error "DAC table holds codes [column $taps code], not 0 to 7"
    }
    foreach code [column $taps code] level [column $taps vdn_v] {
        dict set params dac_tap_${code}_v $level
    }

    # NMOS BIAS
    set table [read_table [file join $directory bias_dc.dat]]
    set vdn [column $table vdn_v]
    set vout [column $table vout_v]
    set vbn [column $table vbn_v]
    if {[llength $vbn] != $vdn_points * $vout_points} {
        error "vbn table holds [llength $vbn] points, not [expr {$vdn_points * $vout_points}]"
    }
    foreach level $vdn out $vout bias $vbn {
        set i [expr {round($level / $vdn_step)}]
        set j [expr {round($out / $vout_step)}]
        if {abs($level - $i * $vdn_step) > 1e-6 || abs($out - $j * $vout_step) > 1e-6} {
            error "vbn table point $level V, $out V is off the grid"
        }
        dict set params vbn_${i}_$j $bias
    }

    # PMOS BIAS AND DETECTORS
    set grid [bias_rf [file join $directory bias_rf.dat] $amplitudes $vouts]
    set i 0
    foreach amplitude $amplitudes {
        dict set params rf_amplitude_${i}_v $amplitude
        incr i
    }
    set j 0
    foreach out $vouts {
        dict set params rf_vout_${j}_v $out
        incr j
    }
    set i 0
    foreach amplitude $amplitudes {
        set j 0
        foreach out $vouts {
            lassign [dict get $grid [list [format %g $amplitude] [format %g $out]]] bias power input
            dict set params vbp_${i}_$j $bias
            dict set params detector_w_${i}_$j $power
            dict set params detector_c_${i}_$j $input
            incr j
        }
        incr i
    }
    return $params
}

# MODEL

# Compiles the model with its driver and runs it over the points, as rows.
proc model::run_model {params_path points} {
    global env root
    set directory $env(SIGNOFF_DIR)
    set points_path [file join $directory model_points.txt]
    set out_path [file join $directory model_out.dat]
    set channel [open $points_path w]
    foreach point $points {
        puts $channel $point
    }
    close $channel
    file delete -force $out_path
    set binary [file join $directory model_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model harvest_model.sv] \
            [file join $root benches model model_tb.sv] 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    if {[catch {exec vvp -n $binary +model_params=$params_path +points=$points_path +out=$out_path \
            > [file join $directory model.log] 2>@1} message]} {
        error "the model run failed (log [file join $directory model.log]): $message"
    }
    log_fatal [file join $directory model.log]
    return [model_rows $out_path]
}

proc model::log_fatal {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR).*$} $text line]} {
        error "the model run failed: $line"
    }
}

# MAIN

proc model::option {arguments name default} {
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return $default
    }
    set value [lindex $arguments [expr {$index + 1}]]
    if {![string is double -strict $value]} {
        error "$name needs a number, not '$value'"
    }
    return $value
}

proc model::main {arguments} {
    global env root
    variable pin_dbm
    variable rload
    variable drift_limit

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set params_only [expr {"--params-only" in $arguments}]
    if {[info exists env(SIGNOFF_PIN_DBM)]} {
        set pin_dbm $env(SIGNOFF_PIN_DBM)
    }
    if {[info exists env(SIGNOFF_RLOAD)]} {
        set rload $env(SIGNOFF_RLOAD)
    }
    set pin_dbm [option $arguments --pin_dbm $pin_dbm]
    set rload [option $arguments --rload $rload]
    set forced [option $arguments --code {}]
    set directory $env(SIGNOFF_DIR)

    # PARAMETERS
    set params [parameters]
    set params_path [file join $directory model.params]
    write_params $params_path $params [list \
        "Model parameters at $env(SIGNOFF_CORNER), from the block simulations of benches/model/model.tcl"]
    if {$params_only} {
        puts "parameters = [dict size $params]"
        return
    }

    # MODEL AT EACH CODE
    set points {}
    for {set code 0} {$code < 8} {incr code} {
        lappend points "$pin_dbm $rload $code"
    }
    set model_pce {}
    set model_vout {}
    foreach row [run_model $params_path $points] {
        set code [expr {round([dict get $row code])}]
        dict set model_pce $code [expr {100.0 * [dict get $row pce]}]
        dict set model_vout $code [dict get $row vout]
    }
    set best [best_code $model_pce]
    set code [expr {$forced eq {} ? $best : round($forced)}]
    if {![dict exists $model_pce $code]} {
        error "code $code is not one of the eight"
    }

    # TRANSISTORS AT THAT CODE
    # Low power needs longer, because the negative supply settles in about 1 us at 0 dBm.
    set stop [expr {$pin_dbm < 3 ? 1.3e-6 : 1.0e-6}]
    write_deck point.sp point.sp [list @PIN_DBM@ $pin_dbm @RLOAD@ $rload @CODE@ $code @T_STOP@ $stop]
    run_ngspice $directory point.sp {point.txt}
    set transistors [point_figures [read_scalars [file join $directory point.txt]] $pin_dbm $rload]
    if {abs([dict get $transistors drift_pts]) > $drift_limit} {
        error "the transistor point still drifts by [dict get $transistors drift_pts] points over 100 ns"
    }

    # FIGURES
    set figures [agreement $model_pce $code [dict get $transistors pce_pct]]
    dict set figures best_code $best
    dict set figures step_min_mv [expr {1000.0 * [step_min $params [dict get $model_vout $code]]}]
    dict set figures transistor_drift_pts [dict get $transistors drift_pts]
    dict set figures vbn_v [dict get $transistors vbn_v]
    for {set index 0} {$index < 8} {incr index} {
        dict set figures pce_code${index}_pct [dict get $model_pce $index]
    }
    print_figures $figures
}

if {[catch {model::main $argv} message]} {
    puts stderr "model bench: $message"
    exit 1
}
