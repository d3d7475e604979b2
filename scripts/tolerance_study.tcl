# Runs benches/step_study.sp at several reltol and trtol settings, two at a
# time, and prints PCE, its change from the first setting and CPU time for
# each. Run from the project root.
lappend auto_path [file join [pwd] meas]
package require harvest_meas

# ngspice sets trtol to 1 wherever the deck holds XSPICE devices (the logic's
# bridges), whatever .options says, so trtol is given through xtrtol.
set settings {
    {1e-3 1}
    {1e-3 3}
    {1e-3 7}
    {2e-3 1}
    {5e-3 1}
    {2e-3 7}
}
set parallel 2
set folder [file normalize build/tolerance_study]
file mkdir $folder
set root [pwd]
set channel [open benches/step_study.sp r]
set body [string map [list {$ROOT} $root] [read $channel]]
close $channel
if {[string first "set num_threads=1" $body] < 0} {
    puts stderr "tolerance study: benches/step_study.sp no longer sets num_threads"
    exit 1
}

proc run_name {setting} {
    lassign $setting reltol trtol
    return reltol${reltol}_trtol$trtol
}

proc start {setting} {
    global folder body
    lassign $setting reltol trtol
    set run [file join $folder [run_name $setting]]
    file mkdir $run
    set deck [string map [list "set num_threads=1" "set num_threads=1\nset xtrtol=$trtol"] $body]
    set channel [open [file join $run deck.sp] w]
    puts $channel "tolerance study at reltol $reltol, trtol $trtol\n.param tmax=20p\n.options reltol=$reltol\n$deck\n.end"
    close $channel
    return [open "|sh -c {cd $run && /usr/bin/time -f %U -o cpu.txt ngspice -b deck.sp > run.log 2>&1; echo \$?}" r]
}

proc finish {setting job} {
    global folder
    set status [string trim [read $job]]
    close $job
    set run [file join $folder [run_name $setting]]
    if {$status ne "0"} {
        puts stderr "tolerance study at [run_name $setting]: ngspice exited $status, see $run/run.log"
        exit 1
    }
    set channel [open [file join $run run.log] r]
    set log [read $channel]
    close $channel
    lassign $setting reltol trtol
    if {$trtol != 1 && [string first "Override trtol to $trtol" $log] < 0} {
        puts stderr "tolerance study at [run_name $setting]: ngspice did not take trtol $trtol"
        exit 1
    }
    set table [harvest_meas::read_table [file join $run step_study_window.dat]]
    set times [harvest_meas::column $table window_time]
    lassign [harvest_meas::whole_cycles 2.4e9 [lindex $times 0] [lindex $times end]] start stop
    set vout [harvest_meas::mean $times [harvest_meas::column $table v_out] $start $stop]
    set channel [open [file join $run cpu.txt] r]
    set cpu [string trim [read $channel]]
    close $channel
    return [list [harvest_meas::pce_pct $vout 250 [harvest_meas::dbm_to_watts 6]] $cpu]
}

# RUNS
set results {}
for {set first 0} {$first < [llength $settings]} {incr first $parallel} {
    set jobs {}
    foreach setting [lrange $settings $first [expr {$first + $parallel - 1}]] {
        lappend jobs $setting [start $setting]
    }
    foreach {setting job} $jobs {
        lappend results $setting [finish $setting $job]
    }
}

# TABLE
set reference {}
foreach {setting result} $results {
    lassign $setting reltol trtol
    lassign $result pce cpu
    if {$reference eq {}} {
        set reference $pce
    }
    puts [format "reltol %-5s trtol %s: PCE %.2f %% (%+.2f pts), CPU %s s" $reltol $trtol $pce [expr {$pce - $reference}] $cpu]
}
