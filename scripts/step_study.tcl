# Runs benches/step_study.sp at maximum steps of 5, 10 and 20 ps in parallel
# and prints PCE and CPU time for each. Run from the project root.
lappend auto_path [file join [pwd] meas]
package require harvest_meas

set steps {5 10 20}
set folder [file normalize build/step_study]
file mkdir $folder
set root [pwd]
set channel [open benches/step_study.sp r]
set body [string map [list {$ROOT} $root] [read $channel]]
close $channel

# DECKS
set jobs {}
foreach step $steps {
    set run [file join $folder ps$step]
    file mkdir $run
    set channel [open [file join $run deck.sp] w]
    puts $channel "step study at $step ps\n.param tmax=${step}p\n$body\n.end"
    close $channel
    lappend jobs $step [open "|sh -c {cd $run && /usr/bin/time -f %U -o cpu.txt ngspice -b deck.sp > run.log 2>&1; echo \$?}" r]
}

# RESULTS
set pin [harvest_meas::dbm_to_watts 6]
foreach {step job} $jobs {
    set status [string trim [read $job]]
    close $job
    set run [file join $folder ps$step]
    if {$status ne "0"} {
        puts stderr "step study at $step ps: ngspice exited $status, see $run/run.log"
        exit 1
    }
    set table [harvest_meas::read_table [file join $run step_study_window.dat]]
    set times [harvest_meas::column $table window_time]
    lassign [harvest_meas::whole_cycles 2.4e9 [lindex $times 0] [lindex $times end]] start stop
    set vout [harvest_meas::mean $times [harvest_meas::column $table v_out] $start $stop]
    set log [open [file join $run cpu.txt] r]
    set cpu [string trim [read $log]]
    close $log
    puts [format "max step %2d ps: PCE %.2f %%, CPU %s s" $step [harvest_meas::pce_pct $vout 250 $pin] $cpu]
}
