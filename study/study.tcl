set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]

# CELLS AND CORNERS
# Each is a [[bench]] of signoff/hv.toml, study_CELL, run at both corners;
# the raw cells' are benches of signoff/adders.toml, whose third corner the
# Monte Carlo leaves out.
namespace eval study {
    variable cells {hv_fa_mirror_1 hv_aoi21_1}
    variable corners {tt ss}
    variable raw_study_cells {fa_mux10_raw}
    variable raw_corners {tt ss ff}
    variable raw_mc_corners {tt ss}
    variable raw_mc_cells {}    ;# no Monte Carlo bench yet (signoff/pending)
}

# one CELL_CORNER a run, for the Makefile
proc study::runs {{which hv}} {
    if {$which eq "raw"} {
        variable raw_study_cells
        variable raw_corners
        set cells $raw_study_cells
        set corners $raw_corners
    } else {
        variable cells
        variable corners
    }
    set runs {}
    foreach cell $cells {
        foreach corner $corners {
            lappend runs ${cell}_$corner
        }
    }
    return $runs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- $argv {
        --runs {puts [join [study::runs]]}
        --raw-runs {puts [join [study::runs raw]]}
        default {
            puts stderr "usage: tclsh study/study.tcl --runs|--raw-runs"
            exit 1
        }
    }
}
