set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]

# CELLS AND CORNERS
# Each is a [[bench]] of signoff/hv.toml, study_CELL, run at both corners.
namespace eval study {
    variable cells {hv_fa_mirror_1 hv_aoi21_1}
    variable corners {tt ss}
}

# one CELL_CORNER a run, for the Makefile
proc study::runs {} {
    variable cells
    variable corners
    set runs {}
    foreach cell $cells {
        foreach corner $corners {
            lappend runs ${cell}_$corner
        }
    }
    return $runs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "--runs"} {
        puts stderr "usage: tclsh study/study.tcl --runs"
        exit 1
    }
    puts [join [study::runs]]
}
