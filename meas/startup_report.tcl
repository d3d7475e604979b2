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
    foreach kind {vgs vds vgd} {
        puts "stress_${kind}_device: [dict get $figures ${kind}_peak_device]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "startup report: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {harvest_startup::figures $::env(SIGNOFF_DIR)} figures]} {
        puts stderr "startup report: $figures"
        exit 1
    }
    harvest_startup::print $figures
}
