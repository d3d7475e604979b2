package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require harvest_meas
package provide harvest_startup_report 1.0

namespace eval harvest_startup {
    namespace import ::harvest_meas::*
}

# Stress figures of one startup run, from the scalars that the deck wrote into folder.
proc harvest_startup::figures {folder} {
    return [stress_peaks [read_scalars [file join $folder scalars.txt]]]
}

proc harvest_startup::print {figures} {
    foreach name {vgs_peak_v vds_peak_v vgd_peak_v stress_peak_v} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
    harvest_meas::print_devices $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    harvest_meas::report_main startup SIGNOFF_DIR {
        harvest_startup::figures $::env(SIGNOFF_DIR)
    } harvest_startup::print
}
