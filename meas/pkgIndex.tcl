package ifneeded harvest_meas 1.0 [list source [file join $dir harvest_meas.tcl]]
package ifneeded harvest_calibrate_report 1.0 [list source [file join $dir calibrate_report.tcl]]
