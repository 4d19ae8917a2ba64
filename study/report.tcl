set here [file dirname [file normalize [info script]]]
source [file join $here study.tcl]
package require json
package require sha256

namespace eval study {
    variable config [file join $root signoff hv.toml]
    variable raw_config [file join $root signoff adders.toml]

    # figures of a bench's CSV, with their unit and whether a CSV holds one or rows
    variable csv_figures {
        cell {"" once} corner {"" once} vdd {V once} temp {C once} period {ns once}
        window {ns once} ramp {ns once} max_step {"" once} sequence {"" once} folder {"" once}
        expected {"" rows} level {V rows} operating_point {V rows} delay {ps rows} miss {"" rows}
        settle {ps rows} energy {fJ rows} load_energy {fJ rows} creep {fJ rows} static_power {uW rows}
        high_level {V rows} low_level {V rows} worst_delay {ps once} misses {"" once}
        switching_energy {fJ once} load_energy_mean {fJ once} creep_mean {fJ once} creep_max {fJ once}
        static_power_mean {uW once} rate {MHz once} average_power {uW once}
        power_delay_product {fJ once} area {um2 once} width {um once} height {um once}
        transistors {"" once} cpu {s once} threshold {V once} margin {"% of VDD" rows} node {V rows}
    }
    variable text_figures {cell corner max_step sequence folder miss}
}

# BENCH CSV
# study::write_csv's quoting: a field with a comma or a quote is quoted,
# its quotes doubled
proc study::csv_fields {line} {
    # A line without quotes is split at its commas, because the expressions
    # below take some 0.1 ms a line, too slow for thousands of sample CSVs.
    if {[string first \" $line] < 0} {
        return [split $line ,]
    }
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
        } else {
            return -code error "garbled"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# rows of a bench's CSV, with their line numbers
proc study::read_csv {path} {
    variable csv_figures
    variable text_figures
    set text [char::read_text $path "study: no CSV $path; the bench was cut short"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "figure,index,from,to,output,value,unit"} {
        fail "$path line 1 is not the CSV's column header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 7} {
            fail "$path line $number: garbled row '$line'"
        }
        lassign $fields figure index from to output value unit
        if {![dict exists $csv_figures $figure]} {
            fail "$path line $number: unknown figure '$figure'"
        }
        if {$unit ne [lindex [dict get $csv_figures $figure] 0]} {
            fail "$path line $number: $figure in '$unit', not '[lindex [dict get $csv_figures $figure] 0]'"
        }
        if {$figure ni $text_figures && ![char::is_number $value] && !($figure eq "settle" && $value eq "never")} {
            fail "$path line $number: $figure reads '$value', not a number"
        }
        if {$index ne "" && ![string is digit -strict $index]} {
            fail "$path line $number: garbled index '$index'"
        }
        lappend rows [list $number {*}$fields]
    }
    return $rows
}

# The figures of one bench's CSV, in the form that study::figures returns,
# for CELL at CORNER in FOLDER.
proc study::bench_figures {folder cell corner} {
    variable csv_figures
    set path [file join $folder study.csv]
    set once [dict create]
    set expected [dict create]
    set levels {}
    set ops [dict create]
    set delays {}
    set misses {}
    set energies [dict create]
    set statics {}
    set high [dict create]
    set low [dict create]
    set margins [dict create]
    foreach row [read_csv $path] {
        lassign $row number figure index from to output value unit
        if {[lindex [dict get $csv_figures $figure] 1] eq "once"} {
            if {[dict exists $once $figure]} {
                fail "$path line $number: $figure is written twice"
            }
            dict set once $figure $row
            continue
        }
        switch -- $figure {
            expected {
                if {$value ni {0 1}} {
                    fail "$path line $number: expected value '$value' is not 0 or 1"
                }
                dict set expected $to $output $value
            }
            level {lappend levels [dict create period $index vector $to output $output level $value]}
            operating_point {dict set ops $to $output $value}
            delay {
                lappend delays [dict create index $index from $from to $to output $output \
                    delay [expr {1e-12 * $value}]]
            }
            miss {
                set reasons [lmap reason [split $value ";"] {string trim $reason}]
                lappend misses [dict create index $index from $from to $to reasons $reasons]
            }
            energy - load_energy - creep {dict set energies $index $figure [expr {1e-15 * $value}]}
            static_power {lappend statics [dict create period $index vector $to power [expr {1e-6 * $value}]]}
            high_level - low_level {
                dict set [expr {$figure eq "high_level" ? "high" : "low"}] $output \
                    [dict create level $value period $index vector $to]
            }
            margin {
                if {[dict exists $margins $to]} {
                    fail "$path line $number: the margin of $to is written twice"
                }
                dict set margins $to [dict create margin $value period $index output $output]
            }
        }
    }

    # whole, and this folder's own
    foreach name {cell corner vdd temp period window ramp max_step sequence folder misses switching_energy
            load_energy_mean creep_mean creep_max static_power_mean rate average_power area width height
            transistors cpu} {
        if {![dict exists $once $name]} {
            fail "$path lacks figure $name; the bench was cut short"
        }
    }
    lassign [lmap name {cell corner folder} {lindex [dict get $once $name] 6}] found_cell found_corner found_folder
    if {$found_cell ne $cell || $found_corner ne $corner} {
        fail "$path holds $found_cell at $found_corner, not $cell at $corner"
    }
    if {$found_folder ne [file normalize $folder]} {
        fail "$path was written in $found_folder, not in this folder"
    }
    spice_value [lindex [dict get $once max_step] 6]
    set outputs [lsort [dict keys [lindex [dict values $expected] 0]]]
    if {![llength $outputs]} {
        fail "$path lacks the expected values; the bench was cut short"
    }
    set transitions [dict size $energies]
    dict for {index parts} $energies {
        if {[dict size $parts] != 3} {
            fail "$path lacks part of the energy of transition $index"
        }
    }
    set vectors [expr {$transitions + 1}]
    foreach {name count wanted} [list level [llength $levels] [expr {$vectors * [llength $outputs]}] \
            static_power [llength $statics] $vectors high_level [dict size $high] [llength $outputs] \
            low_level [dict size $low] [llength $outputs] \
            miss [llength $misses] [lindex [dict get $once misses] 6]] {
        if {$count != $wanted} {
            fail "$path holds $count $name rows, not $wanted"
        }
    }
    if {![llength $delays] && ![dict exists $once worst_delay]} {
        set worst ""
    } elseif {[dict exists $once worst_delay] && [dict exists $once power_delay_product]} {
        lassign [dict get $once worst_delay] - - index from to output value
        set worst [dict create index $index from $from to $to output $output delay [expr {1e-12 * $value}]]
    } else {
        fail "$path lacks its worst delay or power-delay product"
    }

    # the bench's own worst delay, which must be the largest of its delays
    set largest ""
    foreach delay $delays {
        if {$largest eq "" || [dict get $delay delay] > $largest} {
            set largest [dict get $delay delay]
        }
    }
    if {$worst ne "" && $largest eq ""} {
        fail "$path names a worst delay but holds no delay"
    }
    if {$worst ne "" && abs([dict get $worst delay] - $largest) > 1e-15} {
        fail "$path: worst delay [format %.2f [expr {1e12 * [dict get $worst delay]}]] ps is not the largest delay,\
            [format %.2f [expr {1e12 * $largest}]] ps"
    }

    set levels [lmap row $levels {
        set vector [dict get $row vector]
        set output [dict get $row output]
        if {![dict exists $expected $vector $output] || ![dict exists $ops $vector $output]} {
            fail "$path lacks the expected value or operating point of $output at $vector"
        }
        dict set row value [dict get $expected $vector $output]
    }]
    # a raw cell's threshold and a margin for every vector, or neither
    set threshold [expr {[dict exists $once threshold] ? [lindex [dict get $once threshold] 6] : ""}]
    set wanted [expr {$threshold eq "" ? 0 : [dict size $ops]}]
    if {[dict size $margins] != $wanted} {
        fail "$path holds [dict size $margins] margin rows, not $wanted"
    }
    set result [dict create levels $levels high $high low $low ops $ops delays $delays worst $worst \
        misses $misses statics $statics outputs $outputs transitions $transitions \
        threshold $threshold margins $margins]
    foreach {key name scale} {switching switching_energy 1e-15 load_energy load_energy_mean 1e-15
            creep creep_mean 1e-15 creep_max creep_max 1e-15 static static_power_mean 1e-6
            rate rate 1e6 average average_power 1e-6 pdp power_delay_product 1e-15} {
        if {[dict exists $once $name]} {
            dict set result $key [expr {$scale * [lindex [dict get $once $name] 6]}]
        }
    }
    foreach name {cell corner vdd temp period window ramp max_step sequence folder area width height
            transistors cpu} {
        dict set result $name [lindex [dict get $once $name] 6]
    }
    return $result
}

# SIGNOFF'S VALUES
# [[WANTED]] entries of a configuration and the files it includes, each a
# dict of its keys: a string unquoted, a list of strings as a Tcl list, any
# other value as written. Every entry must give the KEYS.
proc study::config_entries {path wanted keys} {
    variable root
    set lines [split [char::read_text $path "study: no sign-off configuration $path"] \n]
    set entries {}
    set table ""
    set includes {}
    set entry [dict create]
    lappend lines {[end]}   ;# closes the last table
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> next]} {
            if {$table eq $wanted} {
                foreach key $keys {
                    if {![dict exists $entry $key]} {
                        fail "$path: a \[\[$wanted\]\] row lacks its [join $keys { or }]"
                    }
                }
                lappend entries $entry
            }
            set table $next
            set entry [dict create]
            continue
        }
        if {$table eq "" && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^\[?\s*("[^"]*"\s*,?\s*)*\]?$} $value]} {
                fail "$path: garbled include '$value'"
            }
            foreach {- file} [regexp -all -inline {"([^"]*)"} $value] {
                lappend includes $file
            }
        }
        if {$table eq $wanted && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                set value $text
            } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
                set value [lmap {- item} [regexp -all -inline {"([^"]*)"} $items] {set item}]
            }
            dict set entry $key $value
        }
    }
    foreach file $includes {
        lappend entries {*}[config_entries [file join $root $file] $wanted $keys]
    }
    return $entries
}

proc study::spec_entries {path} {
    return [config_entries $path spec {name figure}]
}

# the same rows as {name figure}
proc study::spec_rows {path} {
    return [lmap entry [spec_entries $path] {list [dict get $entry name] [dict get $entry figure]}]
}

# values.csv as row -> corner -> value
proc study::read_values {path} {
    set lines [split [string trimright [char::read_text $path "study: no $path; signoff did not finish the run"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path line 1 is not signoff's column header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5 || ![char::is_number [lindex $fields 2]]} {
            fail "$path line $number: garbled row '$line'"
        }
        lassign $fields row where value
        if {[dict exists $values $row $where]} {
            fail "$path lists $row at $where twice"
        }
        dict set values $row $where $value
    }
    return $values
}

# Half a unit of the last digit that FORMAT prints of VALUE.
proc study::half_unit {format value} {
    if {[regexp {^%\.(\d+)f$} $format -> places]} {
        return [expr {0.5 * 10.0 ** -$places}]
    }
    if {[regexp {^%\.(\d+)g$} $format -> digits]} {
        if {$value == 0} {
            return 0.0
        }
        return [expr {0.5 * 10.0 ** (floor(log10(abs($value))) - $digits + 1)}]
    }
    error "study: no rounding known for format $format"
}

# Each figure that the bench printed for signoff, from its CSV: value,
# the CSV's rounding and the printed rounding (signoff_lines).
proc study::printed_figures {figures} {
    set vdd [dict get $figures vdd]
    set highs [lmap row [dict values [dict get $figures high]] {dict get $row level}]
    set lows [lmap row [dict values [dict get $figures low]] {dict get $row level}]
    set level_unit [expr {100.0 * [half_unit %.4f 1] / $vdd}]
    set result [dict create misses [list [llength [dict get $figures misses]] 0 %.0f] \
        high_pct [list [expr {100.0 * [tcl::mathfunc::min {*}$highs] / $vdd}] $level_unit %.3f] \
        low_pct [list [expr {100.0 * [tcl::mathfunc::max {*}$lows] / $vdd}] $level_unit %.3f]]
    if {[dict get $figures worst] ne ""} {
        set delay [expr {1e12 * [dict get $figures worst delay]}]
        dict set result delay_ps [list $delay [half_unit %.2f $delay] %.2f]
    }
    foreach {name key scale} {pdp_fj pdp 1e15 energy_fj switching 1e15 load_energy_fj load_energy 1e15
            static_uw static 1e6 power_uw average 1e6} {
        if {[dict exists $figures $key]} {
            set value [expr {$scale * [dict get $figures $key]}]
            dict set result $name [list $value [half_unit %.5g $value] %.4g]
        }
    }
    if {[dict exists $figures threshold] && [dict get $figures threshold] ne ""} {
        set threshold [dict get $figures threshold]
        dict set result threshold_v [list $threshold [half_unit %.4f $threshold] %.4f]
        dict for {vector row} [dict get $figures margins] {
            set margin [dict get $row margin]
            dict set result margin_${vector}_pct [list $margin [half_unit %.3f $margin] %.3f]
        }
    }
    return $result
}

# Every [[spec]] row of the bench must record, at this corner, the figure
# that the bench's CSV gives, within the rounding of both.
proc study::check_values {path values rows figures} {
    set cell [dict get $figures cell]
    set corner [dict get $figures corner]
    set printed [printed_figures $figures]
    set checked 0
    foreach row $rows {
        lassign $row name figure
        if {![regexp "^study_${cell}\\.(.+)\$" $figure -> key]} {
            continue
        }
        incr checked
        set recorded [expr {[dict exists $values $name $corner] ? [dict get $values $name $corner] : ""}]
        if {![dict exists $printed $key]} {
            if {$recorded ne ""} {
                fail "$path records $name at $corner as $recorded, but the bench's CSV gives no $key"
            }
            continue
        }
        if {$recorded eq ""} {
            fail "$path has no row $name at $corner; the run is not whole"
        }
        lassign [dict get $printed $key] value rounding format
        set allowed [expr {$rounding + max([half_unit $format $value], [half_unit $format $recorded]) + 1e-9 * abs($value)}]
        if {abs($recorded - $value) > $allowed} {
            fail "$path records $name at $corner as $recorded, but [file join [dict get $figures folder] study.csv]\
                gives [format $format $value]; the folder is not this run's"
        }
    }
    if {!$checked} {
        fail "no \[\[spec\]\] row names a figure of study_$cell"
    }
}

# RUN FOLDERS
# A sign-off run counts only whole and on the current build.
proc study::check_signoff_run {dir} {
    variable root
    set path [project_path [file join $dir report.json]]
    if {[catch {json::json2dict [char::read_text [file join $dir report.json] "study: no $path"]} report] ||
            [catch {dict get $report verdict} verdict]} {
        fail "$path does not parse as signoff's report"
    }
    if {$verdict eq "PARTIAL"} {
        fail "$path is of a PARTIAL run (--only or --early); the study reads only a whole run"
    }

    # A run with --only that fails says FAIL, not PARTIAL, so the checks left
    # out are read from not_run.
    if {[catch {dict get $report not_run} skipped]} {
        fail "$path does not say which checks were not run"
    }
    if {[llength $skipped]} {
        fail "$path is of a run that left out [join $skipped {, }]; the study reads only a whole run"
    }
    if {[catch {dict get $report checks spec} spec] || ![dict exists $spec status]} {
        fail "$path holds no spec check"
    }
    if {[catch {dict get $report inputs} inputs] || ![dict size $inputs]} {
        fail "$path lists no inputs"
    }
    dict for {file hash} $inputs {
        set local [file join $root $file]
        if {![file isfile $local]} {
            fail "$file, an input of $path, is gone; the run is not of the current build"
        }
        if {[sha2::sha256 -hex -file $local] ne $hash} {
            fail "$file has changed since the run of $path; the run is not of the current build"
        }
    }
    set version [expr {[dict exists $report version] ? " [dict get $report version]" : ""}]
    return [dict create source "the sign-off run [project_path $dir] (signoff$version, verdict $verdict)" \
        report $report]
}

# The files that study/run.tcl sources, itself included: the bench's own
# code and no more, so that a change to the report or the characteriser
# leaves a run standing.
proc study::bench_sources {} {
    variable root
    set sources {}
    foreach file {study/run.tcl study/bench.tcl study/measure.tcl study/mismatch.tcl
            char/measure.tcl char/library.tcl char/deck.tcl char/pool.tcl} {
        lappend sources [file join $root $file]
    }
    return $sources
}

# signoff's inputs hold no bench code, so a bench CSV older than the
# bench's sources or its sequence is of an earlier bench.
proc study::check_bench_age {csv {sequence_file ""}} {
    variable root
    variable sequence
    if {$sequence_file eq ""} {
        set sequence_file $sequence
    }
    set sources [concat [bench_sources] [list $sequence_file]]
    foreach source $sources {
        if {[file mtime $csv] < [file mtime $source]} {
            fail "[project_path $csv] is older than [project_path $source]; the run is not of the current bench"
        }
    }
}

# The configuration, cells and corners of the library's study (hv) or of
# the raw cells' (raw)
proc study::config_part {which} {
    switch -- $which {
        hv {
            variable config
            variable cells
            variable corners
            return [dict create config $config cells $cells corners $corners mc_cells $cells mc_corners $corners]
        }
        raw {
            variable raw_config
            variable raw_study_cells
            variable raw_corners
            variable raw_mc_corners
            variable raw_mc_cells
            return [dict create config $raw_config cells $raw_study_cells corners $raw_corners mc_cells $raw_mc_cells \
                mc_corners $raw_mc_corners]
        }
    }
    fail "no study part '$which'"
}

# DIR holds report.json and every bench, or one signoff sim folder for
# each cell and corner, named CELL_CORNER; results as {cell corner figures}
proc study::read_run {dir {part ""}} {
    if {$part eq ""} {
        set part [config_part hv]
    }
    dict with part {}
    if {![file isdirectory $dir]} {
        fail "no run folder $dir"
    }
    set dir [file normalize $dir]
    set rows [spec_rows $config]
    set signoff [file exists [file join $dir report.json]]
    if {$signoff} {
        set checked [check_signoff_run $dir]
        set source [dict get $checked source]
        set values_path [file join $dir spec values.csv]
        set values [read_values $values_path]
    } else {
        set source "the signoff sim runs under [project_path $dir] (not a sign-off)"
    }
    set results {}
    foreach cell $cells {
        foreach corner $corners {
            set run $dir
            if {!$signoff} {
                set run [file join $dir ${cell}_$corner]
                if {![file isdirectory $run]} {
                    fail "no run folder $run"
                }
                set values_path [file join $run spec values.csv]
                set values [read_values $values_path]
            }
            set folder [file join $run spec study_$cell $corner]
            if {![file isdirectory $folder]} {
                fail "no bench folder $folder"
            }
            set figures [bench_figures $folder $cell $corner]
            check_bench_age [file join $folder study.csv]
            check_values $values_path $values $rows $figures
            if {$corner eq "tt" && $cell in $mc_cells} {
                check_walk_holds $cell $figures
            }
            lappend results [list $cell $corner $figures]
        }
    }

    # one bench for every cell and corner
    set first [lindex $results 0 2]
    foreach result [lrange $results 1 end] {
        lassign $result cell corner figures
        foreach name {period window ramp max_step sequence transitions} {
            if {[dict get $figures $name] ne [dict get $first $name]} {
                fail "$cell at $corner ran with $name [dict get $figures $name], the others with [dict get $first $name]"
            }
        }
    }

    # The Monte Carlo samples are drawn only in a whole sign-off run.
    if {$signoff} {
        set mc [mc_run $dir [dict get $checked report] $values_path $values $part]
    } else {
        set mc [dict create none "the runs under [project_path $dir] are signoff sim runs of the nominal benches,\
            and only a whole signoff run draws the Monte Carlo samples"]
    }
    return [dict create source $source results $results mc $mc]
}

# MONTE CARLO
namespace eval study {
    variable walk_worst 4   ;# worst transitions of the nominal run that a walk holds
    variable walks {}       ;# cell -> walk, in place of study/mc/CELL.txt
    variable png_signature "\x89PNG\r\n\x1a\n"
}

proc study::walk_file {cell} {
    variable root
    variable walks
    if {[dict exists $walks $cell]} {
        return [dict get $walks $cell]
    }
    return [file join $root study mc $cell.txt]
}

# The walk of CELL must still hold the worst transitions of the nominal run
# at tt, from which study/mc/walk.tcl chose it.
proc study::check_walk_holds {cell figures} {
    variable walk_worst
    set path [walk_file $cell]
    set worst [worst_transitions [dict get $figures delays] $walk_worst]
    set lacks [walk_lacks [read_sequence $path 3] $worst]
    if {[llength $lacks]} {
        fail "[project_path $path] lacks [join [lmap edge $lacks {join $edge { to }}] {, }], of the $walk_worst worst\
            transitions of $cell at tt in [project_path [dict get $figures folder]]; write it again with study/mc/walk.tcl"
    }
}

# The section, file and *_mm variables that a sample's mismatch.txt names
# (study::write_section), as {header file section includes variables}
proc study::read_mismatch {path} {
    set name [project_path $path]
    set text [char::read_text $path "study: no $name; the sample was cut short"]
    set found [dict create includes {} variables {}]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[regexp {^(header|file|section) (\S.*)$} $line -> key value]} {
            if {[dict exists $found $key]} {
                fail "$name line $number names a second $key"
            }
            dict set found $key $value
        } elseif {[regexp {^include (\S.*)$} $line -> value]} {
            dict lappend found includes $value
        } elseif {[regexp {^variable (\S+) (\S+)$} $line -> variable value]} {
            if {[dict exists $found variables $variable]} {
                fail "$name line $number names variable $variable a second time"
            }
            dict set found variables $variable $value
        } else {
            fail "$name line $number: garbled line '$line'"
        }
    }
    if {![dict exists $found section]} {
        fail "$name names no section; the sample was cut short"
    }
    if {![dict size [dict get $found variables]]} {
        fail "$name names no variable; the sample was cut short"
    }
    return $found
}

# SAMPLES
# One sample folder of a bench run under mismatch, as {sample folder cell
# corner period window max_step sequence transitions misses delay cpu section
# variables edges levels}. The delay is the sample's worst, in ps, and empty
# only where a sample with misses timed no transition. edges: {index from to
# output} -> ps; levels: {period vector output} -> V
proc study::mc_sample {folder cell corner number} {
    variable csv_figures
    set path [file join $folder study.csv]
    if {![file isfile $path]} {
        fail "[project_path $folder] holds no study.csv; sample $number of $cell at $corner was cut short (see its command.log)"
    }
    set once [dict create]
    set outputs {}
    set periods [dict create]
    set delays {}
    set edges [dict create]
    set levels [dict create]
    set missed 0
    foreach row [read_csv $path] {
        lassign $row line figure index from to output value
        if {[lindex [dict get $csv_figures $figure] 1] eq "once"} {
            if {[dict exists $once $figure]} {
                fail "$path line $line: $figure is written twice"
            }
            dict set once $figure $value
            continue
        }
        switch -- $figure {
            expected {
                if {$output ni $outputs} {
                    lappend outputs $output
                }
            }
            level {
                if {$index eq ""} {
                    fail "$path line $line: a level row without its period"
                }
                dict lappend periods [scan $index %d] $output
                set key [list $index $to $output]
                if {[dict exists $levels $key]} {
                    fail "$path line $line: level [join $key { }] is written twice"
                }
                dict set levels $key $value
            }
            delay {
                set key [list $index $from $to $output]
                if {[dict exists $edges $key]} {
                    fail "$path line $line: delay [join $key { }] is written twice"
                }
                dict set edges $key $value
                lappend delays $value
            }
            miss {incr missed}
        }
    }

    # whole, and this folder's own
    foreach name {cell corner period window max_step sequence folder misses cpu} {
        if {![dict exists $once $name]} {
            fail "$path lacks figure $name; sample $number was cut short"
        }
    }
    if {[dict get $once cell] ne $cell || [dict get $once corner] ne $corner} {
        fail "$path holds [dict get $once cell] at [dict get $once corner], not $cell at $corner"
    }
    if {[dict get $once folder] ne [file normalize $folder]} {
        fail "$path was written in [dict get $once folder], not in this folder"
    }
    set misses [dict get $once misses]
    if {![string is digit -strict $misses] || $misses != $missed} {
        fail "$path counts $misses misses but holds $missed miss rows"
    }
    set count [dict size $periods]
    if {!$count || ![llength $outputs]} {
        fail "$path lacks its levels or expected values; sample $number was cut short"
    }
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $periods $k] || [lsort [dict get $periods $k]] ne [lsort $outputs]} {
            fail "$path lacks the levels of period $k; sample $number was cut short"
        }
    }

    # the sample's own worst delay, which must be the largest of its delays
    set largest ""
    foreach delay $delays {
        if {$largest eq "" || $delay > $largest} {
            set largest $delay
        }
    }
    if {[dict exists $once worst_delay]} {
        set worst [dict get $once worst_delay]
        if {$largest eq ""} {
            fail "$path names a worst delay but holds no delay"
        }
        if {abs($worst - $largest) > 1e-9} {
            fail "$path: worst delay [format %.2f $worst] ps is not the largest delay, [format %.2f $largest] ps"
        }
    } elseif {$largest ne "" || !$misses} {
        fail "$path lacks figure worst_delay; sample $number was cut short"
    } else {
        set worst ""
    }

    set section [read_mismatch [file join $folder mismatch.txt]]
    set sample [dict create sample $number folder [file normalize $folder] cell $cell corner $corner \
        transitions [expr {$count - 1}] misses $misses delay $worst edges $edges levels $levels]
    foreach name {period window max_step sequence cpu} {
        dict set sample $name [dict get $once $name]
    }
    return [dict merge $sample [dict create section [dict get $section section] variables [dict get $section variables]]]
}

# Samples 1 to COUNT of CELL at CORNER in the bench folder DIR (or as many
# as it holds, where COUNT is empty). Every sample must name the same
# settings, sequence and mismatch section, and simulate its whole sequence.
proc study::mc_bench {dir cell corner {count ""}} {
    variable root
    if {![file isdirectory $dir]} {
        fail "no Monte Carlo bench folder [project_path $dir]"
    }
    set numbers {}
    foreach folder [glob -nocomplain -directory $dir -types d ${corner}_sample_*] {
        if {![regexp {_sample_([1-9][0-9]*)$} [file tail $folder] -> number]} {
            fail "[project_path $folder] is no sample folder of signoff's"
        }
        lappend numbers $number
    }
    set numbers [lsort -integer $numbers]
    set found [expr {$count eq "" ? "" : ", not the row's $count"}]
    if {$count eq ""} {
        set count [llength $numbers]
    }
    if {!$count} {
        fail "[project_path $dir] holds no sample at $corner"
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {$k ni $numbers} {
            fail "no sample folder [project_path [file join $dir ${corner}_sample_$k]]"
        }
    }
    if {[llength $numbers] != $count} {
        fail "[project_path $dir] holds [llength $numbers] sample folders at $corner$found"
    }
    set samples [lmap number $numbers {mc_sample [file join $dir ${corner}_sample_$number] $cell $corner $number}]

    # one bench and one section for every sample
    set first [lindex $samples 0]
    foreach sample [lrange $samples 1 end] {
        foreach name {period max_step sequence section} {
            if {[dict get $sample $name] ne [dict get $first $name]} {
                fail "sample [dict get $sample sample] of $cell at $corner names $name [dict get $sample $name],\
                    sample [dict get $first sample] $name [dict get $first $name]"
            }
        }
        if {[lsort -stride 2 [dict get $sample variables]] ne [lsort -stride 2 [dict get $first variables]]} {
            fail "sample [dict get $sample sample] of $cell at $corner reads other mismatch variables than sample [dict get $first sample]"
        }
    }
    set sequence [file join $root [dict get $first sequence]]
    set transitions [expr {[llength [read_sequence $sequence 3]] - 1}]
    foreach sample $samples {
        if {[dict get $sample transitions] != $transitions} {
            fail "sample [dict get $sample sample] of $cell at $corner simulated [dict get $sample transitions] transitions,\
                but its sequence [dict get $first sequence] holds $transitions"
        }
        check_bench_age [file join [dict get $sample folder] study.csv] $sequence
    }
    return $samples
}

# STATISTICS
# yield, the samples with misses, and the mean and sigma (n - 1, as
# signoff's) of the worst delay over the functional samples
proc study::mc_statistics {samples} {
    set delays {}
    set missed {}
    set cpu 0.0
    foreach sample $samples {
        if {[dict get $sample misses]} {
            lappend missed [dict get $sample sample]
        } else {
            lappend delays [dict get $sample delay]
        }
        set cpu [expr {$cpu + [dict get $sample cpu]}]
    }
    set count [llength $delays]
    set result [dict create samples [llength $samples] functional $count missed $missed delays $delays \
        mean "" sigma "" reason "" cpu $cpu]
    if {!$count} {
        dict set result reason "no sample is functional"
        return $result
    }
    dict set result mean [mean $delays]
    if {$count < 2} {
        dict set result reason "only 1 sample is functional, and a sigma needs two"
        return $result
    }
    dict set result sigma [sigma $delays]
    return $result
}

# sample standard deviation, n-1, as signoff's sigma
proc study::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a sigma needs two samples or more, not $count"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# settings and statistics of a bench's samples at one corner, for a table
proc study::mc_part {samples} {
    set first [lindex $samples 0]
    set part [dict create]
    foreach name {cell corner period max_step sequence section variables} {
        dict set part $name [dict get $first $name]
    }
    return [dict merge $part [mc_statistics $samples]]
}

# SIGN-OFF RUN
# The Monte Carlo rows of BENCH in the configuration, by what they give:
# transitions and misses a sample, the delay's sigma and the yield
proc study::mc_rows {entries bench corners} {
    set rows [dict create]
    foreach entry $entries {
        set statistic [expr {[dict exists $entry statistic] ? [dict get $entry statistic] : "worst"}]
        switch -- [dict get $entry figure]/$statistic \
            $bench.transitions/worst {set key transitions} \
            $bench.misses/worst {set key misses} \
            $bench.delay_ps/sigma {set key sigma} \
            $bench.functional/mean {set key yield} \
            default {continue}
        if {[dict exists $rows $key]} {
            fail "two \[\[spec\]\] rows give the $key of $bench"
        }
        dict set rows $key $entry
    }
    foreach key {transitions misses sigma yield} {
        if {![dict exists $rows $key]} {
            fail "no \[\[spec\]\] row gives the $key of $bench"
        }
    }
    set count [dict get $rows transitions samples]
    dict for {key entry} $rows {
        if {![dict exists $entry samples] || ![string is digit -strict [dict get $entry samples]] ||
                [dict get $entry samples] != $count || $count < 2} {
            fail "the \[\[spec\]\] rows of $bench differ in their samples, or give fewer than two"
        }
        foreach corner $corners {
            if {![dict exists $entry corners] || $corner ni [dict get $entry corners]} {
                fail "\[\[spec\]\] row [dict get $entry name] is not run at $corner"
            }
        }
    }
    return $rows
}

# A row that report.json gives no figure for was not measured: signoff's
# reason is the text of its item or, for a stretch row, of its note.
proc study::check_measured {report entries path} {
    set spec [dict get $report checks spec]
    if {![dict exists $spec items] || ![dict exists $spec notes]} {
        fail "$path holds a spec check without its items or notes"
    }
    set figures [expr {[dict exists $spec figures] ? [dict get $spec figures] : {}}]
    foreach entry $entries {
        set name [dict get $entry name]
        if {![string match mc_* [dict get $entry figure]] || [dict exists $figures spec.$name]} {
            continue
        }
        set reason "report.json says nothing more of it"
        foreach item [dict get $spec items] {
            if {[dict exists $item name] && [dict get $item name] eq $name} {
                set reason [dict get $item text]
            }
        }
        foreach note [dict get $spec notes] {
            set prefix "stretch row $name, not measured: "
            if {[string first $prefix $note] == 0} {
                set reason [string range $note [string length $prefix] end]
            }
        }
        fail "$path marks Monte Carlo row $name not measured: $reason"
    }
}

# Each sample's transitions and misses in values.csv must be its CSV's,
# and the yield and sigma those of the samples, within float rounding.
proc study::check_mc_values {path values rows samples} {
    set first [lindex $samples 0]
    set cell [dict get $first cell]
    set corner [dict get $first corner]
    set name [project_path $path]
    foreach key {transitions misses} {
        set row [dict get $rows $key name]
        set count 0
        if {[dict exists $values $row]} {
            foreach where [dict keys [dict get $values $row]] {
                incr count [string match "$corner sample *" $where]
            }
        }
        if {!$count} {
            fail "$name has no row $row at $corner; the run is not whole"
        }
        if {$count != [llength $samples]} {
            fail "$name holds $count samples of $row at $corner, not the row's [llength $samples]; the run is not whole"
        }
        foreach sample $samples {
            set where "$corner sample [dict get $sample sample]"
            if {![dict exists $values $row $where]} {
                fail "$name has no row $row at $where; the run is not whole"
            }
            set recorded [dict get $values $row $where]
            if {$recorded != [dict get $sample $key]} {
                fail "$name records $row at $where as $recorded, but [project_path [dict get $sample folder]]/study.csv\
                    gives [dict get $sample $key]; the folder is not this run's"
            }
        }
    }
    set statistics [mc_statistics $samples]
    set count [llength $samples]
    foreach key {yield sigma} statistic {mean sigma} {
        set row [dict get $rows $key name]
        set where "$corner, $statistic of $count samples"
        if {![dict exists $values $row $where]} {
            fail "$name has no row $row at '$where'; the run is not whole"
        }
        dict set statistics recorded_$key [dict get $values $row $where]
    }
    set yield [expr {double([dict get $statistics functional]) / $count}]
    if {abs([dict get $statistics recorded_yield] - $yield) > 1e-9} {
        fail "$name records a yield of [dict get $statistics recorded_yield] for $cell at $corner, but the samples'\
            misses give [format %.4g $yield]"
    }

    # signoff's sigma takes every sample, so it is compared only where every
    # sample is functional; 1 where it was
    if {[dict get $statistics functional] != $count} {
        return 0
    }
    if {abs([dict get $statistics recorded_sigma] - [dict get $statistics sigma]) > 1e-6} {
        fail "$name records a delay sigma of [dict get $statistics recorded_sigma] ps for $cell at $corner, but the\
            samples' worst delays give [format %.6f [dict get $statistics sigma]] ps"
    }
    return 1
}

# every cell and corner of a whole sign-off run, as {results {part ...}}
proc study::mc_run {dir report values_path values part} {
    variable root
    set entries [spec_entries [dict get $part config]]
    check_measured $report $entries [project_path [file join $dir report.json]]
    set results {}
    foreach cell [dict get $part mc_cells] {
        set rows [mc_rows $entries mc_$cell [dict get $part mc_corners]]
        set count [dict get $rows transitions samples]
        set walk [walk_file $cell]
        foreach corner [dict get $part mc_corners] {
            set samples [mc_bench [file join $dir spec mc_$cell] $cell $corner $count]
            foreach sample $samples {
                if {[dict get $sample window] != 0} {
                    fail "[project_path [dict get $sample folder]]/study.csv has an energy window of\
                        [dict get $sample window] ns, so it is of a nominal bench, not of the Monte Carlo's (study/run.tcl --mc)"
                }
            }
            set sequence [dict get [lindex $samples 0] sequence]
            if {[file normalize [file join $root $sequence]] ne [file normalize $walk]} {
                fail "the samples of $cell at $corner ran $sequence, not the walk [project_path $walk]"
            }
            set compared [check_mc_values $values_path $values $rows $samples]
            lappend results [dict merge [mc_part $samples] [dict create compared $compared]]
        }
    }
    return [dict create results $results]
}

# MONTE CARLO TABLE
# mean and sigma as printed, in ps
proc study::mc_mean_sigma {part} {
    set printed {}
    foreach key {mean sigma} {
        if {[dict get $part $key] eq ""} {
            lappend printed "not computed"
        } else {
            lappend printed [format %.2f [dict get $part $key]]
        }
    }
    return $printed
}

proc study::mc_misses {part} {
    set missed [dict get $part missed]
    return [expr {[llength $missed] ? [join $missed {, }] : "none"}]
}

proc study::mc_section {mc images} {
    if {[dict exists $mc none]} {
        return "not written: [dict get $mc none]\n"
    }
    set rows [list {Topology Corner Samples Step {Period (ns)} Yield {Delay mean (ps)} {Sigma (ps)} Misses Section Variables}]
    set notes ""
    set sections [dict create]
    foreach part [dict get $mc results] {
        set cell [dict get $part cell]
        set corner [dict get $part corner]
        lappend rows [list $cell $corner [dict get $part samples] [dict get $part max_step] [dict get $part period] \
            "[dict get $part functional] of [dict get $part samples]" {*}[mc_mean_sigma $part] [mc_misses $part] \
            [dict get $part section] [expr {[llength [dict get $part variables]] / 2}]]
        if {[dict get $part reason] ne ""} {
            append notes "$cell $corner: [expr {[dict get $part mean] eq "" ? "mean and sigma" : "sigma"}] not computed,\
                [dict get $part reason]\n"
        }
        if {![dict get $part compared]} {
            append notes "$cell $corner: signoff's delay sigma, over every sample, is not compared, for\
                [llength [dict get $part missed]] samples have misses\n"
        }
        dict lappend sections [list [dict get $part section] [dict get $part variables]] "$cell $corner"
    }
    set text "Worst delay of each sample over the walk of its cell, with its mean and sigma (n - 1) over the functional\
        samples; each sigma is compared with signoff's where every sample is functional.\n"
    append text [rst_table $rows] $notes
    dict for {key parts} $sections {
        lassign $key section variables
        append text "variables of $section, read by [join $parts {, }]:\
            [join [lmap {name value} $variables {string cat $name " " $value}] {, }]\n"
    }
    set corners {}
    foreach part [dict get $mc results] {
        if {[dict get $part corner] ni $corners} {
            lappend corners [dict get $part corner]
        }
    }
    append text "histograms of the worst delay of each functional sample at [join $corners { and }]: [join $images {, }]\n"
    return $text
}

# HISTOGRAMS
# COUNT bins from the least of VALUES to the greatest, as {least width
# counts}; equal values share one bin of 0.01 ps, the CSV's resolution.
proc study::histogram {values count} {
    set least ""
    set greatest ""
    foreach value $values {
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    if {$least eq ""} {
        return [dict create least "" width "" counts {}]
    }
    if {$greatest == $least} {
        return [dict create least [expr {$least - 0.005}] width 0.01 counts [list [llength $values]]]
    }
    set width [expr {($greatest - $least) / double($count)}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set bin [expr {min($count - 1, int(($value - $least) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return [dict create least $least width $width counts $counts]
}

# A PNG image of CELL's histograms, one panel a corner; series: corner and
# delays in ps, in turn. A missing gnuplot, a failed plot or an image that
# is no PNG fails.
proc study::plot_histograms {path cell series} {
    variable png_signature

    # PATH is searched here, because auto_execok keeps what it found once.
    set gnuplot ""
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && $gnuplot eq "" && [file isfile [file join $folder gnuplot]] &&
                [file executable [file join $folder gnuplot]]} {
            set gnuplot [file join $folder gnuplot]
        }
    }
    if {$gnuplot eq ""} {
        fail "no gnuplot on PATH; the Monte Carlo histograms need it (Debian package gnuplot-nox)"
    }
    set part $path.part
    set data $path.dat
    set script $path.gp
    file delete $path $part
    set table ""
    set plots ""
    set block 0
    foreach {corner delays} $series {
        set bins [histogram $delays [expr {max(5, int(ceil(sqrt([llength $delays]))))}]]
        append plots "set title \"$corner, [llength $delays] functional sample[expr {[llength $delays] == 1 ? "" : "s"}]\"\n"
        if {![llength [dict get $bins counts]]} {
            append plots "set xrange \[0:1\]\nset yrange \[0:1\]\nset label 1 \"no functional sample\" at graph 0.5, 0.5 center\n"
            append plots "plot -1 notitle\nunset label 1\nset autoscale x\nset yrange \[0:*\]\n"
            continue
        }
        set width [dict get $bins width]
        set k 0
        foreach samples [dict get $bins counts] {
            append table "[format %.4f [expr {[dict get $bins least] + ($k + 0.5) * $width}]] $samples\n"
            incr k
        }
        append table "\n\n"
        append plots "set boxwidth [format %.6g $width] absolute\n"
        append plots "plot \"$data\" index $block using 1:2 with boxes notitle\n"
        incr block
    }
    set text "set terminal pngcairo noenhanced size 1000,420\nset output \"$part\"\nset style fill solid 0.5 border -1\n"
    append text "set xlabel \"worst delay (ps)\"\nset ylabel \"samples\"\nset yrange \[0:*\]\n"
    append text "set multiplot layout 1,[expr {[llength $series] / 2}] title \"$cell: worst delay of each functional sample\"\n"
    append text $plots "unset multiplot\nunset output\n"
    foreach {file content} [list $data $table $script $text] {
        set handle [open $file w]
        puts -nonewline $handle $content
        close $handle
    }
    set status [catch {exec $gnuplot $script 2>@1} output]
    file delete $data $script
    if {$status} {
        file delete $part
        fail "gnuplot failed on the histograms of $cell: [string trim $output]"
    }
    set signature ""
    if {[file isfile $part]} {
        set handle [open $part rb]
        set signature [read $handle 8]
        close $handle
    }
    if {$signature ne $png_signature} {
        file delete $part
        fail "gnuplot wrote no PNG image of the histograms of $cell at [project_path $path]"
    }
    file rename -force $part $path
}

# REPORT
# results: a list of {cell corner figures}; mc: the Monte Carlo's parts, or
# why there are none; images: the histograms written
proc study::write_report {path source results mc images {raw 0} {raw_results {}}} {
    set first [lindex $results 0 2]
    set text "generated by study/report.tcl from $source: study bench, [dict get $first transitions] transitions"
    append text " of [dict get $first sequence], period [dict get $first period] ns, energy window [dict get $first window] ns,"
    append text " ramp [dict get $first ramp] ns, max step [dict get $first max_step]\n\n"
    append text [summary_table $results]

    append text "\nMISSES\n"
    foreach result $results {
        lassign $result cell corner figures
        set misses [dict get $figures misses]
        if {![llength $misses]} {
            append text "$cell $corner: none\n"
            continue
        }
        foreach miss $misses {
            append text "$cell $corner: transition [dict get $miss index] [dict get $miss from] to [dict get $miss to]: [join [dict get $miss reasons] {; }]\n"
        }
    }

    append text "\nLEVELS AT THE END OF EACH PERIOD, WORST FOR EACH VECTOR / DC OPERATING POINT (V)\n"
    foreach result $results {
        lassign $result cell corner figures
        foreach {vector outputs} [vector_levels $figures] {
            append text "$cell $corner $vector:"
            dict for {output pair} $outputs {
                append text " $output [format %.3f [lindex $pair 0]] / [format %.3f [lindex $pair 1]]"
            }
            append text "\n"
        }
    }

    if {$raw} {
        append text "\nRAW CELLS\n[raw_section $raw_results]"
    }

    append text "\nMONTE CARLO\n[mc_section $mc $images]"

    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Each raw cell's least margin past its restoring inverter's threshold, by
# vector and corner, in % of VDD
proc study::raw_section {results} {
    set text "Least margin of each vector's raw outputs past the restoring inverter's threshold, over every entry\
        (% of VDD; the threshold in V under the corner)\n"
    set cells {}
    foreach result $results {
        lassign $result cell corner figures
        dict set cells $cell $corner $figures
    }
    dict for {cell corners} $cells {
        set header [list $cell]
        set vectors [lsort [dict keys [dict get [lindex [dict values $corners] 0] margins]]]
        set rows {}
        foreach vector $vectors {
            lappend rows [list $vector]
        }
        dict for {corner figures} $corners {
            lappend header "$corner ([format %.3f [dict get $figures threshold]] V)"
            set i 0
            foreach vector $vectors {
                if {![dict exists $figures margins $vector]} {
                    fail "$cell at $corner has no margin of vector $vector"
                }
                set row [dict get $figures margins $vector]
                lset rows $i [concat [lindex $rows $i] [list "[format %.2f [dict get $row margin]] ([dict get $row output])"]]
                incr i
            }
        }
        append text [rst_table [concat [list $header] $rows]]
    }
    return $text
}

# worst level and operating point of each vector and output
proc study::vector_levels {figures} {
    set worst [dict create]
    foreach row [dict get $figures levels] {
        set vector [dict get $row vector]
        set output [dict get $row output]
        set level [dict get $row level]
        if {[dict exists $worst $vector $output]} {
            set old [dict get $worst $vector $output]
            set level [expr {[dict get $row value] ? min($old, $level) : max($old, $level)}]
        }
        dict set worst $vector $output $level
    }
    set result {}
    foreach vector [lsort [dict keys $worst]] {
        set outputs [dict create]
        dict for {output level} [dict get $worst $vector] {
            dict set outputs $output [list $level [dict get $figures ops $vector $output]]
        }
        lappend result $vector $outputs
    }
    return $result
}

# reStructuredText simple table
proc study::summary_table {results} {
    set header {Cell Corner Misses {High (V)} {Low (V)} {Delay (ps)} {Set by} {Energy (fJ)} {Loads (fJ)}
        {Creep (fJ)} {Static (uW)} {Power (uW)} {PDP (fJ)} {Area (um2)} Devices {CPU (s)}}
    set rows [list $header]
    foreach result $results {
        lassign $result cell corner figures
        set highs [lmap row [dict values [dict get $figures high]] {dict get $row level}]
        set lows [lmap row [dict values [dict get $figures low]] {dict get $row level}]
        set worst [dict get $figures worst]
        if {$worst eq ""} {
            set delay "none"
            set by "every transition missed"
            set pdp ""
        } else {
            set delay [format %.1f [expr {1e12 * [dict get $worst delay]}]]
            set by "[dict get $worst from]-[dict get $worst to] [dict get $worst output]"
            set pdp [format %.2f [expr {1e15 * [dict get $figures pdp]}]]
        }
        lappend rows [list $cell $corner [llength [dict get $figures misses]] \
            [format %.3f [tcl::mathfunc::min {*}$highs]] [format %.3f [tcl::mathfunc::max {*}$lows]] \
            $delay $by [format %.1f [expr {1e15 * [dict get $figures switching]}]] \
            [format %.1f [expr {1e15 * [dict get $figures load_energy]}]] \
            [format %.2f [expr {1e15 * [dict get $figures creep]}]] \
            [format %.4f [expr {1e6 * [dict get $figures static]}]] \
            [format %.2f [expr {1e6 * [dict get $figures average]}]] $pdp \
            [dict get $figures area] [dict get $figures transistors] [format %.1f [dict get $figures cpu]]]
    }
    return [rst_table $rows]
}

# reStructuredText simple table of ROWS, the first the header
proc study::rst_table {rows} {
    set widths [lrepeat [llength [lindex $rows 0]] 0]
    foreach row $rows {
        set i 0
        foreach field $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $field])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    set first 1
    foreach row $rows {
        set fields {}
        foreach field $row width $widths {
            lappend fields [format %-${width}s $field]
        }
        append text "[string trimright [join $fields {  }]]\n"
        if {$first} {
            append text "$rule\n"
            set first 0
        }
    }
    append text "$rule\n"
    return $text
}

# MAIN
# The old report goes first, so that a failed run leaves none.
proc study::report_main {arguments} {
    set usage "usage: tclsh study/report.tcl RUN_FOLDER \[--raw RAW_RUN_FOLDER\] --out REPORT"
    set dir [lindex $arguments 0]
    set raw_dir ""
    set out ""
    set rest [lrange $arguments 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest flag value]
        if {$flag ni {--raw --out} || $value eq "" || ($flag eq "--raw" && $raw_dir ne "") ||
                ($flag eq "--out" && $out ne "")} {
            fail $usage
        }
        set [expr {$flag eq "--raw" ? "raw_dir" : "out"}] $value
    }
    if {$dir eq "" || [string index $dir 0] eq "-" || $out eq ""} {
        fail $usage
    }
    set parts [list hv [config_part hv] $dir]
    if {$raw_dir ne ""} {
        lappend parts raw [config_part raw] $raw_dir
    }
    set cells {}
    foreach {which part folder} $parts {
        lappend cells {*}[dict get $part mc_cells]
    }
    set images [lmap cell $cells {file join [file dirname $out] mc_$cell.png}]
    file delete $out {*}$images

    set sources {}
    set results {}
    set raw_results {}
    set mc [dict create results {}]
    set none ""
    foreach {which part folder} $parts {
        set run [read_run $folder $part]
        lappend sources [dict get $run source]
        if {$which eq "raw"} {
            set raw_results [dict get $run results]
        }
        lappend results {*}[dict get $run results]
        if {[dict exists [dict get $run mc] none]} {
            set none [dict get $run mc]
        } else {
            dict lappend mc results {*}[dict get $run mc results]
        }
    }
    if {$none ne ""} {
        set mc $none
    }
    file mkdir [file dirname $out]
    set written {}
    if {![dict exists $mc none]} {
        foreach cell $cells image $images {
            set series {}
            foreach part [dict get $mc results] {
                if {[dict get $part cell] eq $cell} {
                    lappend series [dict get $part corner] [dict get $part delays]
                }
            }
            plot_histograms $image $cell $series
            lappend written [project_path $image]
        }
    }
    set source [join $sources " and "]
    write_report $out $source $results $mc $written [expr {$raw_dir ne ""}] $raw_results
    return "study: wrote $out from $source"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::report_main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
