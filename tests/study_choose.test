package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study mc choose.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases study choose]

# MADE-UP SAMPLES
# One seed of the AOI's walk: two edges of Y and its level at the end of
# three periods, worst delay on the first edge.
proc sample {args} {
    set figures [dict create delays [dict create {1 101 100 Y} 300.0 {2 100 110 Y} 200.0] \
        levels [dict create {0 101 Y} 0.0 {1 100 Y} 3.3 {2 110 Y} 0.0] worst 300.0 misses 0 cpu 0.4]
    foreach {key value} $args {
        dict set figures {*}$key $value
    }
    return $figures
}

# the candidate's CHANGES in every one of four seeds, each seed's reference alike
proc judged {sigma args} {
    set references [lrepeat 4 [sample]]
    set candidates [lrepeat 4 [sample {*}$args]]
    study::judge $references $candidates $sigma
}

proc outcome {judged} {
    list [dict get $judged verdict] [dict get $judged reasons]
}

# PERIOD
proc settles {values} {
    set rows {}
    set index 0
    foreach value $values {
        lappend rows [dict create index [incr index] from 000 to 001 output S settle $value]
    }
    return $rows
}

test choose-period-1 {a settle time just below a 0.1 ns grid line gives that line, just above it the next, one on it that line} -body {
    lmap value {1399.9 1400.1 1400.0} {dict get [study::settle_period [settles [list 1000.0 $value]]] period}
} -result {1.4 1.5 1.4}

test choose-period-2 {the largest settle time sets the period, in either order} -body {
    lmap values {{1320.8 1211.4} {1211.4 1320.8}} {
        set chosen [study::settle_period [settles $values]]
        list [dict get $chosen period] [dict get $chosen worst settle]
    }
} -result {{1.4 1320.8} {1.4 1320.8}}

test choose-period-3 {an output that never settles fails the choice} -body {
    list [catch {study::settle_period [settles {1211.4 never 1100.0}]} message] $message
} -result {1 {study: transition 2 (000 to 001): S never settles within 1% of its rail}}

test choose-period-4 {no settle row, or a settle time that is no time, fails} -body {
    list [catch {study::settle_period {}} message] $message \
        [catch {study::settle_period [settles {1211.4 -3.0}]} message] $message
} -result {1 {study: the nominal run has no settle rows} 1 {study: transition 2: settle time '-3.0' is not a time in ps}}

# EDGES AND LEVELS
test choose-edge-1 {an edge 1.99% off the reference's passes, 2.01% off fails, slower or faster} -body {
    lmap delay {203.98 204.02 196.02 195.98} {outcome [judged 10.0 {delays {2 100 110 Y}} $delay]}
} -result {{pass {}} {fail edge} {pass {}} {fail edge}}

test choose-edge-2 {the worst edge error over the edges and seeds is the one reported, in either order} -body {
    set references [lrepeat 2 [sample]]
    set mild [sample {delays {2 100 110 Y}} 201.0]
    set bad [sample {delays {2 100 110 Y}} 206.0]
    lmap order [list [list $mild $bad] [list $bad $mild]] {
        format %.4f [dict get [study::judge $references $order 10.0] edge]
    }
} -result {0.0300 0.0300}

test choose-level-1 {a level 9.9 mV off the reference's passes, 10.1 mV off fails, above or below} -body {
    list [outcome [judged 10.0 {levels {1 100 Y}} 3.2901]] [outcome [judged 10.0 {levels {1 100 Y}} 3.2899]] \
        [outcome [judged 10.0 {levels {0 101 Y}} 0.0099]] [outcome [judged 10.0 {levels {0 101 Y}} 0.0101]]
} -result {{pass {}} {fail level} {pass {}} {fail level}}

# SPREAD
# the candidate's worst delay in each seed, against 300 ps in every seed of
# the reference
proc spread_case {worsts sigma} {
    set references [lrepeat [llength $worsts] [sample]]
    set candidates [lmap worst $worsts {sample worst $worst {delays {1 101 100 Y}} $worst}]
    study::judge $references $candidates $sigma
}

test choose-spread-1 {a spread of the step error just under a tenth of sigma passes, just over fails} -body {
    list [outcome [spread_case {301.0 301.199 301.1 301.05} 2.0]] [outcome [spread_case {301.0 301.201 301.1 301.05} 2.0]]
} -result {{pass {}} {fail spread}}

test choose-spread-2 {the spread is the largest step error less the least, in either order} -body {
    lmap worsts {{301.0 301.5 301.2 301.3} {301.5 301.3 301.2 301.0}} {
        format %.3f [dict get [spread_case $worsts 10.0] spread]
    }
} -result {0.500 0.500}

test choose-spread-3 {the step error is the candidate's worst delay less the reference's, seed by seed} -body {
    set references [list [sample worst 300.0] [sample worst 310.0 {delays {1 101 100 Y}} 310.0]]
    set candidates [list [sample worst 301.0 {delays {1 101 100 Y}} 301.0] [sample worst 311.0 {delays {1 101 100 Y}} 311.0]]
    set judged [study::judge $references $candidates 10.0]
    list [lmap error [dict get $judged errors] {format %.2f $error}] [format %.2f [dict get $judged spread]]
} -result {{1.00 1.00} 0.00}

test choose-sigma-1 {sigma is the sample standard deviation, n-1, as signoff's} -body {
    list [format %.6f [study::sigma {1.0 2.0 3.0 4.0}]] [catch {study::sigma {1.0}} message] $message
} -result {1.290994 1 {study: a sigma needs two samples or more, not 1}}

# PICK
test choose-pick-1 {the largest passing candidate is picked, in either order, though a larger one fails} -body {
    set candidates {{5p pass} {10p pass} {15p pass} {20p fail} {25p fail}}
    list [study::pick $candidates] [study::pick [lreverse $candidates]] [study::pick {{10p pass} {5p pass}}]
} -result {15p 15p 10p}

test choose-pick-2 {a larger step passing after a failed one is still the pick} -body {
    study::pick {{20p fail} {30p pass} {25p fail}}
} -result 30p

test choose-pick-3 {no passing candidate fails} -body {
    list [catch {study::pick {{5p fail} {10p fail}}} message] $message
} -result {1 {study: no candidate step passes}}

# REFERENCE AND CANDIDATE
test choose-reference-1 {a reference that lacks a transition the candidate has fails} -body {
    set reference [sample]
    dict unset reference delays {2 100 110 Y}
    list [catch {study::judge [list $reference] [list [sample]] 10.0} message] $message
} -result {1 {study: the reference lacks the edge 2 100 110 Y, which the candidate has}}

test choose-reference-2 {a reference that lacks a level the candidate has fails} -body {
    set reference [sample]
    dict unset reference levels {2 110 Y}
    list [catch {study::judge [list $reference] [list [sample]] 10.0} message] $message
} -result {1 {study: the reference lacks the level 2 110 Y, which the candidate has}}

test choose-reference-3 {a reference that misses a transition fails} -body {
    list [catch {study::judge [list [sample misses 1]] [list [sample]] 10.0} message] $message
} -result {1 {study: the reference misses 1 transitions}}

test choose-candidate-1 {a candidate that lacks an edge of the reference, or misses, fails} -body {
    set candidate [sample]
    dict unset candidate delays {2 100 110 Y}
    set lacking [study::judge [list [sample]] [list $candidate] 10.0]
    list [outcome $lacking] [dict get $lacking lacks] [outcome [judged 10.0 misses 1]]
} -result {{fail lacks} {{edge 2 100 110 Y}} {fail misses}}

test choose-raw-1 {a raw cell's candidate must miss what its reference misses, seed by seed, in either direction} -body {
    set reference [sample misses 2]
    set same [study::judge [list $reference] [list [sample misses 2]] 10.0 1]
    set more [study::judge [list $reference] [list [sample misses 3]] 10.0 1]
    set fewer [study::judge [list $reference] [list [sample misses 1]] 10.0 1]
    list [outcome $same] [outcome $more] [outcome $fewer]
} -result {{pass {}} {fail misses} {fail misses}}

test choose-raw-2 {a restored cell's reference that misses still fails} -body {
    list [catch {study::judge [list [sample misses 2]] [list [sample misses 2]] 10.0 0} message] $message
} -result {1 {study: the reference misses 2 transitions}}

test choose-candidate-2 {seeds of the candidate and the reference must pair up} -body {
    list [catch {study::judge [lrepeat 4 [sample]] [lrepeat 3 [sample]] 10.0} message] $message
} -result {1 {study: 3 seeds of the candidate against 4 of the reference}}

# GRID
test choose-grid-1 {the bench's times, 0.4 ps off the ps grid, are off every candidate's grid} -body {
    study::check_grid {1.4004n 2.8004n 15.5004n} {1p 2p 5p 10p 15p 20p 25p 30p 40p 50p}
} -result {}

test choose-grid-2 {a time on a step's grid, or 0.04 ps off it, fails; 0.06 ps off passes} -body {
    list [catch {study::check_grid {1.4004n 1.4000n} {1p 20p}} message] $message \
        [catch {study::check_grid {1.40004n} {20p}} message] $message \
        [catch {study::check_grid {1.40006n} {20p}}]
} -result {1 {study: time 1.4000n lies on the grid of the 1p step} 1 {study: time 1.40004n lies on the grid of the 20p step} 0}

test choose-grid-3 {a time on a coarse step's grid alone fails} -body {
    list [catch {study::check_grid {1.4004n 0.0504n 1.5000n} {1p 2p 5p 10p 50p}} message] $message
} -result {1 {study: time 1.5000n lies on the grid of the 1p step}}

test choose-deck-1 {a deck gives its input edges and stop time, after its step and period} -body {
    study::deck_times [file join $cases deck.sp] 1.4 20p
} -result {1.4004n 1.5004n 2.8004n 2.9004n 4.2004n 4.3004n 5.7004n}

test choose-deck-2 {a deck of another step or period, or none, fails} -body {
    set deck [file join $cases deck.sp]
    list [catch {study::deck_times $deck 1.4 10p} message] [string match {study: *deck.sp is no study deck of period 1.4 ns and step 10p} $message] \
        [catch {study::deck_times $deck 1.5 20p}] [catch {study::deck_times [file join $cases nowhere.sp] 1.4 20p} message] \
        [string match {study: no deck *nowhere.sp} $message]
} -result {1 1 1 1 1}

test choose-deck-3 {a deck whose transient runs at another step than its title states fails} -body {
    set path [makeFile [string map {{0 20p} {0 10p}} [read_file [file join $cases deck.sp]]] deck_step.sp]
    list [catch {study::deck_times $path 1.4 20p} message] [string match {study: *deck_step.sp has no transient at step 20p} $message]
} -result {1 1}

# SAMPLE CSV
# a copy of the fixture in a folder of its own, the CSV naming that folder
proc sample_folder {name {fixture sample.csv} {edit {}}} {
    global cases
    set dir [makeDirectory $name]
    set text [string map [list @FOLDER@ [file normalize $dir]] [read_file [file join $cases $fixture]]]
    write_file [file join $dir study.csv] [string map $edit $text]
    file copy -force [file join $cases mismatch.txt] $dir
    return $dir
}

test choose-csv-1 {a sample's CSV gives its delays, levels, worst delay, misses and CPU time} -body {
    set figures [study::sample_figures [sample_folder csv_whole] hv_aoi21_1 1.4 20p 1]
    list [dict get $figures delays] [dict get $figures levels] [dict get $figures worst] [dict get $figures misses] [dict get $figures cpu]
} -result {{{1 101 100 Y} 324.61 {2 100 110 Y} 236.82} {{0 101 Y} 0.0000 {1 100 Y} 3.2997 {2 110 Y} 0.0003} 324.61 0 0.41}

test choose-csv-2 {a missing CSV fails} -body {
    list [catch {study::sample_figures [makeDirectory csv_missing] hv_aoi21_1 1.4 20p 1} message] \
        [string match {study: */csv_missing holds no study.csv; sample 1 of hv_aoi21_1 at tt was cut short (see its command.log)} $message]
} -result {1 1}

test choose-csv-3 {a garbled CSV fails} -body {
    list [catch {study::sample_figures [sample_folder csv_garbled garbled.csv] hv_aoi21_1 1.4 20p 1} message] \
        [string match {study: */study.csv line 19: garbled row 'delay,2,100,110,Y,236.82'} $message]
} -result {1 1}

test choose-csv-4 {a CSV cut short of its CPU time or misses fails} -body {
    lmap edit {{cpu,,,,,0.41,s\n ""} {misses,,,,,0,\n ""}} {
        catch {study::sample_figures [sample_folder csv_cut_[incr cut] sample.csv $edit] hv_aoi21_1 1.4 20p 1} message
        string map [list [file normalize [temporaryDirectory]] TMP] $message
    }
} -result {{study: TMP/csv_cut_1/study.csv lacks figure cpu; sample 1 was cut short} {study: TMP/csv_cut_2/study.csv lacks figure misses; sample 1 was cut short}}

test choose-csv-5 {a CSV of another step, period or cell fails} -body {
    set dir [sample_folder csv_other]
    list [catch {study::sample_figures $dir hv_aoi21_1 1.4 10p 1}] [catch {study::sample_figures $dir hv_aoi21_1 1.5 20p 1}] \
        [catch {study::sample_figures $dir hv_fa_mirror_1 1.4 20p 1} message] \
        [string match {study: */study.csv holds hv_aoi21_1 at tt, not hv_fa_mirror_1 at tt} $message]
} -result {1 1 1 1}

test choose-csv-6 {a CSV written in another folder fails} -body {
    set dir [sample_folder csv_moved]
    set other [makeDirectory csv_moved_copy]
    file copy -force [file join $dir study.csv] $other
    list [catch {study::sample_figures $other hv_aoi21_1 1.4 20p 1} message] [string match {study: */study.csv was written in */csv_moved, not in this folder} $message]
} -result {1 1}

test choose-csv-7 {a worst delay that is not the largest delay fails} -body {
    set dir [sample_folder csv_worst sample.csv {worst_delay,1,101,100,Y,324.61 worst_delay,2,100,110,Y,236.82}]
    list [catch {study::sample_figures $dir hv_aoi21_1 1.4 20p 1} message] $message
} -match glob -result {1 {study: */study.csv: worst delay 236.82 ps is not the largest delay, 324.61 ps}}

test choose-csv-8 {a delay written twice fails} -body {
    set dir [sample_folder csv_twice sample.csv {delay,2,100,110,Y,236.82,ps "delay,2,100,110,Y,236.82,ps\ndelay,2,100,110,Y,237.00,ps"}]
    list [catch {study::sample_figures $dir hv_aoi21_1 1.4 20p 1} message] $message
} -match glob -result {1 {study: */study.csv line 20: delay 2 100 110 Y is written twice}}

test choose-seed-1 {a sample's header sets its own seed, once; another seed, none or two fail} -body {
    set result {}
    foreach {name text} {one ".option seed=3 \n.temp 25\n" other ".option seed=13\n" none ".temp 25\n" two ".option seed=3\n.option seed=3\n"} {
        set dir [makeDirectory seed_$name]
        write_file [file join $dir header.spice] $text
        lappend result [catch {study::check_seed $dir 3}]
    }
    list $result [catch {study::check_seed [makeDirectory seed_missing] 3} message] [string match {study: no header */header.spice} $message]
} -result {{0 1 1 1} 1 1}

# NOMINAL CSV
proc nominal_copy {name edit} {
    global cases
    return [makeFile [string map $edit [read_file [file join $cases nominal_ss.csv]]] $name.csv]
}

test choose-nominal-1 {the nominal CSV's settle rows give the period and the settle time that set it} -body {
    set chosen [study::settle_period [study::nominal_settles [file join $cases nominal_ss.csv] hv_fa_mirror_1 3]]
    list [dict get $chosen period] [dict get $chosen worst]
} -result {1.4 {index 2 from 001 to 011 output S settle 1320.8}}

test choose-nominal-2 {a nominal CSV with a never fails the choice} -body {
    set path [nominal_copy nominal_never {settle,3,011,000,CO,1187.3,ps settle,3,011,000,CO,never,ps}]
    list [catch {study::settle_period [study::nominal_settles $path hv_fa_mirror_1 3]} message] $message
} -result {1 {study: transition 3 (011 to 000): CO never settles within 1% of its rail}}

test choose-nominal-3 {a nominal CSV at tt, of another cell, short of a settle row, missing or garbled fails} -body {
    set tt [nominal_copy nominal_tt {corner,,,,,ss, corner,,,,,tt,}]
    set short [nominal_copy nominal_short {"settle,3,011,000,CO,1187.3,ps\n" ""}]
    set garbled [nominal_copy nominal_garbled {1320.8,ps 1320.8}]
    set result {}
    foreach {path cell} [list $tt hv_fa_mirror_1 [file join $cases nominal_ss.csv] hv_aoi21_1 $short hv_fa_mirror_1 \
            [file join $cases nowhere.csv] hv_fa_mirror_1 $garbled hv_fa_mirror_1] {
        catch {study::nominal_settles $path $cell 3} message
        lappend result [regsub {/\S+/} $message {}]
    }
    set result
} -result {{study: nominal_tt.csv is no nominal run of hv_fa_mirror_1 at ss} {study: nominal_ss.csv is no nominal run of hv_aoi21_1 at ss} {study: nominal_short.csv holds 5 settle rows, not 6 (3 transitions of 2 outputs)} {study: no CSV nowhere.csv; the bench was cut short} {study: nominal_garbled.csv line 13: garbled row 'settle,2,001,011,S,1320.8'}}

# CONFIGURATION
test choose-config-1 {each Monte Carlo bench of signoff/hv.toml runs at the period and step of its committed choice file} -body {
    lmap cell {hv_fa_mirror_1 hv_aoi21_1} {
        set settings [study::check_choice [file join $root signoff hv.toml] $cell [file join $root study mc choice_$cell.txt]]
        expr {[dict size $settings] == 2}
    }
} -result {1 1}

# a choice file of CELL at PERIOD and STEP, as choose.tcl writes it
proc choice_file {name cell period step} {
    set candidates [list [dict create step $step edge 0.001 level 0.0002 spread 0.01 sigma 2.0 cpu 0.5 \
        reasons {} verdict pass]]
    set run [dict create folder [file join [temporaryDirectory] runs] reference 1p cpu 100.0 commit "commit 0000000" \
        machine "8 cores, made-up model"]
    set period [dict create period $period worst [dict create index 2 from 001 to 011 output S settle 1320.8]]
    makeFile [study::choice_text $cell nominal.csv $period 1p $candidates $step $run] $name
}

test choose-config-2 {a Monte Carlo bench at another period or step than its choice fails, in either value} -body {
    set config [file join $cases config.toml]
    set result [list [dict get [study::check_choice $config hv_aoi21_1 [choice_file choice_aoi.txt hv_aoi21_1 1.4 20p]] step]]
    foreach {period step} {1.5 20p 1.4 15p} {
        catch {study::check_choice $config hv_aoi21_1 [choice_file choice_off.txt hv_aoi21_1 $period $step]} message
        lappend result [regsub -all {/\S+/} $message {}]
    }
    set result
} -result {20p {study: mc_hv_aoi21_1 of config.toml runs at --period 1.4 --max-step 20p, but choice_off.txt chose 1.5 and 20p} {study: mc_hv_aoi21_1 of config.toml runs at --period 1.4 --max-step 20p, but choice_off.txt chose 1.4 and 15p}}

test choose-config-3 {a choice file that is missing, has no generator line, or no pick or period fails} -body {
    set good [read_file [choice_file choice_good.txt hv_aoi21_1 1.4 20p]]
    set result {}
    foreach {name text} [list none "" header [join [lrange [split $good \n] 1 end] \n] \
            pick [regsub -line {^pick .*$} $good {}] period [regsub -line {^period .*$} $good {}] \
            twice "$good\npick 10p\n" step [regsub -line {^pick .*$} $good {pick twenty}]] {
        set path [makeFile $text choice_$name.txt]
        if {$name eq "none"} {
            removeFile choice_$name.txt
        }
        catch {study::read_choice $path} message
        lappend result [regsub -all {/\S+/} $message {}]
    }
    set result
} -result {{study: no choice file choice_none.txt; run make mc-choose} {study: choice_header.txt does not begin with the line of its generator} {study: choice_pick.txt gives no step} {study: choice_period.txt gives no period} {study: choice_twice.txt gives its step twice} {study: 'twenty' is not a SPICE number}}

test choose-config-4 {a command's period and step are replaced, and nothing else; one short of either fails} -body {
    set command [dict get [study::bench_commands [file join $cases config.toml]] mc_hv_fa_mirror_1]
    list [study::mc_command $command 1.3 5p] [study::mc_settings [study::mc_command $command 1.3 5p]] \
        [catch {study::mc_settings "tclsh study/run.tcl hv_aoi21_1 --signoff --mc --period 1.4"} message] $message \
        [catch {study::mc_settings "tclsh study/run.tcl hv_aoi21_1 --period 1.4 --max-step"} message] $message
} -result {{tclsh study/run.tcl hv_fa_mirror_1 --signoff --mc --sequence study/mc/hv_fa_mirror_1.txt --period 1.3 --max-step 5p} {period 1.3 step 5p} 1 {study: command 'tclsh study/run.tcl hv_aoi21_1 --signoff --mc --period 1.4' does not give --max-step once, with a value} 1 {study: command 'tclsh study/run.tcl hv_aoi21_1 --period 1.4 --max-step' does not give --max-step once, with a value}}

test choose-config-7 {two benches of one name, or a bench with no name, fail} -body {
    set twice [makeFile "\[\[bench\]\]\nname = \"a\"\ncommand = \"x\"\n\n\[\[bench\]\]\nname = \"a\"\ncommand = \"y\"\n" twice.toml]
    set nameless [makeFile "\[\[bench\]\]\ncommand = \"x\"\n" nameless.toml]
    lmap path [list $twice $nameless] {
        list [catch {study::bench_commands $path} message] [regsub {^study: \S+: } $message {}]
    }
} -result {{1 {two [[bench]] tables are named a}} {1 {a [[bench]] row lacks its name}}}

test choose-config-5 {the generated configuration holds signoff/hv.toml and one bench and sigma row a step} -body {
    set config [file join $root signoff hv.toml]
    set text [study::choose_config $config hv_aoi21_1 1.4 {1p 20p} 50]
    set path [makeFile $text choose.toml]
    set commands [study::bench_commands $path]
    list [string first [read_file $config] $text] [dict size $commands] \
        [study::mc_settings [dict get $commands choose_hv_aoi21_1_1p]] [study::mc_settings [dict get $commands choose_hv_aoi21_1_20p]] \
        [lsearch -inline -index 0 [study::spec_rows $path] choose_hv_aoi21_1_20p_delay_ps] \
        [regexp -all -line {^samples = 50$} $text] [regexp -all -line {^stretch = true$} $text]
} -result {0 7 {period 1.4 step 1p} {period 1.4 step 20p} {choose_hv_aoi21_1_20p_delay_ps choose_hv_aoi21_1_20p.delay_ps} 2 14}

test choose-config-6 {a configuration without the cell's Monte Carlo bench fails} -body {
    list [catch {study::choose_config [file join $cases config.toml] hv_inv_1 1.4 {20p} 50} message] \
        [string match {study: *config.toml has no bench mc_hv_inv_1} $message]
} -result {1 1}

# CHOICE FILE
test choose-text-1 {the choice file names its generator, every candidate, the reference, period, pick, CPU, run and machine} -body {
    set candidates [list \
        [dict create step 10p edge 0.0012 level 0.0001 spread 0.05 sigma 2.27 cpu 0.61 reasons {} verdict pass] \
        [dict create step 20p edge 0.0079 level 0.0002 spread 0.23 sigma 2.27 cpu 0.50 reasons spread verdict fail]]
    set run [dict create folder [file join $root build mc_choose hv_aoi21_1] reference 1p cpu 321.4 commit "commit 0000000" \
        machine "8 cores, made-up model"]
    set period [dict create period 1.4 worst [dict create index 48 from 110 to 100 output Y settle 1355.1]]
    split [study::choice_text hv_aoi21_1 [file join $root build nominal.csv] $period 1p $candidates 10p $run] \n
} -result {{# generated by study/mc/choose.tcl from the runs in build/mc_choose/hv_aoi21_1} {cell hv_aoi21_1} {period 1.4 ns, set by the largest settle time of the nominal run at ss} {settle 1355.1 ps, transition 48 (110 to 100), Y, build/nominal.csv} {reference 1p} {seeds 1 to 4 at tt, sigma of 50 samples} {} {step  edge_%  level_mV  spread_ps  sigma_ps  cpu_s  verdict} {10p   0.120   0.10      0.050      2.270     0.61   pass} {20p   0.790   0.20      0.230      2.270     0.50   fail (spread)} {} {pick 10p} {cpu 0.61 s a sample at the pick, the mean of 50} {cpu 321 s for the whole choice} {run commit 0000000} {machine 8 cores, made-up model} {}}

test choose-text-2 {a pick that is none of the candidates fails} -body {
    set candidates [list [dict create step 10p edge 0.0 level 0.0 spread 0.0 sigma 1.0 cpu 0.5 reasons {} verdict pass]]
    set run [dict create folder [temporaryDirectory] reference 1p cpu 1.0 commit "commit 0000000" machine "8 cores, made-up model"]
    set period [dict create period 1.4 worst [dict create index 1 from 000 to 001 output S settle 1300.0]]
    list [catch {study::choice_text hv_aoi21_1 nominal.csv $period 1p $candidates 20p $run} message] $message
} -result {1 {study: the pick 20p is none of the candidates}}

test choose-machine {the machine's cores and model, and this process's CPU time, are read} -body {
    list [regexp {^[1-9][0-9]* cores, \S} [study::machine]] [expr {[study::cpu_seconds] >= 0}]
} -result {1 1}

test choose-usage {a missing cell, an unknown flag or a flag with no value fails} -body {
    lmap arguments {{} {--out x} {hv_aoi21_1 --fast} {hv_aoi21_1 --jobs} {hv_aoi21_1 --jobs 0}} {
        catch {study::choose_main $arguments} message
        string range $message 0 12
    }
} -result {{study: usage:} {study: usage:} {study: usage:} {study: usage:} {study: --jobs}}

cleanupTests
