set here [file dirname [file normalize [info script]]]
source [file join $here .. report.tcl]

namespace eval study {
    variable choose_steps {5p 10p 15p 20p 25p 30p 40p 50p}
    variable choose_references {1p 2p}
    variable choose_seeds 4
    variable choose_samples 50
    variable choose_nominal 56
    variable edge_bound 0.02
    variable level_bound 0.010
    variable spread_share 0.1
    variable period_grid 0.1
    # A time within 0.05 ps of a step's grid line counts as on it, as in the
    # deck tests; the bench keeps its edges 0.4 ps off the ps grid.
    variable grid_clearance 0.05
}

# PERIOD
# settles: dicts with index, from, to, output and settle (ps, or never); the
# shortest period on the grid that holds the largest, with that row
proc study::settle_period {settles} {
    variable period_grid
    if {![llength $settles]} {
        fail "the nominal run has no settle rows"
    }
    set worst ""
    foreach row $settles {
        set settle [dict get $row settle]
        if {$settle eq "never"} {
            fail "transition [dict get $row index] ([dict get $row from] to [dict get $row to]): [dict get $row output] never settles within 1% of its rail"
        }
        if {![char::is_number $settle] || $settle < 0} {
            fail "transition [dict get $row index]: settle time '$settle' is not a time in ps"
        }
        if {$worst eq "" || $settle > [dict get $worst settle]} {
            set worst $row
        }
    }
    # a settle time on a grid line gives that line, not the next
    set lines [expr {int(ceil(1e-3 * [dict get $worst settle] / $period_grid - 1e-9))}]
    set period [format %.1f [expr {max(1, $lines) * $period_grid}]]
    return [dict create period $period worst $worst]
}

# COMPARISON
# One sample at a candidate step against the same seed at the reference:
# the largest relative error of an edge and the largest level error in V,
# with where each lies, and the edges and levels that the candidate lacks.
# delays: {index from to output} -> ps; levels: {period vector output} -> V
proc study::compare_sample {reference candidate} {
    set result [dict create edge 0.0 edge_at "" level 0.0 level_at "" lacks {}]
    foreach {name what} {delays edge levels level} {
        set wanted [dict get $reference $name]
        set found [dict get $candidate $name]
        foreach key [dict keys $found] {
            if {![dict exists $wanted $key]} {
                fail "the reference lacks the $what [join $key { }], which the candidate has"
            }
        }
        dict for {key value} $wanted {
            if {![dict exists $found $key]} {
                dict lappend result lacks "$what [join $key { }]"
                continue
            }
            set other [dict get $found $key]
            if {$name eq "delays"} {
                if {$value <= 0} {
                    fail "the reference's edge [join $key { }] is $value ps, not a delay"
                }
                set error [expr {abs($other - $value) / $value}]
            } else {
                set error [expr {abs($other - $value)}]
            }
            if {$error > [dict get $result $what]} {
                dict set result $what $error
                dict set result ${what}_at $key
            }
        }
    }
    return $result
}

# largest less least
proc study::spread {values} {
    if {![llength $values]} {
        fail "no step error to spread"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# A candidate: its seeds against the reference's, and the sigma of its
# own samples, as a dict with edge, level, spread, sigma, reasons and
# verdict. references, candidates: one sample figures a seed, in seed order
# A raw cell misses by design, so its candidates must miss what its
# reference misses, seed by seed.
proc study::judge {references candidates sigma {raw 0}} {
    variable edge_bound
    variable level_bound
    variable spread_share
    if {[llength $references] != [llength $candidates] || ![llength $references]} {
        fail "[llength $candidates] seeds of the candidate against [llength $references] of the reference"
    }
    set edge 0.0
    set level 0.0
    set lacks {}
    set misses 0
    set errors {}
    foreach reference $references candidate $candidates {
        if {!$raw && [dict get $reference misses]} {
            fail "the reference misses [dict get $reference misses] transitions"
        }
        set compared [compare_sample $reference $candidate]
        set edge [expr {max($edge, [dict get $compared edge])}]
        set level [expr {max($level, [dict get $compared level])}]
        lappend lacks {*}[dict get $compared lacks]
        incr misses [expr {abs([dict get $candidate misses] - [dict get $reference misses])}]
        foreach sample [list $reference $candidate] {
            if {[dict get $sample worst] eq ""} {
                fail "a sample has no worst delay"
            }
        }
        lappend errors [expr {[dict get $candidate worst] - [dict get $reference worst]}]
    }
    set spread [spread $errors]
    set reasons {}
    if {$edge > $edge_bound} {
        lappend reasons edge
    }
    if {$level > $level_bound} {
        lappend reasons level
    }
    if {!($spread < $spread_share * $sigma)} {
        lappend reasons spread
    }
    if {[llength $lacks]} {
        lappend reasons lacks
    }
    if {$misses} {
        lappend reasons misses
    }
    return [dict create edge $edge level $level errors $errors spread $spread sigma $sigma \
        lacks $lacks misses $misses reasons $reasons verdict [expr {[llength $reasons] ? "fail" : "pass"}]]
}

# the largest step of CANDIDATES ({step verdict} ...) that passes
proc study::pick {candidates} {
    set best ""
    foreach candidate $candidates {
        lassign $candidate step verdict
        set value [spice_value $step]
        if {$verdict eq "pass" && ($best eq "" || $value > [spice_value $best])} {
            set best $step
        }
    }
    if {$best eq ""} {
        fail "no candidate step passes"
    }
    return $best
}

# GRID
# times and steps as SPICE numbers; every time must lie off every step's grid
proc study::check_grid {times steps} {
    variable grid_clearance
    foreach step $steps {
        set grid [expr {1e12 * [spice_value $step]}]
        foreach time $times {
            set ps [expr {1e12 * [spice_value $time]}]
            set rest [expr {fmod($ps, $grid)}]
            if {min($rest, $grid - $rest) < $grid_clearance} {
                fail "time $time lies on the grid of the $step step"
            }
        }
    }
}

# a run's deck: its input edges (every PWL point past time 0) and stop time,
# after a check of the step and period that it states
proc study::deck_times {path period step} {
    set text [char::read_text $path "study: no deck $path"]
    if {![regexp -line {^\* study bench: .*, period (\S+) ns, max step (\S+)$} $text -> found_period found_step]
            || $found_period != $period || $found_step ne $step} {
        fail "$path is no study deck of period $period ns and step $step"
    }
    if {![regexp -line {^tran 1p (\S+) 0 (\S+)$} $text -> stop tran_step] || $tran_step ne $step} {
        fail "$path has no transient at step $step"
    }
    set times {}
    foreach {- points} [regexp -all -inline -line {pwl\((.*)\)$} $text] {
        foreach {time level} [lrange $points 2 end] {
            lappend times $time
        }
    }
    if {![llength $times]} {
        fail "$path has no input edge"
    }
    lappend times $stop
    return $times
}

# CSV
# A nominal study run's settle rows, after a check that the CSV is CELL's at
# ss with every output of TRANSITIONS transitions.
proc study::nominal_settles {path cell transitions} {
    set once [dict create]
    set outputs {}
    set settles {}
    set seen [dict create]
    foreach row [read_csv $path] {
        lassign $row number figure index from to output value unit
        switch -- $figure {
            cell - corner {dict set once $figure $value}
            expected {
                if {$output ni $outputs} {
                    lappend outputs $output
                }
            }
            settle {
                if {[dict exists $seen $index,$output]} {
                    fail "$path line $number: transition $index of $output settles twice"
                }
                dict set seen $index,$output 1
                lappend settles [dict create index $index from $from to $to output $output settle $value]
            }
        }
    }
    foreach {name wanted} [list cell $cell corner ss] {
        if {![dict exists $once $name] || [dict get $once $name] ne $wanted} {
            fail "$path is no nominal run of $cell at ss"
        }
    }
    set count [expr {$transitions * [llength $outputs]}]
    if {!$count || [llength $settles] != $count} {
        fail "$path holds [llength $settles] settle rows, not $count ($transitions transitions of [llength $outputs] outputs)"
    }
    return $settles
}

# Sample NUMBER of CELL at tt in FOLDER, read as the report reads it, at
# PERIOD and STEP: its delays, levels, worst delay (ps), misses and CPU
# seconds.
proc study::sample_figures {folder cell period step number} {
    set sample [mc_sample $folder $cell tt $number]
    set found_period [dict get $sample period]
    set found_step [dict get $sample max_step]
    if {![char::is_number $found_period] || $found_period != $period || $found_step ne $step} {
        fail "[project_path $folder]/study.csv holds period $found_period ns and step $found_step, not $period ns and $step"
    }
    return [dict create delays [dict get $sample edges] levels [dict get $sample levels] \
        worst [dict get $sample delay] misses [dict get $sample misses] cpu [dict get $sample cpu]]
}

# CONFIGURATION
# [[bench]] tables of a configuration, as name -> command
proc study::bench_commands {path} {
    set commands [dict create]
    foreach entry [config_entries $path bench {name}] {
        set name [dict get $entry name]
        if {[dict exists $commands $name]} {
            fail "$path: two \[\[bench\]\] tables are named $name"
        }
        if {[dict exists $entry command]} {
            dict set commands $name [dict get $entry command]
        }
    }
    return $commands
}

# period and maximum step of a Monte Carlo bench's command
proc study::mc_settings {command} {
    set words [regexp -all -inline {\S+} $command]
    set settings [dict create]
    foreach {flag key} {--period period --max-step step} {
        set found [lsearch -all -exact $words $flag]
        if {[llength $found] != 1 || [lindex $found 0] == [llength $words] - 1} {
            fail "command '$command' does not give $flag once, with a value"
        }
        dict set settings $key [lindex $words [expr {[lindex $found 0] + 1}]]
    }
    return $settings
}

# the command with another period and step in place of its own
proc study::mc_command {command period step} {
    mc_settings $command
    set command [regsub {(^|\s)--period\s+\S+} $command "\\1--period $period"]
    return [regsub {(^|\s)--max-step\s+\S+} $command "\\1--max-step $step"]
}

# The sign-off configuration with a bench of its own for each step, each
# with a sigma row of SAMPLES samples at tt that gates nothing.
proc study::choose_config {config cell period steps samples} {
    set commands [bench_commands $config]
    if {![dict exists $commands mc_$cell]} {
        fail "$config has no bench mc_$cell"
    }
    set text [char::read_text $config "study: no sign-off configuration $config"]
    append text "\n# CHOICE OF STEP\n"
    foreach step $steps {
        set bench [choose_bench $cell $step]
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ncell = \"$cell\"\n"
        append text "command = \"[mc_command [dict get $commands mc_$cell] $period $step]\"\n"
        append text "\n\[\[spec\]\]\nname = \"${bench}_delay_ps\"\nfigure = \"$bench.delay_ps\"\n"
        append text "about = \"sigma of the worst delay over the walk, step $step\"\nunit = \"ps\"\n"
        append text "samples = $samples\ncorners = \[\"tt\"\]\nstatistic = \"sigma\"\nstretch = true\n"
    }
    return $text
}

proc study::choose_bench {cell step} {
    return choose_${cell}_$step
}

# CHOICE FILE
proc study::read_choice {path} {
    set lines [split [char::read_text $path "study: no choice file $path; run make mc-choose"] \n]
    if {![string match "# generated by study/mc/choose.tcl*" [lindex $lines 0]]} {
        fail "$path does not begin with the line of its generator"
    }
    set choice [dict create]
    foreach line $lines {
        foreach {key pattern} {period {^period (\S+) ns, } step {^pick (\S+)$}} {
            if {[regexp $pattern $line -> value]} {
                if {[dict exists $choice $key]} {
                    fail "$path gives its $key twice"
                }
                dict set choice $key $value
            }
        }
    }
    foreach key {period step} {
        if {![dict exists $choice $key]} {
            fail "$path gives no $key"
        }
    }
    if {![char::is_number [dict get $choice period]]} {
        fail "$path: period '[dict get $choice period]' is not a number of ns"
    }
    spice_value [dict get $choice step]
    return $choice
}

# The Monte Carlo bench of CELL in CONFIG must run at the period and step of
# its choice file.
proc study::check_choice {config cell choice_path} {
    set commands [bench_commands $config]
    if {![dict exists $commands mc_$cell]} {
        fail "$config has no bench mc_$cell"
    }
    set settings [mc_settings [dict get $commands mc_$cell]]
    set choice [read_choice $choice_path]
    if {[dict get $settings period] != [dict get $choice period] || [dict get $settings step] ne [dict get $choice step]} {
        fail "mc_$cell of $config runs at --period [dict get $settings period] --max-step [dict get $settings step],\
            but $choice_path chose [dict get $choice period] and [dict get $choice step]"
    }
    return $settings
}

# one line a candidate, under a line of column names
proc study::candidate_table {candidates} {
    set text ""
    set rows [list {step edge_% level_mV spread_ps sigma_ps cpu_s verdict}]
    foreach candidate $candidates {
        set verdict [dict get $candidate verdict]
        if {[llength [dict get $candidate reasons]]} {
            append verdict " ([join [dict get $candidate reasons] {, }])"
        }
        lappend rows [list [dict get $candidate step] [format %.3f [expr {100.0 * [dict get $candidate edge]}]] \
            [format %.2f [expr {1e3 * [dict get $candidate level]}]] [format %.3f [dict get $candidate spread]] \
            [format %.3f [dict get $candidate sigma]] [format %.2f [dict get $candidate cpu]] $verdict]
    }
    set widths [lrepeat [llength [lindex $rows 0]] 0]
    foreach row $rows {
        set i 0
        foreach field $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $field])}]
            incr i
        }
    }
    foreach row $rows {
        set line ""
        foreach field [lrange $row 0 end-1] width [lrange $widths 0 end-1] {
            append line [format "%-*s  " $width $field]
        }
        append text "$line[lindex $row end]\n"
    }
    return $text
}

# candidates: dicts with step, edge, level, spread, sigma, cpu and verdict
proc study::choice_text {cell nominal period reference candidates pick run} {
    variable choose_seeds
    variable choose_samples
    set worst [dict get $period worst]
    set text "# generated by study/mc/choose.tcl from the runs in [project_path [dict get $run folder]]\n"
    append text "cell $cell\n"
    if {$worst eq ""} {
        append text "period [dict get $period period] ns, the study's own, kept for a raw cell\n"
    } else {
        append text "period [dict get $period period] ns, set by the largest settle time of the nominal run at ss\n"
        append text "settle [format %.1f [dict get $worst settle]] ps, transition [dict get $worst index]\
            ([dict get $worst from] to [dict get $worst to]), [dict get $worst output], [project_path $nominal]\n"
    }
    append text "reference [dict get $run reference]\n"
    append text "seeds 1 to $choose_seeds at tt, sigma of $choose_samples samples\n\n"
    append text [candidate_table $candidates]
    set chosen ""
    foreach candidate $candidates {
        if {[dict get $candidate step] eq $pick} {
            set chosen $candidate
        }
    }
    if {$chosen eq ""} {
        fail "the pick $pick is none of the candidates"
    }
    append text "\npick $pick\n"
    append text "cpu [format %.2f [dict get $chosen cpu]] s a sample at the pick, the mean of $choose_samples\n"
    append text "cpu [format %.0f [dict get $run cpu]] s for the whole choice\n"
    append text "run [dict get $run commit]\n"
    append text "machine [dict get $run machine]\n"
    return $text
}

# RUN AND MACHINE
proc study::run_commit {} {
    variable root
    if {[catch {exec -ignorestderr git -C $root rev-parse --short HEAD} commit]} {
        fail "git names no commit of $root"
    }
    if {[catch {exec -ignorestderr git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "git status fails in $root"
    }
    if {$changes ne ""} {
        return "commit $commit, with local changes"
    }
    return "commit $commit"
}

proc study::machine {} {
    set text [char::read_text /proc/cpuinfo "study: no /proc/cpuinfo"]
    set cores [regexp -all -line {^processor\s*:} $text]
    if {!$cores || ![regexp -line {^model name\s*:\s*(.*\S)\s*$} $text -> model]} {
        fail "/proc/cpuinfo names no processor"
    }
    return "$cores cores, $model"
}

# CPU seconds of this process and every child that it has waited for
proc study::cpu_seconds {} {
    set text [char::read_text /proc/self/stat "study: no /proc/self/stat"]
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    if {[catch {exec -ignorestderr getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || [llength $fields] < 15} {
        fail "no CPU time read from /proc/self/stat"
    }
    return [expr {double([tcl::mathop::+ {*}[lrange $fields 11 14]]) / $ticks}]
}

# SIGNOFF
# signoff sim in OUT; 1 when it exits non-zero, with its output in OUT.log
proc study::signoff_sim {config benches corner samples jobs out} {
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not installed"
    }
    set arguments [list sim $config {*}$benches --corner $corner -j $jobs --out $out]
    if {$samples ne ""} {
        lappend arguments --samples $samples
    }
    file mkdir [file dirname $out]
    return [catch {exec signoff {*}$arguments > $out.log 2>@1}]
}

# A sample's header must set its seed to the sample's number, so that
# seeds pair up between the reference and a candidate.
proc study::check_seed {folder seed} {
    set path [file join $folder header.spice]
    set found [regexp -all -inline -line {^\s*\.option\s+seed\s*=\s*(\S+)\s*$} [char::read_text $path "study: no header $path"]]
    if {[llength $found] != 2 || [lindex $found 1] ne $seed} {
        fail "$path does not set seed $seed, once"
    }
}

proc study::sample_folder {out bench sample} {
    return [file join $out spec $bench tt_sample_$sample]
}

# MAIN
proc study::choose_usage {} {
    fail "usage: tclsh study/mc/choose.tcl CELL \[--config FILE\] \[--period NS\] \[--out DIR\] \[--jobs N\] \[--steps STEPS\] \[--choice FILE\]"
}

proc study::choose_main {arguments} {
    variable root
    variable config
    variable choose_steps
    variable choose_references
    variable choose_seeds
    variable choose_samples
    variable choose_nominal
    set start [cpu_seconds]
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        choose_usage
    }
    set out [file join $root build mc_choose $cell]
    set jobs 3
    set steps $choose_steps
    set choice [file join $root study mc choice_$cell.txt]
    set fixed ""
    foreach {flag value} [lrange $arguments 1 end] {
        switch -- $flag {
            --config {set config [file normalize $value]}
            --period {set fixed $value}
            --out {set out $value}
            --jobs {set jobs $value}
            --steps {set steps [split $value ,]}
            --choice {set choice $value}
            default {choose_usage}
        }
        if {$value eq ""} {
            choose_usage
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs '$jobs' is not a positive count"
    }
    foreach step $steps {
        spice_value $step
    }
    set out [file normalize $out]
    set commands [bench_commands $config]
    foreach bench [list study_$cell mc_$cell] {
        if {![dict exists $commands $bench]} {
            fail "$config has no bench $bench"
        }
    }

    # period from the nominal run at ss; a raw cell keeps the study's
    # period, because its creep is what the study measures
    if {$fixed eq ""} {
        set nominal_out [file join $out nominal_ss]
        if {[signoff_sim $config study_$cell ss "" 1 $nominal_out]} {
            fail "signoff sim of study_$cell at ss failed; see $nominal_out.log"
        }
        set nominal [file join $nominal_out spec study_$cell ss study.csv]
        set period [settle_period [nominal_settles $nominal $cell $choose_nominal]]
    } else {
        if {![char::is_number $fixed] || $fixed <= 0} {
            fail "--period '$fixed' is not a positive number of ns"
        }
        set nominal ""
        set period [dict create period $fixed worst ""]
    }
    set period_ns [dict get $period period]

    # reference at 1 ps, or 2 ps where 1 ps stops with 'Timestep too small'
    set all_steps [concat $choose_references $steps]
    set generated [file join $out choose.toml]
    file mkdir $out
    set handle [open $generated.part w]
    puts -nonewline $handle [choose_config $config $cell $period_ns $all_steps $choose_samples]
    close $handle
    file rename -force $generated.part $generated
    set reference ""
    foreach step $choose_references {
        set bench [choose_bench $cell $step]
        set reference_out [file join $out reference_$step]
        if {![signoff_sim $generated $bench tt $choose_seeds [expr {min($jobs, $choose_seeds)}] $reference_out]} {
            set reference $step
            break
        }
        set small 0
        for {set seed 1} {$seed <= $choose_seeds} {incr seed} {
            set folder [sample_folder $reference_out $bench $seed]
            if {[file exists [file join $folder study.csv]]} {
                continue
            }
            set log [file join $folder study ngspice.log]
            if {![file readable $log] || ![regexp -nocase {timestep too small} [char::read_text $log ""]]} {
                fail "signoff sim of the reference at $step failed in seed $seed, not with 'Timestep too small'; see $reference_out.log"
            }
            set small 1
        }
        if {!$small} {
            fail "signoff sim of the reference at $step failed, though every seed wrote its CSV; see $reference_out.log"
        }
    }
    if {$reference eq ""} {
        fail "every reference step ([join $choose_references {, }]) stops with 'Timestep too small'"
    }
    set references {}
    for {set seed 1} {$seed <= $choose_seeds} {incr seed} {
        set folder [sample_folder $reference_out [choose_bench $cell $reference] $seed]
        check_seed $folder $seed
        check_grid [deck_times [file join $folder study deck.sp] $period_ns $reference] $all_steps
        lappend references [sample_figures $folder $cell $period_ns $reference $seed]
    }

    # candidates, 50 samples each
    set candidates_out [file join $out candidates]
    set benches [lmap step $steps {choose_bench $cell $step}]
    if {[signoff_sim $generated $benches tt $choose_samples $jobs $candidates_out]} {
        fail "signoff sim of the candidates failed; see $candidates_out.log"
    }
    set values [read_values [file join $candidates_out spec values.csv]]
    set candidates {}
    foreach step $steps bench $benches {
        set samples {}
        for {set sample 1} {$sample <= $choose_samples} {incr sample} {
            set folder [sample_folder $candidates_out $bench $sample]
            check_seed $folder $sample
            check_grid [deck_times [file join $folder study deck.sp] $period_ns $step] $all_steps
            lappend samples [sample_figures $folder $cell $period_ns $step $sample]
        }
        set worsts [lmap sample $samples {
            if {[dict get $sample worst] eq ""} {
                fail "sample of $bench has no worst delay"
            }
            dict get $sample worst
        }]
        set sigma [sigma $worsts]
        set row ${bench}_delay_ps
        set where "tt, sigma of $choose_samples samples"
        if {![dict exists $values $row $where]} {
            fail "$candidates_out/spec/values.csv has no $row at '$where'"
        }
        if {abs([dict get $values $row $where] - $sigma) > 0.005} {
            fail "signoff gives $row as [dict get $values $row $where] ps, the samples' CSVs $sigma ps"
        }
        set judged [judge $references [lrange $samples 0 [expr {$choose_seeds - 1}]] $sigma [dict exists $study::raw_cells $cell]]
        dict set judged step $step
        dict set judged cpu [mean [lmap sample $samples {dict get $sample cpu}]]
        lappend candidates $judged
    }
    if {[catch {pick [lmap candidate $candidates {list [dict get $candidate step] [dict get $candidate verdict]}]} pick]} {
        fail "[string range $pick 7 end]:\n[candidate_table $candidates]"
    }

    set run [dict create folder $out reference $reference cpu [expr {[cpu_seconds] - $start}] \
        commit [run_commit] machine [machine]]
    set text [choice_text $cell $nominal $period $reference $candidates $pick $run]
    set handle [open $choice.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $choice.part $choice
    return "$text\nstudy: wrote [project_path $choice]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::choose_main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
