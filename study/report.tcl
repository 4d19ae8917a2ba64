set here [file dirname [file normalize [info script]]]
source [file join $here study.tcl]
package require json
package require sha256

namespace eval study {
    variable config [file join $root signoff hv.toml]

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
        transistors {"" once} cpu {s once}
    }
    variable text_figures {cell corner max_step sequence folder miss}
}

# BENCH CSV
# study::write_csv's quoting: a field with a comma or a quote is quoted,
# its quotes doubled
proc study::csv_fields {line} {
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
    set result [dict create levels $levels high $high low $low ops $ops delays $delays worst $worst \
        misses $misses statics $statics outputs $outputs transitions $transitions]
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
# [[spec]] rows of a configuration and the files it includes, as
# {name figure}
proc study::spec_rows {path} {
    variable root
    set lines [split [char::read_text $path "study: no sign-off configuration $path"] \n]
    set rows {}
    set table ""
    set includes {}
    set name ""
    set figure ""
    lappend lines {[end]}   ;# closes the last table
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> next]} {
            if {$table eq "spec"} {
                if {$name eq "" || $figure eq ""} {
                    fail "$path: a \[\[spec\]\] row lacks its name or figure"
                }
                lappend rows [list $name $figure]
            }
            set table $next
            set name ""
            set figure ""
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
        if {$table eq "spec"} {
            regexp {^name\s*=\s*"([^"]*)"$} $line -> name
            regexp {^figure\s*=\s*"([^"]*)"$} $line -> figure
        }
    }
    foreach file $includes {
        lappend rows {*}[spec_rows [file join $root $file]]
    }
    return $rows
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
    return "the sign-off run [project_path $dir] (signoff$version, verdict $verdict)"
}

# signoff's inputs hold no bench code, so a bench CSV older than the
# bench's sources or its sequence is of an earlier bench.
proc study::check_bench_age {csv} {
    variable root
    variable sequence
    set sources [concat [lsort [glob -directory [file join $root study] *.tcl]] \
        [lsort [glob -directory [file join $root char] *.tcl]] [list $sequence]]
    foreach source $sources {
        if {[file mtime $csv] < [file mtime $source]} {
            fail "[project_path $csv] is older than [project_path $source]; the run is not of the current bench"
        }
    }
}

# DIR holds report.json and every bench, or one signoff sim folder for
# each cell and corner, named CELL_CORNER; results as {cell corner figures}
proc study::read_run {dir} {
    variable cells
    variable corners
    variable config
    if {![file isdirectory $dir]} {
        fail "no run folder $dir"
    }
    set dir [file normalize $dir]
    set rows [spec_rows $config]
    set signoff [file exists [file join $dir report.json]]
    if {$signoff} {
        set source [check_signoff_run $dir]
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
    return [dict create source $source results $results]
}

# REPORT
# results: a list of {cell corner figures}
proc study::write_report {path source results} {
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

    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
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
    set widths [lrepeat [llength $header] 0]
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
    if {[llength $arguments] != 3 || [lindex $arguments 1] ne "--out"} {
        fail "usage: tclsh study/report.tcl RUN_FOLDER --out REPORT"
    }
    lassign $arguments dir - out
    file delete $out
    set run [read_run $dir]
    file mkdir [file dirname $out]
    write_report $out [dict get $run source] [dict get $run results]
    return "study: wrote $out from [dict get $run source]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::report_main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
