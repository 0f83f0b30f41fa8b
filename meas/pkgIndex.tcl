package ifneeded pulse_meas 1.0 [list source [file join $dir pulse_meas.tcl]]
