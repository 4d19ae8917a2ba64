set mc_cases [file dirname [file normalize [info script]]]

# FIGURES
# A made-up bench of CELL at CORNER on the vectors of SEQUENCE: ideal
# levels, a delay at the first output that a transition changes and half of
# it at the others, and a miss at each transition of MISSED. DELAYS maps a
# transition to its delay in ps; "first" is the first transition that
# changes an output, "*" every other (300 ps where not given), and a delay
# of "none" times no transition.
proc made_figures {cell corner folder sequence settings delays missed} {
    global mc_cases
    set topology [study::library_topology $cell [file join [file dirname $mc_cases] extracted]]
    set vectors [study::read_sequence $sequence 3]
    set plan [study::plan $topology $vectors [study::settings $settings]]
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set outputs [dict get $plan outputs]
    set values [dict get $plan values]

    set levels {}
    set statics {}
    set high [dict create]
    set low [dict create]
    set k 0
    foreach vector $vectors {
        foreach output $outputs {
            set value [dict get $values $vector $output]
            lappend levels [dict create period $k vector $vector output $output level [expr {$vdd * $value}]]
            dict set [expr {$value ? "high" : "low"}] $output [dict create level [expr {$vdd * $value}] period $k vector $vector]
        }
        lappend statics [dict create period $k vector $vector power 1e-8]
        incr k
    }
    set ops [dict create]
    dict for {vector pairs} $values {
        dict for {output value} $pairs {
            dict set ops $vector $output [expr {$vdd * $value}]
        }
    }

    set rows {}
    set misses {}
    set energies {}
    set worst ""
    set others [expr {[dict exists $delays *] ? [dict get $delays *] : 300.0}]
    set timed 0
    foreach edge [dict get $plan edges] {
        set index [dict get $edge index]
        if {[dict exists $delays $index]} {
            set delay [dict get $delays $index]
        } elseif {!$timed && [llength [dict get $edge changing]] && [dict exists $delays first]} {
            set delay [dict get $delays first]
        } else {
            set delay $others
        }
        if {[llength [dict get $edge changing]]} {
            set timed 1
        }
        set first 1
        foreach output [dict get $edge changing] {
            if {$delay eq "none"} {
                break
            }
            set value [expr {$first ? 1e-12 * $delay : 0.5e-12 * $delay}]
            set row [dict create index $index from [dict get $edge from] to [dict get $edge to] output $output delay $value]
            lappend rows $row
            if {$worst eq "" || $value > [dict get $worst delay]} {
                set worst $row
            }
            set first 0
        }
        if {$index in $missed} {
            lappend misses [dict create index $index from [dict get $edge from] to [dict get $edge to] \
                reasons [list "[lindex $outputs 0] ends at 1.650 V"]]
        }
        if {[dict get $plan window] > 0} {
            lappend energies [dict create index $index from [dict get $edge from] to [dict get $edge to] \
                energy 200e-15 load_energy 50e-15 creep 1e-15]
        }
    }
    set figures [dict create plan $plan levels $levels ops $ops delays $rows settles {} misses $misses \
        energies $energies statics $statics high $high low $low worst $worst static 1e-8 rate 714.29e6 cpu 1.25 \
        run [dict create corner $corner vdd $vdd temp [dict get $info temp] sequence [study::project_path $sequence] \
            folder [file normalize $folder]]]
    if {[dict get $plan window] > 0} {
        dict set figures switching 200e-15
        dict set figures load_energy 50e-15
        dict set figures creep 1e-15
        dict set figures creep_max 1e-15
        dict set figures average 20e-6
        if {$worst ne ""} {
            dict set figures pdp [expr {20e-6 * [dict get $worst delay]}]
        }
    }
    return [dict merge $figures [study::area $cell]]
}

# NOMINAL BENCH
# the study bench's CSV in FOLDER and its values.csv rows
proc made_bench {folder cell corner delays} {
    global mc_cases
    file mkdir $folder
    set sequence [file join [file dirname $mc_cases] sequence.txt]
    set figures [made_figures $cell $corner $folder $sequence {} $delays {}]
    study::write_csv [file join $folder study.csv] $figures
    set printed [study::printed_figures [study::bench_figures $folder $cell $corner]]
    set rows {}
    foreach row [study::spec_rows $study::config] {
        lassign $row name figure
        if {[regexp "^study_${cell}\\.(.+)\$" $figure -> key] && [dict exists $printed $key]} {
            lassign [dict get $printed $key] value - format
            lappend rows "$name,$corner,[expr {double([format $format $value])}],unit,layout"
        }
    }
    return $rows
}

# MONTE CARLO SAMPLES
# Sample folders K = 1, 2 ... of CELL at CORNER under DIR/spec/BENCH
# (mc_CELL) on the walk WALK, one a sample of SAMPLES: {delay misses cpu},
# delay the worst in ps (or none), misses a list of transitions. Returns the
# values.csv rows of the bench at this corner, the sigma over every sample
# that timed a transition, as signoff's.
proc made_samples {dir cell corner walk samples {bench ""}} {
    if {$bench eq ""} {
        set bench mc_$cell
    }
    file mkdir $dir
    set section [study::header_section [made_header [file join $dir header.spice] $corner 0]]
    file delete [file join $dir header.spice]
    set transitions [expr {[llength [study::read_sequence $walk 3]] - 1}]
    set rows {}
    set delays {}
    set functional 0
    set k 0
    foreach sample $samples {
        lassign $sample delay missed cpu
        incr k
        set folder [file join $dir spec $bench ${corner}_sample_$k]
        file mkdir $folder
        set header [made_header [file join $folder header.spice] $corner $k]
        set figures [made_figures $cell $corner $folder $walk {period 1.4 window 0 max_step 20p} \
            [expr {$delay eq "none" ? {* none} : [list first $delay * [expr {$delay - 100.0}]]}] $missed]
        if {$cpu ne ""} {
            dict set figures cpu $cpu
        }
        study::write_csv [file join $folder study.csv] $figures
        study::write_section [file join $folder mismatch.txt] [dict replace $section header $header]
        lappend rows "${bench}_transitions,$corner sample $k,[expr {double($transitions)}],transitions,layout"
        lappend rows "${bench}_misses,$corner sample $k,[expr {double([llength $missed])}],transitions,layout"
        if {$delay ne "none"} {
            lappend delays $delay
        }
        incr functional [expr {![llength $missed]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + ($delay - $mean) * ($delay - $mean)}]
    }
    lappend rows "${bench}_yield,\"$corner, mean of $k samples\",[expr {double($functional) / $k}],,layout"
    lappend rows "${bench}_delay_sigma,\"$corner, sigma of $k samples\",[expr {sqrt($sum / ([llength $delays] - 1))}],ps,layout"
    return $rows
}

# signoff's header of a sample, with the kit's mismatch section of CORNER
proc made_header {path corner seed} {
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set process [dict get [char::corner_info $corner] process]
    set handle [open $path w]
    puts $handle "* $corner sample $seed\n.lib $library mos_${process}_mismatch\n.option seed=$seed"
    close $handle
    return $path
}

# FIFTY SAMPLES
# delays of 50 samples: 598, 599, 600, 601 and 602 ps, ten times over
proc fifty_delays {} {
    set delays {}
    for {set k 0} {$k < 50} {incr k} {
        lappend delays [expr {598.0 + $k % 5}]
    }
    return $delays
}

proc fifty_samples {{delays ""}} {
    if {$delays eq ""} {
        set delays [fifty_delays]
    }
    return [lmap delay $delays {list $delay {} 1.25}]
}

# REPORT.JSON
# signoff's report of a whole run that passed: each row measured, but those
# in UNMEASURED (row -> signoff's reason), as signoff writes them
proc made_report_json {inputs {unmeasured {}}} {
    set items {}
    set notes {}
    set figures {}
    foreach entry [study::spec_entries $study::config] {
        set name [dict get $entry name]
        set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"}]
        if {[dict exists $unmeasured $name]} {
            set reason [dict get $unmeasured $name]
            if {$stretch} {
                lappend notes "\"stretch row $name, not measured: $reason\""
            } else {
                lappend items "{\"name\": \"$name\", \"status\": \"error\", \"text\": \"$reason\"}"
            }
            continue
        }
        lappend figures "\"spec.$name\": {\"value\": 1.0, \"recorded\": false, \"scale\": null}"
        if {$stretch} {
            lappend notes "\"stretch row $name, met: 1 (at least 1) at tt\""
        } else {
            lappend items "{\"name\": \"$name\", \"status\": \"pass\", \"text\": \"1 (at least 0) at tt\"}"
        }
    }
    set pairs [lmap {file hash} $inputs {string cat "\"$file\": \"$hash\""}]
    return "{\"version\": \"1.6c\", \"name\": \"hv\", \"verdict\": \"PASS\", \"not_run\": \[\],\
        \"checks\": {\"spec\": {\"status\": \"pass\", \"seconds\": 1.0, \"items\": \[[join $items {, }]\],\
        \"figures\": {[join $figures {, }]}, \"notes\": \[[join $notes {, }]\]}},\
        \"inputs\": {[join $pairs {, }]}}\n"
}

# RUN FOLDERS
# A whole sign-off run in DIR: the nominal bench of each cell and corner
# (NOMINAL: cell -> corner -> delays, as made_figures takes them), the
# samples of each (SAMPLES: cell -> corner -> samples, fifty_samples where
# not given) on the cell's walk, values.csv and report.json with one input.
proc made_run {dir {nominal {}} {samples {}} {unmeasured {}}} {
    file delete -force $dir
    file mkdir [file join $dir spec]
    set values [list row,where,value,unit,netlist]
    foreach cell $study::cells {
        foreach corner $study::corners {
            set delays [expr {[dict exists $nominal $cell $corner] ? [dict get $nominal $cell $corner] : {}}]
            lappend values {*}[made_bench [file join $dir spec study_$cell $corner] $cell $corner $delays]
        }
    }
    foreach cell $study::cells {
        foreach corner $study::corners {
            set list [expr {[dict exists $samples $cell $corner] ? [dict get $samples $cell $corner] : [fifty_samples]}]
            lappend values {*}[made_samples $dir $cell $corner [study::walk_file $cell] $list]
        }
    }
    set handle [open [file join $dir spec values.csv] w]
    puts $handle [join $values \n]
    close $handle
    set input [file join $dir input.txt]
    set handle [open $input w]
    puts $handle "an input of the run"
    close $handle
    set handle [open [file join $dir report.json] w]
    puts -nonewline $handle [made_report_json [list [study::project_path $input] [sha2::sha256 -hex -file $input]] $unmeasured]
    close $handle
    return $dir
}

# make study's folder of signoff sim runs in DIR, one a cell and corner
proc made_sim {dir {nominal {}}} {
    file delete -force $dir
    foreach cell $study::cells {
        foreach corner $study::corners {
            set run [file join $dir ${cell}_$corner]
            set delays [expr {[dict exists $nominal $cell $corner] ? [dict get $nominal $cell $corner] : {}}]
            set rows [made_bench [file join $run spec study_$cell $corner] $cell $corner $delays]
            set handle [open [file join $run spec values.csv] w]
            puts $handle [join [concat row,where,value,unit,netlist $rows] \n]
            close $handle
        }
    }
    return $dir
}

# a copy of a run folder, each CSV and report.json naming the copy's own
# folder
proc copy_made_run {from to} {
    file delete -force $to
    file copy $from $to
    set map [list $from/ $to/ [study::project_path $from]/ [study::project_path $to]/]
    set folders [list $to]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        lappend folders {*}[glob -nocomplain -directory $folder -types d *]
        foreach path [glob -nocomplain -directory $folder -types f study.csv report.json] {
            set handle [open $path]
            set text [read $handle]
            close $handle
            set handle [open $path w]
            puts -nonewline $handle [string map $map $text]
            close $handle
        }
    }
    return $to
}
