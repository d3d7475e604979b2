set here [file dirname [file normalize [info script]]]
source [file join $here flow_report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

set root [pwd]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set results [file join $work results sky130hd harvest_cal base]
set logs [file join $work logs sky130hd harvest_cal base]
set reports [file join $work reports sky130hd harvest_cal base]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
if {![string match [file join $root build]/* $work]} {
    fail "the work folder $work must lie under build/, because it is emptied first"
}
set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 2}]
set began [clock seconds]

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ([lindex [split $message \n] end]), see $log"
    }
}

# FLOW
file delete -force $work
file mkdir $work
run [file join $work flow.log] make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] \
    WORK_HOME=$work HARVEST_ROOT=$root NUM_CORES=$cores finish

# STA
# One STA run a corner. Slow and fast time the design, and typical gives the power. Every corner
# reads the flow's own extraction, which has nominal RC only.
set ::env(FLOW_RESULTS) $results
set ::env(HARVEST_SDC) [file join $here constraint.sdc]
foreach {corner library} {
    slow    sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast    sky130_fd_sc_hd__ff_n40C_1v95.lib
    typical sky130_fd_sc_hd__tt_025C_1v80.lib
} {
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_LIBERTY) [file join $liberty $library]
    set log [file join $work sta_$corner.log]
    run $log openroad -no_init -exit [file join $here sta.tcl]
    if {[catch {harvest_flow::sta_figures [harvest_meas::read_file $log report] $corner} figures]} {
        fail $figures
    }
    set sta($corner) $figures
}

# FIGURES
if {[catch {
    set drc [harvest_flow::drc_count [harvest_meas::read_file [file join $logs 5_2_route.log] report] \
        [harvest_meas::read_file [file join $reports 5_route_drc.rpt] report]]
    set figures [harvest_flow::figures $sta(slow) $sta(fast) $sta(typical) $drc]
} message]} {
    fail $message
}
harvest_flow::print $figures
puts "flow: [expr {[clock seconds] - $began}] s"
