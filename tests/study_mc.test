package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study mc summary.tcl]
source [file join $root study mc full_table.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases study]
source [file join $cases mc fixture.tcl]
set runs [makeDirectory study_mc_runs]

# WALKS
# The nominal run at tt times four transitions of each cell at 403, 402, 401
# and 400 ps, the rest at 300 ps; each cell's walk is the shortest that
# holds those four.
set full [study::read_sequence [file join $cases sequence.txt] 3]

proc transition {from to} {
    global full
    set index 0
    foreach first [lrange $full 0 end-1] second [lrange $full 1 end] {
        incr index
        if {$first eq $from && $second eq $to} {
            return $index
        }
    }
    error "no transition $from to $to in the sequence"
}

set worst_edges {
    hv_fa_mirror_1 {{000 001} {001 011} {110 001} {100 101}}
    hv_aoi21_1 {{110 100} {000 001} {010 011} {001 000}}
}
set nominal [dict create]
file mkdir [file join $runs walks]
dict for {cell edges} $worst_edges {
    set delays [dict create]
    foreach edge $edges delay {403.0 402.0 401.0 400.0} {
        dict set delays [transition {*}$edge] $delay
    }
    dict set nominal $cell tt $delays
    set path [file join $runs walks $cell.txt]
    write_file $path "# walk of the tests\n[join [study::shortest_walk $edges 3] \n]\n"
    dict set study::walks $cell $path
}

# RUNS
# One whole made-up sign-off run; each test edits a copy of it.
set base [made_run [file join $runs base] $nominal]

proc copy_of {name} {
    global base runs
    copy_made_run $base [file join $runs $name]
}

# a whole run with NOMINAL over the base's delays and SAMPLES
proc run_with {name {changes {}} {samples {}} {unmeasured {}}} {
    global nominal runs
    set delays $nominal
    dict for {cell corners} $changes {
        dict for {corner pairs} $corners {
            set merged [expr {[dict exists $delays $cell $corner] ? [dict get $delays $cell $corner] : {}}]
            dict set delays $cell $corner [dict merge $merged $pairs]
        }
    }
    made_run [file join $runs $name] $delays $samples $unmeasured
}

# the report of DIR: {status message written text}, in a folder of its own
proc report_of {dir {out ""}} {
    if {$out eq ""} {
        set out [file join $dir.out report.txt]
    }
    file mkdir [file dirname $out]
    write_file $out stale
    set status [catch {study::report_main [list $dir --out $out]} message]
    set text [expr {[file exists $out] ? [read_file $out] : ""}]
    list $status $message [file exists $out] $text
}

proc report_error {dir} {
    lrange [report_of $dir] 0 2
}

# the MONTE CARLO section of a report
proc mc_text {text} {
    set start [string first "\nMONTE CARLO\n" $text]
    if {$start < 0} {
        return ""
    }
    string range $text [expr {$start + 1}] end
}

# table row of CELL at CORNER, as a list of its fields split at two spaces
proc mc_row {text cell corner} {
    foreach line [split [mc_text $text] \n] {
        if {[regexp "^$cell\\s+$corner\\s" $line]} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    return ""
}

proc sample_folder {dir cell corner k} {
    file join $dir spec mc_$cell ${corner}_sample_$k
}

# lines of a file that match PATTERN are replaced by REPLACEMENT, or dropped
# where it is empty; a file with no match is an error of the test
proc edit_lines {path pattern {replacement ""}} {
    set lines {}
    set hits 0
    foreach line [split [string trimright [read_file $path] \n] \n] {
        if {[regexp $pattern $line]} {
            incr hits
            if {$replacement ne ""} {
                lappend lines [regsub $pattern $line $replacement]
            }
            continue
        }
        lappend lines $line
    }
    if {!$hits} {
        error "no line of $path matches $pattern"
    }
    write_file $path [join $lines \n]\n
}

proc png_signature {path} {
    set handle [open $path rb]
    set signature [read $handle 8]
    close $handle
    expr {$signature eq "\x89PNG\r\n\x1a\n"}
}

# WHOLE RUN
test mc-report-1 {a whole sign-off run gives the table, a row a cell and corner, in the report's last section} -body {
    lassign [report_of $base] status message written text
    list $status $written [lindex [split [mc_text $text] \n] 0] [mc_row $text hv_fa_mirror_1 tt] [mc_row $text hv_aoi21_1 ss] \
        [regexp -all -line {^variables of mos_(tt|ss)_mismatch, read by hv_fa_mirror_1 (tt|ss), hv_aoi21_1 (tt|ss): sg13g2_hv_nmos_delvto_mm } $text]
} -result {0 1 {MONTE CARLO} {hv_fa_mirror_1 tt 50 20p 1.4 {50 of 50} 600.00 1.43 none mos_tt_mismatch 10} {hv_aoi21_1 ss 50 20p 1.4 {50 of 50} 600.00 1.43 none mos_ss_mismatch 10} 2}

# The 50 delays are 598, 599, 600, 601 and 602 ps, ten times over. Their
# mean is 600 ps; the squared deviations of one round are 4 + 1 + 0 + 1 + 4
# = 10, so 100 over all 50, and the sigma is sqrt(100 / 49) = 10 / 7 =
# 1.4285714 ps.
test mc-sigma-1 {the delay sigma of 50 samples, against the hand sum} -body {
    set samples [study::mc_bench [file join $base spec mc_hv_fa_mirror_1] hv_fa_mirror_1 tt 50]
    set part [study::mc_part $samples]
    list [lrange [lsort -real -unique [dict get $part delays]] 0 end] [dict get $part mean] \
        [expr {abs([dict get $part sigma] - 10.0 / 7.0) < 1e-12}]
} -result {{598.00 599.00 600.00 601.00 602.00} 600.0 1}

test mc-sigma-2 {signoff's sigma 2e-6 ps past the report's fails, 5e-7 ps from it reads} -body {
    set result {}
    foreach {name offset} {past 2e-6 inside 5e-7} {
        set dir [copy_of sigma_$name]
        set path [file join $dir spec values.csv]
        edit_lines $path {^(mc_hv_aoi21_1_delay_sigma,"tt, sigma of 50 samples"),([^,]+),} \
            "\\1,[expr {10.0 / 7.0 + $offset}],"
        lappend result [lindex [report_error $dir] 0]
    }
    lappend result [lindex [report_error [file join $runs sigma_past]] 1]
} -match glob -result {1 0 {study: */sigma_past/spec/values.csv records a delay sigma of 1.428573* ps for hv_aoi21_1 at tt, but the samples' worst delays give 1.428571 ps}}

test mc-yield-1 {a yield in values.csv 2e-9 from the samples' fails, 5e-10 from it reads} -body {
    set result {}
    foreach {name yield} {yield_past 0.999999998 yield_inside 0.9999999995} {
        set dir [copy_of $name]
        edit_lines [file join $dir spec values.csv] {^(mc_hv_fa_mirror_1_yield,"ss, mean of 50 samples"),1.0,} "\\1,$yield,"
        lappend result [report_error $dir]
    }
    set result
} -match glob -result {{1 {study: */yield_past/spec/values.csv records a yield of 0.999999998 for hv_fa_mirror_1 at ss, but the samples' misses give 1} 0} {0 * 1}}

# FUNCTIONAL SAMPLES
# samples with misses at transition 2, the first FUNCTIONAL of them without
proc missing_samples {functional} {
    set samples {}
    foreach delay [fifty_delays] {
        lappend samples [list $delay [expr {[llength $samples] < $functional ? {} : {2}}] 1.25]
    }
    return $samples
}

test mc-functional-1 {one functional sample: a mean, its sigma not computed, with the reason, every miss named, and signoff's sigma not compared} -body {
    set dir [run_with functional_one {} [dict create hv_aoi21_1 [dict create ss [missing_samples 1]]]]
    lassign [report_of $dir] status message written text
    set row [mc_row $text hv_aoi21_1 ss]
    list $status [lrange $row 0 7] [lindex [split [lindex $row 8] ,] 0] [llength [split [lindex $row 8] ,]] \
        [regexp -line {^hv_aoi21_1 ss: sigma not computed, only 1 sample is functional, and a sigma needs two$} $text] \
        [regexp -all -line {^hv_\S+ (tt|ss): signoff's delay sigma, over every sample, is not compared, for 49 samples have misses$} $text] \
        [lrange [mc_row $text hv_aoi21_1 tt] 5 7]
} -result {0 {hv_aoi21_1 ss 50 20p 1.4 {1 of 50} 598.00 {not computed}} 2 49 1 1 {{50 of 50} 600.00 1.43}}

test mc-functional-2 {two functional samples give a sigma, none gives neither mean nor sigma} -body {
    set dir [run_with functional_two {} [dict create hv_aoi21_1 [dict create ss [missing_samples 2] tt [missing_samples 0]]]]
    lassign [report_of $dir] status message written text
    list $status [lrange [mc_row $text hv_aoi21_1 ss] 5 7] [lrange [mc_row $text hv_aoi21_1 tt] 5 7] \
        [regexp -line {^hv_aoi21_1 tt: mean and sigma not computed, no sample is functional$} $text]
} -result {0 {{2 of 50} 598.50 0.71} {{0 of 50} {not computed} {not computed}} 1}

# SAMPLE FOLDERS
test mc-folder-1 {a missing sample folder fails and leaves no report and no image} -body {
    set dir [copy_of folder_missing]
    file delete -force [sample_folder $dir hv_aoi21_1 ss 7]
    lassign [report_of $dir] status message written
    list $status $message $written [glob -nocomplain -directory $dir.out *.png]
} -match glob -result {1 {study: no sample folder */folder_missing/spec/mc_hv_aoi21_1/ss_sample_7} 0 {}}

test mc-folder-2 {a 51st sample folder fails, for the row has 50} -body {
    set dir [copy_of folder_extra]
    file copy [sample_folder $dir hv_fa_mirror_1 tt 50] [sample_folder $dir hv_fa_mirror_1 tt 51]
    report_error $dir
} -match glob -result {1 {study: */folder_extra/spec/mc_hv_fa_mirror_1 holds 51 sample folders at tt, not the row's 50} 0}

test mc-folder-3 {a sample folder with a garbled number fails} -body {
    set dir [copy_of folder_name]
    file rename [sample_folder $dir hv_fa_mirror_1 tt 50] [file join $dir spec mc_hv_fa_mirror_1 tt_sample_050]
    report_error $dir
} -match glob -result {1 {study: */folder_name/spec/mc_hv_fa_mirror_1/tt_sample_050 is no sample folder of signoff's} 0}

foreach {name script pattern} {
    no_csv {file delete $csv}
        {study: */cut_no_csv/spec/mc_hv_aoi21_1/tt_sample_12 holds no study.csv; sample 12 of hv_aoi21_1 at tt was cut short (see its command.log)}
    no_misses {edit_lines $csv {^misses,}}
        {study: */tt_sample_12/study.csv lacks figure misses; sample 12 was cut short}
    no_worst {edit_lines $csv {^worst_delay,}}
        {study: */tt_sample_12/study.csv lacks figure worst_delay; sample 12 was cut short}
    no_cpu {edit_lines $csv {^cpu,}}
        {study: */tt_sample_12/study.csv lacks figure cpu; sample 12 was cut short}
    no_level {edit_lines $csv {^level,3,}}
        {study: */tt_sample_12/study.csv lacks the levels of period 3; sample 12 was cut short}
    half {write_file $csv "[join [lrange [split [read_file $csv] \n] 0 30] \n]\nlevel,3,,0"}
        {study: */tt_sample_12/study.csv line 32: garbled row 'level,3,,0'}
    no_mismatch {file delete $mismatch}
        {study: no */tt_sample_12/mismatch.txt; the sample was cut short}
    no_section {edit_lines $mismatch {^section }}
        {study: */tt_sample_12/mismatch.txt names no section; the sample was cut short}
    no_variables {edit_lines $mismatch {^variable }}
        {study: */tt_sample_12/mismatch.txt names no variable; the sample was cut short}
    garbled_mismatch {edit_lines $mismatch {^variable sg13g2_hv_nmos_dw_mm } {variable sg13g2_hv_nmos_dw_mm}}
        {study: */tt_sample_12/mismatch.txt line *: garbled line 'variable sg13g2_hv_nmos_dw_mm3e-9'}
    nominal {edit_lines $csv {^window,,,,,0,ns$} {window,,,,,5.0,ns}}
        {study: */tt_sample_12/study.csv has an energy window of 5.0 ns, so it is of a nominal bench, not of the Monte Carlo's (study/run.tcl --mc)}
    other_folder {edit_lines $csv {^folder,.*$} "folder,,,,,[file normalize [sample_folder $dir hv_aoi21_1 tt 13]],"}
        {study: */tt_sample_12/study.csv was written in */tt_sample_13, not in this folder}
    other_corner {edit_lines $csv {^corner,,,,,tt,$} {corner,,,,,ss,}}
        {study: */tt_sample_12/study.csv holds hv_aoi21_1 at ss, not hv_aoi21_1 at tt}
} {
    test mc-cut-$name "a sample folder cut short or spoiled ($name) fails" -body {
        set dir [copy_of cut_$name]
        set csv [file join [sample_folder $dir hv_aoi21_1 tt 12] study.csv]
        set mismatch [file join [sample_folder $dir hv_aoi21_1 tt 12] mismatch.txt]
        eval $script
        report_error $dir
    } -match glob -result [list 1 $pattern 0]
}

# Every time is set from the newest bench source or walk, so that the
# sources, written moments before the tests, stand older than the walk.
test mc-age-1 {a sample CSV 1 s older than its walk fails, one as new passes} -body {
    set walk [study::walk_file hv_fa_mirror_1]
    set saved [file mtime $walk]
    set newest [tcl::mathfunc::max {*}[lmap path [concat [glob [file join $root study *.tcl]] [glob [file join $root char *.tcl]] \
        [dict values $study::walks]] {file mtime $path}]]
    file mtime $walk [expr {$newest + 10}]
    set result {}
    foreach {name age} {age_older 9 age_same 10} {
        set dir [copy_of $name]
        foreach csv [glob [file join $dir spec mc_* * study.csv]] {
            file mtime $csv [expr {$newest + 20}]
        }
        file mtime [file join [sample_folder $dir hv_fa_mirror_1 ss 3] study.csv] [expr {$newest + $age}]
        lappend result [report_error $dir]
    }
    file mtime $walk $saved
    set result
} -match glob -result {{1 {study: */age_older/spec/mc_hv_fa_mirror_1/ss_sample_3/study.csv is older than */walks/hv_fa_mirror_1.txt; the run is not of the current bench} 0} {0 * 1}}

# ALIKE
test mc-alike-1 {samples that name different sections fail} -body {
    set dir [copy_of alike_section]
    edit_lines [file join [sample_folder $dir hv_fa_mirror_1 tt 9] mismatch.txt] {^section mos_tt_mismatch$} {section mos_ss_mismatch}
    report_error $dir
} -result {1 {study: sample 9 of hv_fa_mirror_1 at tt names section mos_ss_mismatch, sample 1 section mos_tt_mismatch} 0}

test mc-alike-2 {samples that read different variables fail} -body {
    set dir [copy_of alike_variables]
    edit_lines [file join [sample_folder $dir hv_aoi21_1 ss 50] mismatch.txt] {^variable sg13g2_hv_pmos_dl_mm .*$} {variable sg13g2_hv_pmos_dl_mm 4e-9}
    report_error $dir
} -result {1 {study: sample 50 of hv_aoi21_1 at ss reads other mismatch variables than sample 1} 0}

test mc-alike-3 {samples run with another step fail} -body {
    set dir [copy_of alike_step]
    edit_lines [file join [sample_folder $dir hv_aoi21_1 ss 2] study.csv] {^max_step,,,,,20p,$} {max_step,,,,,10p,}
    report_error $dir
} -result {1 {study: sample 2 of hv_aoi21_1 at ss names max_step 10p, sample 1 max_step 20p} 0}

test mc-alike-4 {samples that ran another sequence than the cell's walk fail} -body {
    set dir [file join $runs other_walk]
    set saved [study::walk_file hv_aoi21_1]
    dict set study::walks hv_aoi21_1 [file join $cases sequence.txt]
    made_run $dir $nominal
    dict set study::walks hv_aoi21_1 $saved
    report_error $dir
} -match glob -result {1 {study: the samples of hv_aoi21_1 at tt ran tests/cases/study/sequence.txt, not the walk */walks/hv_aoi21_1.txt} 0}

# WORST DELAY OF A SAMPLE
# sample 4 of the adder at tt with two delays set and the worst that the CSV names
proc sample_delays {name first second worst} {
    global base
    set dir [copy_made_run $base [file join [file dirname $base] $name]]
    set folder [sample_folder $dir hv_fa_mirror_1 tt 4]
    set csv [file join $folder study.csv]
    set rows [lrange [lsearch -all -inline [split [read_file $csv] \n] delay,*] 0 1]
    foreach row $rows value [list $first $second] {
        set fields [split $row ,]
        edit_lines $csv "^[join [lrange $fields 0 4] ,],\[^,\]+,ps\$" "[join [lrange $fields 0 4] ,],$value,ps"
    }
    set named [lindex $rows [expr {$worst == $first ? 0 : 1}]]
    edit_lines $csv {^worst_delay,.*$} "worst_delay,[join [lrange [split $named ,] 1 4] ,],$worst,ps"
    if {[catch {study::mc_sample $folder hv_fa_mirror_1 tt 4} sample]} {
        return [list 1 $sample]
    }
    list 0 [dict get $sample delay]
}

test mc-worst-1 {a sample's worst delay is the largest of its delays, in either order; naming the smaller fails} -body {
    list [sample_delays worst_later 590.00 610.00 610.00] [sample_delays worst_earlier 610.00 590.00 610.00] \
        [sample_delays worst_short_later 590.00 610.00 590.00] [sample_delays worst_short_earlier 610.00 590.00 590.00]
} -match glob -result {{0 610.00} {0 610.00} {1 {study: */tt_sample_4/study.csv: worst delay 590.00 ps is not the largest delay, 610.00 ps}} {1 {study: */tt_sample_4/study.csv: worst delay 590.00 ps is not the largest delay, 610.00 ps}}}

# VALUES.CSV
test mc-values-1 {a sample's misses or transitions in values.csv that its CSV does not give fail} -body {
    set misses [copy_of values_misses]
    edit_lines [file join $misses spec values.csv] {^mc_hv_aoi21_1_misses,tt sample 3,0.0,} {mc_hv_aoi21_1_misses,tt sample 3,1.0,}
    set transitions [copy_of values_transitions]
    edit_lines [file join $transitions spec values.csv] {^mc_hv_fa_mirror_1_transitions,ss sample 40,([0-9.]+),} {mc_hv_fa_mirror_1_transitions,ss sample 40,99.0,}
    list [report_error $misses] [report_error $transitions]
} -match glob -result {{1 {study: */values_misses/spec/values.csv records mc_hv_aoi21_1_misses at tt sample 3 as 1.0, but */tt_sample_3/study.csv gives 0; the folder is not this run's} 0} {1 {study: */values.csv records mc_hv_fa_mirror_1_transitions at ss sample 40 as 99.0, but */ss_sample_40/study.csv gives *; the folder is not this run's} 0}}

test mc-values-2 {a sample, a corner or a whole row that values.csv lacks fails} -body {
    set sample [copy_of values_sample]
    edit_lines [file join $sample spec values.csv] {^mc_hv_aoi21_1_misses,ss sample 5,}
    set corner [copy_of values_corner]
    edit_lines [file join $corner spec values.csv] {^mc_hv_fa_mirror_1_transitions,ss sample }
    set row [copy_of values_row]
    edit_lines [file join $row spec values.csv] {^mc_hv_aoi21_1_delay_sigma,}
    list [report_error $sample] [report_error $corner] [report_error $row]
} -match glob -result {{1 {study: */values.csv holds 49 samples of mc_hv_aoi21_1_misses at ss, not the row's 50; the run is not whole} 0} {1 {study: */values.csv has no row mc_hv_fa_mirror_1_transitions at ss; the run is not whole} 0} {1 {study: */values.csv has no row mc_hv_aoi21_1_delay_sigma at 'tt, sigma of 50 samples'; the run is not whole} 0}}

test mc-values-3 {a garbled values.csv line fails} -body {
    set dir [copy_of values_garbled]
    edit_lines [file join $dir spec values.csv] {^mc_hv_aoi21_1_misses,tt sample 8,0.0,} {mc_hv_aoi21_1_misses,tt sample 8,O.0,}
    report_error $dir
} -match glob -result {1 {study: */values_garbled/spec/values.csv line *: garbled row 'mc_hv_aoi21_1_misses,tt sample 8,O.0,transitions,layout'} 0}

# REPORT.JSON
set gave_none "6 of 100 runs gave no value: at tt sample 20, the command of bench mc_hv_fa_mirror_1 exited with 1: char: study: ngspice reports 'Warning: Dynamic gmin stepping failed'"

test mc-json-1 {a Monte Carlo row that report.json marks not measured fails, with signoff's reason} -body {
    set dir [run_with json_row {} {} [list mc_hv_fa_mirror_1_misses $gave_none]]
    report_error $dir
} -match glob -result [list 1 "study: */json_row/report.json marks Monte Carlo row mc_hv_fa_mirror_1_misses not measured: $gave_none" 0]

test mc-json-2 {a stretch row and the probe's row not measured fail too} -body {
    set stretch [run_with json_stretch {} {} [list mc_hv_aoi21_1_yield $gave_none]]
    set probe [run_with json_probe {} {} [list mc_probe_sigma "all 50 samples at tt gave the same"]]
    list [report_error $stretch] [report_error $probe]
} -match glob -result [list [list 1 "study: */report.json marks Monte Carlo row mc_hv_aoi21_1_yield not measured: $gave_none" 0] \
    {1 {study: */report.json marks Monte Carlo row mc_probe_sigma not measured: all 50 samples at tt gave the same} 0}]

test mc-json-3 {a run that left checks out fails though its verdict is FAIL, and so does a report.json without not_run or items} -body {
    set only [copy_of json_only]
    set path [file join $only report.json]
    write_file $path [string map {{"verdict": "PASS", "not_run": []} {"verdict": "FAIL", "not_run": ["lock", "drc"]}} [read_file $path]]
    set none [copy_of json_no_not_run]
    set path [file join $none report.json]
    write_file $path [string map {{"not_run": [], } {}} [read_file $path]]
    set items [copy_of json_no_items]
    set path [file join $items report.json]
    write_file $path [regsub {"items": \[[^\]]*\], } [read_file $path] {}]
    list [report_error $only] [report_error $none] [report_error $items]
} -match glob -result {{1 {study: */json_only/report.json is of a run that left out lock, drc; the study reads only a whole run} 0} {1 {study: */report.json does not say which checks were not run} 0} {1 {study: */report.json holds a spec check without its items or notes} 0}}

# WALK
test mc-walk-1 {a walk that lacks a worst transition of the nominal run at tt fails and names the walk, in a sign-off and a sim run} -body {
    set changes [dict create hv_aoi21_1 [dict create tt [dict create [transition 111 100] 500.0]]]
    set signoff [run_with walk_signoff $changes]
    set delays $nominal
    dict set delays hv_aoi21_1 tt [dict merge [dict get $nominal hv_aoi21_1 tt] [dict get $changes hv_aoi21_1 tt]]
    set sim [made_sim [file join $runs walk_sim] $delays]
    list [report_error $signoff] [report_error $sim]
} -match glob -result {{1 {study: */walks/hv_aoi21_1.txt lacks 111 to 100, of the 4 worst transitions of hv_aoi21_1 at tt in */walk_signoff/spec/study_hv_aoi21_1/tt; write it again with study/mc/walk.tcl} 0} {1 {study: */walks/hv_aoi21_1.txt lacks 111 to 100, of the 4 worst transitions of hv_aoi21_1 at tt in */walk_sim/hv_aoi21_1_tt/spec/study_hv_aoi21_1/tt; write it again with study/mc/walk.tcl} 0}}

test mc-walk-2 {a transition outside the walk 0.5 ps over its fourth worst fails, 0.5 ps under it passes, in either order} -body {
    set inside [transition 100 101]
    set outside [transition 111 110]
    set result {}
    foreach {name first second} {walk_over 400.0 400.5 walk_under 400.5 400.0} {
        set delays $nominal
        dict set delays hv_fa_mirror_1 tt [dict merge [dict get $nominal hv_fa_mirror_1 tt] [dict create $inside $first $outside $second]]
        set sim [made_sim [file join $runs $name] $delays]
        lappend result [lindex [report_error $sim] 0]
    }
    set result
} -result {1 0}

test mc-walk-3 {the walk of a cell is its committed study/mc/CELL.txt unless a test names another} -body {
    set saved $study::walks
    set study::walks {}
    set path [study::project_path [study::walk_file hv_fa_mirror_1]]
    set study::walks $saved
    set path
} -result study/mc/hv_fa_mirror_1.txt

# SIM RUN
test mc-sim-1 {make study's sim runs give no Monte Carlo table, say why in one line, and leave no image of an earlier report} -body {
    set sim [made_sim [file join $runs sim] $nominal]
    set out [file join $runs sim.out report.txt]
    file mkdir [file dirname $out]
    write_file [file join [file dirname $out] mc_hv_aoi21_1.png] stale
    lassign [report_of $sim $out] status message written text
    list $status $written [split [string trim [mc_text $text]] \n] [glob -nocomplain -directory [file dirname $out] *.png]
} -match glob -result {0 1 {{MONTE CARLO} {not written: the runs under */sim are signoff sim runs of the nominal benches, and only a whole signoff run draws the Monte Carlo samples}} {}}

# HISTOGRAMS
test mc-plot-1 {the report writes one PNG image a cell and names each} -body {
    set dir [copy_of plot]
    lassign [report_of $dir] status message written text
    set images [lsort [glob -directory $dir.out *.png]]
    list $status [lmap image $images {file tail $image}] [lmap image $images {png_signature $image}] \
        [regexp -line "^histograms of the worst delay of each functional sample at tt and ss: [study::project_path $dir.out]/mc_hv_fa_mirror_1.png, [study::project_path $dir.out]/mc_hv_aoi21_1.png\$" $text]
} -result {0 {mc_hv_aoi21_1.png mc_hv_fa_mirror_1.png} {1 1} 1}

# report of the base run with PATH set to a folder that holds only SCRIPT
# as gnuplot, or nothing
proc report_with_gnuplot {name script} {
    global base env runs
    set bin [file join $runs bin_$name]
    file delete -force $bin
    file mkdir $bin
    if {$script ne ""} {
        write_file [file join $bin gnuplot] "#!/bin/sh\nPATH=/usr/bin:/bin\n$script\n"
        file attributes [file join $bin gnuplot] -permissions 0755
    }
    set dir [copy_of plot_$name]
    set saved $env(PATH)
    set env(PATH) $bin
    set result [report_of $dir]
    set env(PATH) $saved
    list {*}[lrange $result 0 2] [glob -nocomplain -directory $dir.out *.png]
}

test mc-plot-2 {a missing gnuplot fails the report, which leaves no report and no image} -body {
    report_with_gnuplot none ""
} -result {1 {study: no gnuplot on PATH; the Monte Carlo histograms need it (Debian package gnuplot-nox)} 0 {}}

test mc-plot-3 {a gnuplot that fails, or writes no PNG image, fails the report} -body {
    list [report_with_gnuplot fails {echo "gnuplot: no terminal" >&2; exit 1}] \
        [report_with_gnuplot text {sed -n 's/^set output "\(.*\)"$/\1/p' "$1" | while read -r out; do echo text > "$out"; done}]
} -match glob -result {{1 {study: gnuplot failed on the histograms of hv_fa_mirror_1: gnuplot: no terminal*} 0 {}} {1 {study: gnuplot wrote no PNG image of the histograms of hv_fa_mirror_1 at */plot_text.out/mc_hv_fa_mirror_1.png} 0 {}}}

test mc-histogram-1 {bins run from the least delay to the greatest, in either order; equal delays share one bin} -body {
    list [study::histogram {602.0 598.0 600.0} 2] [study::histogram {598.0 600.0 602.0} 2] [study::histogram {600.0 600.0} 5] \
        [study::histogram {} 5]
} -result {{least 598.0 width 2.0 counts {1 2}} {least 598.0 width 2.0 counts {1 2}} {least 599.995 width 0.01 counts 2} {least {} width {} counts {}}}

# SUMMARY OF MAKE MC-FULL
# a signoff sim folder of four samples of the AOI at tt; the third missed
# transition 2
proc summary_sim {name} {
    global runs
    set dir [file join $runs $name]
    file delete -force $dir
    set rows [made_samples $dir hv_aoi21_1 tt [study::walk_file hv_aoi21_1] \
        {{600.0 {} 1.0} {604.0 {} 2.0} {610.0 {2} 3.0} {602.0 {} 4.5}} mcfull_hv_aoi21_1]
    write_file [file join $dir spec values.csv] "row,where,value,unit,netlist\n[join $rows \n]\n"
    return $dir
}

proc summary_of {dir {out ""}} {
    if {$out eq ""} {
        set out [file join $dir.out full_hv_aoi21_1_tt.txt]
    }
    file mkdir [file dirname $out]
    write_file $out stale
    set time [file join [file dirname $out] [file tail $dir].time]
    write_file $time "12.34 30.25 1.25\n"
    set status [catch {study::summary_main [list $dir mcfull_hv_aoi21_1 hv_aoi21_1 tt --out $out \
        --run "commit 0123abc" --machine "2 of 8 cores, a stand-in CPU" --time $time]} message]
    list $status $message [expr {[file exists $out] ? [read_file $out] : ""}]
}

# Functional: 600, 604 and 602 ps, so a mean of 602 ps; deviations -2, 2
# and 0 give 8, and the sigma is sqrt(8 / 2) = 2 ps. CPU: 1 + 2 + 3 + 4.5.
test mc-summary-1 {the summary of a sim folder: samples, yield, mean, sigma, misses, section and CPU} -body {
    set dir [summary_sim summary]
    lassign [summary_of $dir] status message text
    set lines [split [string trim $text] \n]
    list $status [string match "# generated by study/mc/summary.tcl from */summary (signoff sim, bench mcfull_hv_aoi21_1)" [lindex $lines 0]] \
        [lsearch -all -inline -regexp $lines {^(cell|corner|samples|step|period|yield|delay mean|delay sigma|misses|section|cpu|run|machine): }] \
        [string match "variables: sg13g2_hv_nmos_delvto_mm 0.007, *" [lsearch -inline $lines variables:*]]
} -result {0 1 {{cell: hv_aoi21_1} {corner: tt} {samples: 4} {step: 20p} {period: 1.4 ns} {yield: 3 of 4} {delay mean: 602.00 ps} {delay sigma: 2.00 ps} {misses: 3} {section: mos_tt_mismatch} {cpu: 10.5 s} {run: commit 0123abc} {machine: 2 of 8 cores, a stand-in CPU}} 1}

test mc-summary-2 {a sample cut short, a missing sample and a garbled values.csv each fail the summary and leave none} -body {
    set cut [summary_sim summary_cut]
    file delete [file join $cut spec mcfull_hv_aoi21_1 tt_sample_2 study.csv]
    set gap [summary_sim summary_gap]
    file delete -force [file join $gap spec mcfull_hv_aoi21_1 tt_sample_3]
    set garbled [summary_sim summary_garbled]
    edit_lines [file join $garbled spec values.csv] {^mcfull_hv_aoi21_1_misses,tt sample 1,} {mcfull_hv_aoi21_1_misses,tt sample 1}
    set disagree [summary_sim summary_disagree]
    edit_lines [file join $disagree spec values.csv] {^mcfull_hv_aoi21_1_misses,tt sample 3,1.0,} {mcfull_hv_aoi21_1_misses,tt sample 3,0.0,}
    lmap dir [list $cut $gap $garbled $disagree] {summary_of $dir}
} -match glob -result {{1 {study: */summary_cut/spec/mcfull_hv_aoi21_1/tt_sample_2 holds no study.csv; sample 2 of hv_aoi21_1 at tt was cut short (see its command.log)} {}} {1 {study: no sample folder */summary_gap/spec/mcfull_hv_aoi21_1/tt_sample_3} {}} {1 {study: */summary_garbled/spec/values.csv line *: garbled row *} {}} {1 {study: */values.csv records mcfull_hv_aoi21_1_misses at tt sample 3 as 0.0, but */tt_sample_3/study.csv gives 1} {}}}

test mc-summary-3 {an argument left out fails with the usage} -body {
    list [catch {study::summary_main [list [file join $runs summary] mcfull_hv_aoi21_1 hv_aoi21_1 tt --out x --run y]} message] $message
} -result {1 {study: usage: tclsh study/mc/summary.tcl SIM_FOLDER BENCH CELL CORNER --out FILE --run TEXT --machine TEXT --time FILE}}

test mc-summary-4 {the part's time is GNU time's wall and CPU seconds; a garbled or missing time file fails} -body {
    set dir [summary_sim summary_time]
    lassign [summary_of $dir] status message text
    set line [lsearch -inline [split $text \n] {signoff sim: *}]
    set time [file join $dir.out summary_time.time]
    write_file $time "Command exited with non-zero status 1\n"
    set out [file join $dir.out garbled.txt]
    lappend results [catch {study::summary_main [list $dir mcfull_hv_aoi21_1 hv_aoi21_1 tt --out $out --run r --machine m --time $time]} garbled] $garbled
    lappend results [catch {study::summary_main [list $dir mcfull_hv_aoi21_1 hv_aoi21_1 tt --out $out --run r --machine m --time $dir.none]} missing] $missing
    list $status $line {*}$results [file exists $out]
} -match glob -result {0 {signoff sim: 12.3 s wall, 31.5 s CPU} 1 {study: */summary_time.time is not GNU time's wall, user and system seconds} 1 {study: no time file */summary_time.none} 0}

# TABLE OF MAKE MC-FULL
test mc-full-1 {the table of the summaries, a row a part, and the machine of each run} -body {
    set dir [file join $runs full]
    file delete -force $dir
    file mkdir $dir
    set sim [summary_sim full_sim]
    summary_of $sim [file join $dir full_hv_aoi21_1_tt.txt]
    set text [read_file [file join $dir full_hv_aoi21_1_tt.txt]]
    write_file [file join $dir full_hv_aoi21_1_ss.txt] [string map {{corner: tt} {corner: ss} {misses: 3} {misses: none}} $text]
    split [study::full_table $dir] \n
} -result {{==========  ======  =======  ======  ===============  ==========  ======  ===============  ============  ==============} {Topology    Corner  Samples  Yield   Delay mean (ps)  Sigma (ps)  Misses  ngspice CPU (s)  Part CPU (s)  Run} {==========  ======  =======  ======  ===============  ==========  ======  ===============  ============  ==============} {hv_aoi21_1  ss      4        3 of 4  602.00           2.00        none    10.5             31.5          commit 0123abc} {hv_aoi21_1  tt      4        3 of 4  602.00           2.00        3       10.5             31.5          commit 0123abc} {==========  ======  =======  ======  ===============  ==========  ======  ===============  ============  ==============} {} {Run commit 0123abc was made on 2 of 8 cores, a stand-in CPU.} {}}

test mc-full-2 {no summary, a garbled summary and one without its generator line each fail} -body {
    set empty [file join $runs full_empty]
    file delete -force $empty
    file mkdir $empty
    set garbled [file join $runs full_garbled]
    file delete -force $garbled
    file copy [file join $runs full] $garbled
    set path [file join $garbled full_hv_aoi21_1_tt.txt]
    write_file $path [string map {{cpu: 10.5 s} {cpu 10.5 s}} [read_file $path]]
    set generator [file join $runs full_generator]
    file delete -force $generator
    file copy [file join $runs full] $generator
    set path [file join $generator full_hv_aoi21_1_ss.txt]
    write_file $path [join [lrange [split [read_file $path] \n] 1 end] \n]
    lmap dir [list $empty $garbled $generator] {list [catch {study::full_table $dir} message] $message}
} -match glob -result {{1 {study: no summary */full_empty/full_*.txt; make mc-full writes them}} {1 {study: */full_hv_aoi21_1_tt.txt line *: garbled line 'cpu 10.5 s'}} {1 {study: */full_hv_aoi21_1_ss.txt line 1 does not name study/mc/summary.tcl as its generator}}}

cleanupTests
