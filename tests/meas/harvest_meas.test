package require tcltest 2.5
namespace import tcltest::*
package require harvest_meas
namespace import harvest_meas::*

set cases [file join [file dirname [file normalize [info script]]] .. cases meas]
set pi [expr {acos(-1.0)}]
set frequency 2.4e9

# A sampled sine amplitude*cos(2 pi f t + phase) from 0 to stop.
proc sampled_sine {amplitude phase_deg stop step {offset 0.0}} {
    global pi frequency
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * cos(2 * $pi * $frequency * $time + $phase_deg * $pi / 180)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# POWER

test power-1 {6 dBm is 3.98 mW} {
    near [dbm_to_watts 6] 3.981e-3 1e-6
} 1

test power-2 {EMF of 6 dBm from 50 ohm} {
    near [emf_peak 6 50] 1.2619 1e-4
} 1

test power-3 {EMF of 0 dBm from 50 ohm} {
    near [emf_peak 0 50] 0.63246 1e-4
} 1

test pce-1 {0.7 V into 250 ohm from 4 mW} {
    near [pce_pct 0.7 250 4e-3] 49.0 1e-9
} 1

test pce-2 {PCE grows with the square of VOUT} {
    near [pce_pct 0.35 250 4e-3] 12.25 1e-9
} 1

test pce-3 {a zero input power fails} -body {
    pce_pct 0.7 250 0
} -returnCodes error -match glob -result {PCE needs a positive*}

# FUNDAMENTAL

test fundamental-1 {amplitude and phase of a sine} -body {
    lassign [sampled_sine 0.7 30 5e-9 5e-12] times values
    set phasor [fundamental $times $values $frequency 1e-9 4.9e-9]
    list [near [magnitude $phasor] 0.7 1e-3] [near [phase_deg $phasor] 30 0.2]
} -result {1 1}

test fundamental-2 {a negative phase keeps its sign} -body {
    lassign [sampled_sine 1.3 -75 5e-9 5e-12] times values
    set phasor [fundamental $times $values $frequency 0.5e-9 4.8e-9]
    list [near [magnitude $phasor] 1.3 2e-3] [near [phase_deg $phasor] -75 0.2]
} -result {1 1}

test fundamental-3 {a DC offset does not leak into the fundamental} -body {
    lassign [sampled_sine 0.2 0 5e-9 5e-12 0.9] times values
    near [magnitude [fundamental $times $values $frequency 0.3e-9 4.9e-9]] 0.2 1e-3
} -result 1

test fundamental-4 {a window shorter than one cycle fails} -body {
    lassign [sampled_sine 0.2 0 5e-9 5e-12] times values
    fundamental $times $values $frequency 1e-9 1.3e-9
} -returnCodes error -match glob -result {*no whole cycle*}

test lag-1 {a lag of 206 degrees} -body {
    lassign [sampled_sine 1.0 0 5e-9 5e-12] times current
    lassign [sampled_sine 0.5 -206 5e-9 5e-12] times gate
    set lag [lag_deg [fundamental $times $gate $frequency 0 4.9e-9] [fundamental $times $current $frequency 0 4.9e-9]]
    near $lag 206 0.3
} -result 1

test lag-2 {a lead reads as a lag near 360 degrees} -body {
    lassign [sampled_sine 1.0 0 5e-9 5e-12] times current
    lassign [sampled_sine 0.5 20 5e-9 5e-12] times gate
    set lag [lag_deg [fundamental $times $gate $frequency 0 4.9e-9] [fundamental $times $current $frequency 0 4.9e-9]]
    near $lag 340 0.3
} -result 1

# S11

test s11-1 {a matched 50 ohm load reflects nothing} -body {
    expr {[s11_db {1.0 0.0} {0.02 0.0} 50] < -60}
} -result 1

test s11-2 {100 ohm gives a third} -body {
    near [s11_db {1.0 0.0} {0.01 0.0} 50] -9.542 1e-3
} -result 1

test s11-3 {200 ohm gives 0.6} -body {
    near [s11_db {1.0 0.0} {0.005 0.0} 50] -4.437 1e-3
} -result 1

test s11-4 {a current of the wrong sign reads as gain} -body {
    expr {[s11_db {1.0 0.0} {-0.01 0.0} 50] > 9}
} -result 1

test s11-5 {a reactive load reflects fully} -body {
    near [s11_db {0.0 1.0} {0.01 0.0} 50] 0.0 1e-9
} -result 1

test s11-6 {from sampled sines: 40 ohm in series with 1.66 pF} -body {
    # Z = 40 - j40 at 2.4 GHz, so I = V/Z leads V by 45 degrees
    set z [expr {hypot(40, 40)}]
    lassign [sampled_sine 1.0 0 5e-9 2e-12] times voltage
    lassign [sampled_sine [expr {1.0 / $z}] 45 5e-9 2e-12] times current
    set v [fundamental $times $voltage $frequency 0 4.9e-9]
    set i [fundamental $times $current $frequency 0 4.9e-9]
    # gamma = (40 - j40 - 50)/(40 - j40 + 50) = |-10 - j40| / |90 - j40|
    near [s11_db $v $i 50] [expr {20 * log10(hypot(10, 40) / hypot(90, 40))}] 0.02
} -result 1

test s11-7 {a zero current fails} -body {
    s11_db {1.0 0.0} {0.0 0.0} 50
} -returnCodes error -match glob -result {*current phasor is zero*}

# PEAKS

test worst-1 {largest magnitude wins, a negative one too} {
    worst_abs {a {0.5 -1.9} b {1.2 0.3}}
} {a 1.9}

test worst-2 {the same values in the other order} {
    worst_abs {b {1.2 0.3} a {-1.9 0.5}}
} {a 1.9}

test worst-3 {the other series can win} {
    worst_abs {a {0.5 -1.1} b {1.2 1.7}}
} {b 1.7}

test worst-4 {an empty set fails} -body {
    worst_abs {}
} -returnCodes error -match glob -result {no series*}

test worst-5 {a garbled value fails} -body {
    worst_abs {a {0.5 nan}}
} -returnCodes error -match glob -result {*not a number*}

# CROSSINGS

test crossing-1 {rising and falling crossings of a ramp up and down} {
    list [crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 rise] [crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 fall]
} {1.5 2.5}

# SPANS AND SWITCH EDGES

test spans-1 {spans above a level, one open at each end} {
    spans {0 1 2 3 4 5 6} {2 0 0 2 2 0 2} 1
} {{0 0.5} {2.5 4.5} {5.5 6}}

test spans-2 {a level never reached gives no span} {
    spans {0 1 2} {0 0.5 0} 1
} {}

test intersect-1 {shared spans of two lists} {
    intersect {{0 2} {3 5}} {{1 4} {6 7}}
} {{1 2} {3 4}}

test intersect-2 {the same shared spans in the other order} {
    intersect {{1 4} {6 7}} {{0 2} {3 5}}
} {{1 2} {3 4}}

test span-length-1 {total length of spans} {
    near [span_length {{1 2} {3 4.5}}] 2.5 1e-12
} 1

# A triangle of current from t = 1 to 3 (peak 10 at t = 2), a drain at
# 0.1 * t and a branch current that falls from 5 to -2 while the switch turns
# off, so turn-on reads 0.105 V and turn-off 1.65 of 10.
proc triangle {} {
    set times {0 1 2 3 4}
    return [list $times {0 0 10 0 0} {0.0 0.1 0.2 0.3 0.4} {5 5 5 -2 -2}]
}

test edges-1 {turn-on and turn-off of a triangle at 5 percent} -body {
    lassign [triangle] times current vds branch
    set edges [switch_edges $times $current $vds $branch 0.05]
    list [dict get $edges peak] [near [lindex [dict get $edges on_vds] 0] 0.105 1e-9] \
        [near [lindex [dict get $edges off_share] 0] 0.165 1e-9] \
        [near [span_length [dict get $edges spans]] 1.9 1e-9]
} -result {10 1 1 1}

test edges-2 {a negative current reads by its magnitude} -body {
    lassign [triangle] times current vds branch
    set current [lmap value $current {expr {-$value}}]
    dict get [switch_edges $times $current $vds $branch 0.05] peak
} -result 10

test edges-3 {a switch that never turns off fails} -body {
    switch_edges {0 1 2} {0 1 2} {0 0 0} {0 0 0} 0.05
} -returnCodes error -match glob -result {*never crosses 5.0% of its peak both ways*}

test edges-4 {a switch with no current fails} -body {
    switch_edges {0 1 2} {0 0 0} {0 0 0} {0 0 0} 0.05
} -returnCodes error -match glob -result {*carries no current*}

# STRESS

test stress-1 {worst device of each kind and the worst kind} -body {
    set figures [stress_peaks {vgs_mn1 1.2 vds_mn1 1.4 vgd_mn1 1.9 vgs_mp1 -1.7 vds_mp1 1.1 vgd_mp1 1.3}]
    list [dict get $figures vgs_peak_device] [dict get $figures vgs_peak_v] \
        [dict get $figures vds_peak_device] [dict get $figures vgd_peak_device] \
        [dict get $figures stress_peak_v] [dict get $figures stress_peak_kind]
} -result {mp1 1.7 mn1 mn1 1.9 vgd}

test stress-2 {the same worst in the other order} -body {
    set figures [stress_peaks {vgs_mp1 -1.7 vds_mp1 1.1 vgd_mp1 1.3 vgs_mn1 1.2 vds_mn1 1.4 vgd_mn1 1.9}]
    list [dict get $figures vgs_peak_device] [dict get $figures vgd_peak_device] [dict get $figures stress_peak_v]
} -result {mp1 mn1 1.9}

test stress-3 {a device without its gate-drain peak fails} -body {
    stress_peaks {vgs_mn1 1.2 vds_mn1 1.4 vgd_mn1 1.9 vgs_ma1 0.9 vds_ma1 1.0}
} -returnCodes error -match glob -result {no scalar vgd_ma1 was written}

test stress-4 {no stress at all fails} -body {
    stress_peaks {t_done 4e-6}
} -returnCodes error -match glob -result {no stress was written}

test settle-1 {exponential settling to 1 percent} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 100e-9 ? 0.0 : 1.0 - exp(-($time - 100e-9) / 50e-9)}]
    }
    # ln(100) * 50 ns = 230 ns
    near [settle_time $times $values 100e-9 0.01] 230e-9 2e-9
} -result 1

test mean-1 {mean over a window} {
    near [mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
} 1

test cycles-1 {whole cycles of 2.4 GHz in 300 ns} {
    lassign [whole_cycles 2.4e9 1e-6 1.3e-6] start stop
    near [expr {($stop - $start) * 2.4e9}] 720 1e-6
} 1

# FILES

test file-1 {a good table} -body {
    set table [read_table [file join $cases good.dat]]
    list [column $table v(a)] [llength [column $table time]]
} -result {{1.0e-01 2.0e-01 3.0e-01} 3}

test file-2 {a missing file fails} -body {
    read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {*missing or unreadable*}

test file-3 {a truncated row fails} -body {
    read_table [file join $cases truncated.dat]
} -returnCodes error -match glob -result {*line 4 has a wrong field count*}

test file-4 {a garbled number fails} -body {
    read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 3 has a field that is not a number: nan*}

test file-5 {a header alone fails} -body {
    read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*fewer than a header and two rows*}

test file-6 {a table with no header fails} -body {
    read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test file-7 {a missing column fails} -body {
    column [read_table [file join $cases good.dat]] v(b)
} -returnCodes error -match glob -result {*no column v(b)*}

test scalars-1 {scalar lines are read and others skipped} -body {
    set values [read_scalars [file join $cases scalars.txt]]
    list [scalar $values lock_cycles] [dict size $values]
} -result {36 2}

test scalars-2 {a garbled scalar fails} -body {
    read_scalars [file join $cases scalars_garbled.txt]
} -returnCodes error -match glob -result {*lock_cycles*not a number: 3x6*}

test scalars-3 {a scalar never written fails} -body {
    scalar [read_scalars [file join $cases scalars.txt]] pce_pct
} -returnCodes error -match glob -result {no scalar pce_pct*}

cleanupTests
