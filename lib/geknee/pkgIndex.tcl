package ifneeded geknee 0.1 [list source [file join $dir geknee.tcl]]
