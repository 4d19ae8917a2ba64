source [file join [file dirname [info script]] rows.tcl]
probe_rows 3
