package require tcltest 2.5
namespace import tcltest::*
package require harvest_meas

set here [file dirname [file normalize [info script]]]
set tracking [file join $here .. .. meas tracking_report.tcl]

# Runs a report as signoff does, with SIGNOFF_DIR set to folder or unset, and
# returns its exit code and output.
proc run_report {script folder} {
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} {
        set saved $::env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $script 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    if {$had} {
        set ::env(SIGNOFF_DIR) $saved
    } else {
        unset -nocomplain ::env(SIGNOFF_DIR)
    }
    return [list $code $output]
}

test print-1 {numbers are printed, other values are not} -body {
    harvest_meas::print_figures {pce_pct 61.25 device mn1 lock_cycles 33}
} -output "pce_pct = 61.25\nlock_cycles = 33\n"

test print-2 {each stress peak names its device} -body {
    harvest_meas::print_devices {vgs_peak_device mp1 vds_peak_device mn2 vgd_peak_device mg1}
} -output "stress_vgs_device: mp1\nstress_vds_device: mn2\nstress_vgd_device: mg1\n"

test print-3 {a stress peak without its device fails} -body {
    harvest_meas::print_devices {vgs_peak_device mp1 vds_peak_device mn2}
} -returnCodes error -match glob -result {*vgd_peak_device*}

test main-1 {a report without SIGNOFF_DIR exits 2} -body {
    run_report $tracking ""
} -match glob -result {2 {tracking report: SIGNOFF_DIR is not set}}

test main-2 {a report whose table is missing exits 1} -setup {
    set folder [makeDirectory empty_run]
} -body {
    run_report $tracking $folder
} -cleanup {
    removeDirectory empty_run
} -match glob -result {1 {tracking report: waveform file * is missing or unreadable}}

test main-3 {a report with its table prints the figures and exits 0} -setup {
    set folder [makeDirectory good_run]
    set channel [open [file join $folder tracking.dat] w]
    puts $channel "pin_dbm code vout_v"
    foreach power {0 6 10} {
        for {set code 0} {$code < 8} {incr code} {
            puts $channel "$power $code [expr {$code == 3 ? 0.5 : 0.4}]"
        }
    }
    close $channel
} -body {
    lassign [run_report $tracking $folder] code output
    list $code [regexp {tracking_pts = 0\n} $output] [regexp {best_code_6dbm = 3\n} $output]
} -cleanup {
    removeDirectory good_run
} -result {0 1 1}

cleanupTests
