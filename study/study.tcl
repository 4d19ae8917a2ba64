set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]
source [file join $here report.tcl]

namespace eval study {
    variable cells {hv_fa_mirror_1 hv_aoi21_1}
    variable corners {tt ss}
}

# ALL CELLS AND CORNERS
# One deck a cell and corner, in a pool of nproc workers.
proc study::study {out jobs extracted} {
    variable cells
    variable corners
    variable sequence
    set vectors [read_sequence $sequence 3]
    check_full $vectors 3

    set runs {}
    set names {}
    foreach cell $cells {
        foreach corner $corners {
            set info [char::corner_info $corner]
            set csv [file join $out ${cell}_$corner.csv]
            file delete $csv
            lappend runs [list [library_topology $cell $extracted] $vectors \
                [dict create corner $corner vdd [dict get $info vdd] temp [dict get $info temp] \
                    header "" extracted $extracted folder [file join $out run ${cell}_$corner]]]
            lappend names [list $cell $corner $csv]
        }
    }
    file delete [file join $out report.txt]
    file mkdir $out

    set results {}
    foreach figures [run_all $runs $jobs] name $names {
        lassign $name cell corner csv
        set figures [dict merge $figures [area $cell]]
        write_csv $csv $figures
        lappend results [list $cell $corner $figures]
    }
    write_report [file join $out report.txt] $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $study::root build study]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--out"} {
        set out [lindex $argv 1]
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh study/study.tcl \[--out DIR\]"
        exit 1
    }
    if {[catch {study::study $out [char::jobs_default] [file join $study::root build extracted]} message]} {
        puts stderr $message
        exit 1
    }
}
