package require tcltest 2.5
namespace import tcltest::*
package require harvest_model_bench

set cases [file normalize [file join [file dirname [info script]] .. cases model]]
set root [file normalize [file join [file dirname [info script]] .. ..]]

proc write_lines {name lines} {
    return [makeFile [join $lines \n] $name]
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# SPICE NUMBERS

test model-number-1 {scale suffixes and units} -body {
    lmap text {6.44n 0.683p 1meg 3.24 2.5MEG 10k 4.27ohm 2m} {format %.4g [harvest_model_bench::spice_number $text]}
} -result {6.44e-09 6.83e-13 1e+06 3.24 2.5e+06 1e+04 4.27 0.002}

test model-number-2 {a word is not a number} -body {
    harvest_model_bench::spice_number abc
} -returnCodes error -match glob -result {not a SPICE number*}

# FRONT END

test model-frontend-1 {element values of the bench front end} -body {
    set values [harvest_model_bench::frontend_params [file join $root benches frontend.spice]]
    lmap name {balun_l_h balun_c_f coupled_l_h coupled_k shunt_r_ohm} {format %.4g [dict get $values $name]}
} -result {6.44e-09 6.83e-13 3.4e-09 0.5 4.27}

test model-frontend-2 {balun arms that differ fail} -body {
    harvest_model_bench::frontend_params [file join $cases frontend_unequal.spice]
} -returnCodes error -match glob -result {front end elements RB1 RB2 RB3 RB4 differ*}

test model-frontend-3 {a missing netlist fails} -body {
    harvest_model_bench::frontend_params [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*missing or unreadable}

# SWITCHES
# g = 0.25 S/V (gs - 0.6) above 0.6 V, taken with 50 mV across the channel:
# the line's intercept is 0.6 V and the threshold 25 mV lower. 1/g at 1.2 V
# is 6.667 ohm, and 6.667 * 0.6 / 0.625 = 6.4 ohm at no drain voltage.

proc switch_table {slope} {
    set lines {"v-sweep gs g"}
    for {set step 0} {$step <= 36} {incr step} {
        set gs [expr {$step * 0.05}]
        set g [expr {$gs > 0.6 ? $slope * ($gs - 0.6) : 1e-9}]
        lappend lines "$gs $gs $g"
    }
    return [harvest_meas::read_table [write_lines switches.dat $lines]]
}

test model-switch-1 {threshold and on-resistance of a known switch} -body {
    set fit [harvest_model_bench::switch_fit [switch_table 0.25] 0.05]
    rounded [list [dict get $fit vth_v] [dict get $fit ron_ohm]]
} -result {0.5750 6.4000}

test model-switch-2 {twice the slope halves the on-resistance} -body {
    set fit [harvest_model_bench::switch_fit [switch_table 0.5] 0.05]
    rounded [list [dict get $fit vth_v] [dict get $fit ron_ohm]]
} -result {0.5750 3.2000}

test model-switch-3 {a conductance that falls with the gate fails} -body {
    harvest_model_bench::switch_fit [switch_table -0.25] 0.05
} -returnCodes error -match glob -result {switch conductance does not rise*}

test model-switch-4 {a drain voltage that is not small fails} -body {
    harvest_model_bench::switch_fit [switch_table 0.25] 0.9
} -returnCodes error -match glob -result {switch drain voltage 0.9 V is not a small positive voltage}

# THRESHOLD SHIFT
# The model's channel in saturation at 27 C, with vth 0.6 V, ron 6 ohm at
# 1.2 V and the threshold lowered by dibl * 0.8 V, gives the current table
# that the shift must come back from.

proc channel_current {gs vth ron dibl drain_v} {
    set width [expr {2.0 * 1.5 * 8.617333e-5 * 300.15}]
    set knee [expr {1.2 - $vth}]
    set gain [expr {1.0 / ($ron * [harvest_model_bench::softplus $knee $width] / (1.0 + exp(-$knee / $width)))}]
    set lowered [expr {$vth - $dibl * $drain_v}]
    set source [harvest_model_bench::softplus [expr {$gs - $lowered}] $width]
    set drain [harvest_model_bench::softplus [expr {$gs - $drain_v - $lowered}] $width]
    return [expr {0.5 * $gain * ($source * $source - $drain * $drain)}]
}

proc current_table {dibl {first 0.0}} {
    set lines {"v-sweep gs id"}
    for {set step 0} {$step <= 72} {incr step} {
        set gs [expr {$first + $step * 0.025}]
        lappend lines "$gs $gs [channel_current $gs 0.6 6.0 $dibl 0.8]"
    }
    return [harvest_meas::read_table [write_lines switches_high.dat $lines]]
}

test model-dibl-1 {the shift of a known channel comes back} -body {
    format %.4f [harvest_model_bench::switch_dibl [current_table 0.08] 0.6 6.0 0.8 27]
} -result {0.0800}

test model-dibl-2 {twice the shift comes back as twice} -body {
    format %.4f [harvest_model_bench::switch_dibl [current_table 0.16] 0.6 6.0 0.8 27]
} -result {0.1600}

test model-dibl-3 {a table that stops short of the threshold fails} -body {
    harvest_model_bench::switch_dibl [current_table 0.08 0.7] 0.6 6.0 0.8 27
} -returnCodes error -match glob -result {switch current table covers 0.7 to * V, not the threshold 0.6 V}

test model-dibl-4 {a current below the model's at no drain voltage gives a negative shift} -body {
    format %.4f [harvest_model_bench::switch_dibl [current_table -0.05] 0.6 6.0 0.8 27]
} -result {-0.0500}

test model-dibl-6 {a shift beyond the limit fails} -body {
    harvest_model_bench::switch_dibl [current_table 0.4] 0.6 6.0 0.8 27
} -returnCodes error -match glob -result {switch threshold shift 0.400 V/V at 0.8 V is beyond 0.3 V/V}

test model-dibl-5 {a table without the current column fails} -body {
    harvest_model_bench::switch_dibl [switch_table 0.25] 0.6 6.0 0.8 27
} -returnCodes error -match glob -result {*id*}

# DRAIN NODE

test model-drain-1 {Simpson average over the swing} -body {
    set node [harvest_model_bench::drain_node [file join $cases drain_cp_reversed.dat]]
    list [format %.4g [dict get $node c_f]] [format %.4g [dict get $node g_s]]
} -result {3e-13 0.0002167}

test model-drain-2 {the middle point is found by its bias, not its line} -body {
    set path [write_lines drain_cp.dat {"0 1e-13 4e-4" "0.8 1e-13 1e-4" "0.4 4e-13 2e-4"}]
    set node [harvest_model_bench::drain_node $path]
    list [format %.4g [dict get $node c_f]] [format %.4g [dict get $node g_s]]
} -result {3e-13 0.0002167}

test model-drain-3 {a line without its conductance fails} -body {
    harvest_model_bench::drain_node [file join $cases drain_cp_garbled.dat]
} -returnCodes error -match glob -result {*not a bias, a capacitance and a conductance*}

test model-drain-4 {two points are too few} -body {
    harvest_model_bench::drain_node [write_lines drain_cp.dat {"0 1e-13 1e-4" "0.8 1e-13 1e-4"}]
} -returnCodes error -match glob -result {*holds 2 points, not 3}

test model-drain-5 {a missing file fails} -body {
    harvest_model_bench::drain_node [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*missing or unreadable}

test model-drain-6 {a negative conductance fails} -body {
    harvest_model_bench::drain_node [write_lines drain_cp.dat {"0 1e-13 1e-4" "0.4 1e-13 -1e-4" "0.8 1e-13 1e-4"}]
} -returnCodes error -result {drain node g_s -1e-4 is out of range}

# BIAS STEP
# vbn = 0.4 + 0.2 vdn - 0.05 vout on a 0.1 V grid, so a tap step of 140 mV
# gives 28 mV of vbn.

proc bias_params {taps} {
    set params {vbn_vdn_step_v 0.1 vbn_vout_step_v 0.1}
    for {set i 0} {$i < 19} {incr i} {
        for {set j 0} {$j < 21} {incr j} {
            dict set params vbn_${i}_$j [expr {0.4 + 0.2 * $i * 0.1 - 0.05 * $j * 0.1}]
        }
    }
    set code 0
    foreach tap $taps {
        dict set params dac_tap_${code}_v $tap
        incr code
    }
    return $params
}

test model-step-1 {even taps give one step} -body {
    format %.3f [expr {1000 * [harvest_model_bench::step_min [bias_params {0.45 0.59 0.73 0.87 1.01 1.15 1.29 1.43}] 0.77]}]
} -result {28.000}

test model-step-2 {the smallest step wins, wherever it lies} -body {
    set low [harvest_model_bench::step_min [bias_params {0.45 0.50 0.73 0.87 1.01 1.15 1.29 1.43}] 0.77]
    set high [harvest_model_bench::step_min [bias_params {0.45 0.59 0.73 0.87 1.01 1.15 1.29 1.38}] 0.77]
    rounded [list [expr {1000 * $low}] [expr {1000 * $high}]]
} -result {10.0000 18.0000}

test model-step-3 {two equal codes give no step} -body {
    format %.3f [expr {1000 * [harvest_model_bench::step_min [bias_params {0.45 0.59 0.73 0.73 1.01 1.15 1.29 1.43}] 0.77]}]
} -result {0.000}

test model-step-4 {a missing tap fails} -body {
    harvest_model_bench::step_min [bias_params {0.45 0.59 0.73 0.87 1.01 1.15 1.29}] 0.77
} -returnCodes error -result {the parameters have no dac_tap_7_v}

# STAIRCASE

test model-staircase-1 {each value holds until its end, with 1 ns edges} -body {
    harvest_model_bench::staircase_pwl {0.2 0.35 0.5} {4e-7 5e-7 7.5e-7}
} -result {0 0.2 4e-07 0.2 4.01e-07 0.35 5e-07 0.35 5.01e-07 0.5}

test model-staircase-2 {values and end times must pair up} -body {
    harvest_model_bench::staircase_pwl {0.2 0.35 0.5} {4e-7 5e-7}
} -returnCodes error -result {staircase of 3 values has 2 end times}

# TRANSISTOR POINT
# 0.5 V into 250 ohm from 0 dBm is 100%, and 0.49 V is 96.04%.

test model-point-1 {PCE and drift of a held-code point} -body {
    set figures [harvest_model_bench::point_figures \
        [harvest_meas::read_scalars [file join $cases point.txt]] 0 250]
    rounded [list [dict get $figures pce_pct] [dict get $figures drift_pts] [dict get $figures vbn_v]]
} -result {100.0000 3.9600 0.6000}

test model-point-2 {a garbled value fails} -body {
    harvest_model_bench::point_figures [harvest_meas::read_scalars [file join $cases point_garbled.txt]] 0 250
} -returnCodes error -match glob -result {scalar vout_v * is not a number: 0.5x}

test model-point-3 {a missing span fails} -body {
    harvest_model_bench::point_figures [dict create vout_v 0.5 vbn_v 0.6] 0 250
} -returnCodes error -result {no scalar vout_early_v was written}

# AGREEMENT

test model-agreement-1 {model above the transistors} -body {
    set figures [harvest_model_bench::agreement {0 55.0 1 60.0 2 58.0} 1 58.5]
    concat [rounded [list [dict get $figures pce_error_pts] [dict get $figures pce_pct] \
        [dict get $figures transistor_pce_pct]]] [dict get $figures code]
} -result {1.5000 60.0000 58.5000 1}

test model-agreement-2 {model below the transistors} -body {
    set figures [harvest_model_bench::agreement {0 55.0 1 58.5 2 58.0} 1 60.0]
    rounded [list [dict get $figures pce_error_pts] [dict get $figures pce_pct]]
} -result {1.5000 58.5000}

test model-agreement-3 {a code the model did not run fails} -body {
    harvest_model_bench::agreement {0 55.0 1 58.5} 4 60.0
} -returnCodes error -result {the model gave no PCE at code 4}

test model-best-1 {highest PCE, in either order, lowest code on a tie} -body {
    list [harvest_model_bench::best_code {0 55 1 61 2 60 3 61}] \
        [harvest_model_bench::best_code {3 61 2 60 1 61 0 55}] \
        [harvest_model_bench::best_code {0 62 1 61 2 60}] \
        [harvest_model_bench::best_code {0 60 1 61 2 62}]
} -result {1 1 0 2}

# MODEL ROWS

test model-rows-1 {rows of the model driver} -body {
    set path [write_lines model_out.dat {"pin_dbm rload code vout_v pce" "6 250 0 0.77 0.59" "6 250 1 0.78 0.61"}]
    lmap row [harvest_model_bench::model_rows $path] {dict get $row pce}
} -result {0.59 0.61}

test model-rows-2 {a garbled row fails} -body {
    set path [write_lines model_out.dat {"pin_dbm rload code vout_v pce" "6 250 0 0.77 0.59" "6 250 1 0.78"}]
    harvest_model_bench::model_rows $path
} -returnCodes error -match glob -result {*wrong field count*}

# PARAMETER FILES

test model-params-1 {name = value lines after the header} -body {
    set path [makeFile {} written.params]
    harvest_model_bench::write_params $path {drain_c_f 3.9e-13 mn1_vth_v 0.716} {{made here}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "# made here\ndrain_c_f = 3.9e-13\nmn1_vth_v = 0.716\n"

test model-params-2 {a value that is not a number fails} -body {
    harvest_model_bench::write_params [makeFile {} written.params] {drain_c_f nan} {}
} -returnCodes error -result {parameter drain_c_f is not a number: nan}

# MODEL
# The model must stop on a parameter file that is missing, lacks a value or
# gives a word for one.

proc run_model {params} {
    set binary [makeFile {} model_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $::root model harvest_model.sv] \
        [file join $::root benches model model_tb.sv]
    set points [makeFile "6 250 3" points.txt]
    set out [makeFile {} model_out.dat]
    return [exec vvp -n $binary +model_params=$params +points=$points +out=$out 2>@1]
}

proc edited_params {pattern replacement} {
    set channel [open [file join $::cases typical.params] r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {[string match $pattern $line]} {
            if {$replacement ne {}} {
                lappend kept $replacement
            }
        } else {
            lappend kept $line
        }
    }
    return [makeFile [join $kept \n] edited.params]
}

test model-file-1 {a missing parameter stops the model} -body {
    run_model [edited_params {mp2_ron_ohm *} {}]
} -returnCodes error -match glob -result {*FATAL*has no mp2_ron_ohm*}

test model-file-2 {a word for a value stops the model} -body {
    run_model [edited_params {drain_c_f *} {drain_c_f = 3.9e-13x}]
} -returnCodes error -match glob -result {*FATAL*gives drain_c_f no number*}

test model-file-3 {a missing file stops the model} -body {
    run_model [file join $::cases no_such.params]
} -returnCodes error -match glob -result {*FATAL*cannot open*}

cleanupTests
