package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study quiet.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases quiet]
set extracted [file join $root build extracted]
set small [read_file [file join $cases small.lib]]

# LIBERTY READER
# {status entry-or-error} of a Liberty TEXT
proc entry_of {text {vdd 3.3} {temp 25} {slew 0.06} {load 0.006}} {
    set path [makeFile $text quiet_case.lib]
    list [catch {study::quiet::read_entry $path quiet_cell $vdd $temp $slew $load} result] $result
}

# the same of the small Liberty edited by MAP
proc small_entry {map args} {
    global small
    entry_of [string map $map $small] {*}$args
}

# the small Liberty with the last match of PATTERN, in the table of CI
# when !A&B, replaced
proc last_replaced {pattern replacement} {
    global small
    regsub "(.*)$pattern" $small "\\1$replacement"
}

test quiet-lib-1 {the entry at 0.06 ns and 0.006 pF of cell_rise when !A&B, past an A arc and the A&!B arc} -body {
    small_entry {}
} -result {0 0.122}

test quiet-lib-2 {with the two whens swapped, the other group is taken, so the when decides and not the order} -body {
    small_entry {{"A&!B"} {"!A&B"} {"!A&B"} {"A&!B"}}
} -result {0 0.322}

test quiet-lib-3 {a group with the side state's when is taken over one with no when, in both orders} -body {
    list [small_entry {{when : "A&!B";} {}}] [small_entry {{when : "!A&B";} {} {"A&!B"} {"!A&B"}}]
} -result {{0 0.122} {0 0.322}}

test quiet-lib-4 {the committed Liberty's CI to CO arc has no when, and its one group is taken} -body {
    global root
    study::quiet::read_entry [file join $root lib hv_tt_3p30V_25C.lib] hv_fa_mirror_1 3.3 25 0.06 0.006
} -result 0.18662

test quiet-lib-5 {no group when !A&B and none without a when fails, and the A&!B one is not taken} -body {
    small_entry {{"!A&B"} {"A&B"}}
} -result {1 {quiet: the Liberty holds 0 timing groups of quiet_cell CI to CO when !A&B}}

test quiet-lib-6 {two groups without a when fail} -body {
    small_entry {{when : "A&!B";} {} {when : "!A&B";} {}}
} -result {1 {quiet: the Liberty holds 2 timing groups of quiet_cell CI to CO when !A&B}}

test quiet-lib-7 {a group with no cell_rise fails} -body {
    entry_of [last_replaced cell_rise cell_fall]
} -result {1 {quiet: quiet_cell CI to CO when !A&B has 0 cell_rise tables}}

test quiet-lib-8 {a garbled value, a short row and a garbled index fail} -body {
    list [small_entry {0.122 0.1x2}] [small_entry {{"0.121, 0.122, 0.123"} {"0.121, 0.122"}}] \
        [entry_of [last_replaced {index_2 \("0.002, 0.006, 0.018"\)} {index_2 ("0.002, 0.006 0.018")}]]
} -result {{1 {char: quiet_cell CI to CO when !A&B cell_rise: '0.1x2' is not a number}} {1 {quiet: quiet_cell CI to CO when !A&B cell_rise: values are not 3 rows of 3}} {1 {quiet: quiet_cell CI to CO when !A&B cell_rise index_2: '0.006 0.018' is not a number}}}

test quiet-lib-9 {a garbled when fails} -body {
    list [small_entry {{"!A&B"} {"!A&&B"}}] [small_entry {{"A&!B"} {"A&!A"}}] [small_entry {{"A&!B"} {" "}}]
} -result {{1 {quiet: quiet_cell CI to CO when !A&B: garbled when '!A&&B'}} {1 {quiet: quiet_cell CI to CO when !A&B: garbled when 'A&!A'}} {1 {quiet: quiet_cell CI to CO when !A&B: garbled when ' '}}}

test quiet-lib-10 {a negative_unate arc fails, because its cell_rise is timed on CI falling} -body {
    small_entry {positive_unate negative_unate}
} -result {1 {quiet: quiet_cell CI to CO when !A&B: timing_sense 'negative_unate', not positive_unate}}

test quiet-lib-11 {the index pair is read exactly: 0.061 ns or 0.0061 pF fails} -body {
    list [small_entry {} 3.3 25 0.061] [small_entry {} 3.3 25 0.06 0.0061] [small_entry {} 3.3 25 0.18 0.018]
} -result {{1 {quiet: quiet_cell CI to CO when !A&B cell_rise has no entry at exactly 0.061 ns and 0.006 pF}} {1 {quiet: quiet_cell CI to CO when !A&B cell_rise has no entry at exactly 0.06 ns and 0.0061 pF}} {0 0.133}}

test quiet-lib-12 {a table without its own index takes its template's, and with neither it fails} -body {
    global small
    set bare [regsub -all -line {^ {10}index_[12] .*\n} $small ""]
    list [entry_of $bare] [entry_of [regsub -all -line {^ {4}index_[12] .*\n} $bare ""]]
} -result {{0 0.122} {1 {quiet: quiet_cell CI to CO when !A&B cell_rise has no index_1, in the table or its template delay_3x3}}}

test quiet-lib-13 {a Liberty of another corner or unit fails} -body {
    list [small_entry {} 3.0] [small_entry {} 3.3 125] [small_entry {{"1ns"} {"1ps"}}] \
        [small_entry {{(1, pf)} {(1, ff)}}]
} -result {{1 {quiet: the Liberty's nom_voltage is '3.3', not 3.0 of the run}} {1 {quiet: the Liberty's nom_temperature is '25.0', not 125 of the run}} {1 {quiet: the Liberty's time_unit is '1ps', not 1ns}} {1 {quiet: the Liberty gives no capacitive_load_unit (1, pf)}}}

test quiet-lib-14 {a missing cell or pin, a missing file and an unclosed group fail} -body {
    global small
    set path [makeFile [string range [string trimright $small] 0 end-1] quiet_unclosed.lib]
    list [small_entry {quiet_cell other_cell}] [small_entry {{pin (CO)} {pin (C0)}}] \
        [catch {study::quiet::read_entry [file join [temporaryDirectory] nowhere.lib] quiet_cell 3.3 25 0.06 0.006} message] \
        [string match "char: no Liberty *nowhere.lib" $message] \
        [catch {study::quiet::read_entry $path quiet_cell 3.3 25 0.06 0.006} message] $message
} -result [list {1 {quiet: the Liberty holds 0 cells quiet_cell}} {1 {quiet: quiet_cell has 0 pins CO in the Liberty}} 1 1 1 \
    "char: Liberty: expected '\}' to close group library"]

# LOG
set good "delay               =  1.778382e-10 targ=  3.280882e-10 trig=  1.502500e-10
settled             =  3.300000e+00
quiet_min           =  3.260814e+00 at=  3.227500e-10
quiet: done
"

proc log_figures {text} {
    set dir [makeDirectory quiet_log]
    write_file [file join $dir ngspice.log] $text
    list [catch {study::quiet::read_log $dir 3.3} result] [regsub -all {/\S+/quiet_log} $result DIR]
}

test quiet-log-1 {a whole log gives the delay, the settled level and the quiet pin's least level} -body {
    log_figures $good
} -result {0 {delay 1.778382e-10 settled 3.3 quiet_min 3.260814}}

test quiet-log-2 {a log without the delay measure fails, and so does one that gives it twice} -body {
    set lines [split $good \n]
    list [log_figures [join [lrange $lines 1 end] \n]] [log_figures "[lindex $lines 0]\n$good"]
} -result {{1 {quiet: DIR: ngspice.log holds 0 delay measures, not one}} {1 {quiet: DIR: ngspice.log holds 2 delay measures, not one}}}

test quiet-log-3 {a failed measure, a garbled delay and a run without its last marker fail} -body {
    list [log_figures "Error: measure  delay  (TARG) : out of interval\n meas tran delay trig v(pin_ci) failed!\n$good"] \
        [log_figures [string map {1.778382e-10 1.77838x-10} $good]] \
        [log_figures [string map {"quiet: done" ""} $good]]
} -result {{1 {char: DIR: ngspice reports 'Error: measure  delay  (TARG) : out of interval'}} {1 {quiet: DIR: delay '1.77838x-10' is not a number}} {1 {char: DIR: ngspice.log lacks 'quiet: done'; the run stopped early}}}

test quiet-log-4 {the output within 1% of VDD at the window's end passes, just past it on either side fails} -body {
    lmap level {3.268 3.266 3.332 3.334} {
        lindex [log_figures [string map [list 3.300000e+00 $level] $good]] 0
    }
} -result {0 1 0 1}

test quiet-log-5 {a delay of zero or less fails} -body {
    log_figures [string map {1.778382e-10 -1.0e-12} $good]
} -result {1 {quiet: DIR: a delay of -1e-12 s is not positive}}

test quiet-lines {the printed figures, the excess above and below the Liberty, and a Liberty entry of zero} -body {
    set above [study::quiet::lines {driven {delay 110e-12} ideal {delay 99e-12}} 0.1]
    set below [study::quiet::lines {driven {delay 95e-12} ideal {delay 99e-12}} 0.1]
    list $above [lindex $below end] [catch {study::quiet::lines {driven {delay 1e-10} ideal {delay 1e-10}} 0} message] $message
} -result {{{delay_ps = 110.00} {ideal_ps = 99.00} {liberty_ps = 100.00} {excess_pct = 10.00}} {excess_pct = -5.00} 1 {quiet: a Liberty entry of 0 ns is not positive}}

# POINT AND DECK
test quiet-point {the characteriser's point: 0.06 ns and one hv_inv_1 load at the cell's drive, its window and step} -body {
    lmap {cell corner} {hv_fa_mirror_1 tt hv_fa_mirror_1 ss hv_buf_2 tt quiet_mux_core tt} {
        study::quiet::point $cell $corner
    }
} -result {{slew 0.06 load 0.006 full 0.1 half 1.6 step 5} {slew 0.06 load 0.006 full 0.1 half 1.78 step 5} {slew 0.06 load 0.012 full 0.1 half 1.6 step 5} {slew 0.06 load 0.006 full 0.1 half 1.6 step 5}}

proc bench_deck {held} {
    set options [dict create corner tt vdd 3.3 temp 25 header "" cell hv_fa_mirror_1 netlist cell.spice inverter inv.spice]
    study::quiet::deck $options {A B CI S CO VDD VSS} [study::quiet::point hv_fa_mirror_1 tt] $held
}

test quiet-deck-1 {the driven deck: CI's ramp, B from hv_inv_1 through 5 kohm and 15 fF, A on VSS, both outputs loaded} -body {
    set deck [bench_deck driven]
    lmap pattern {
        {^VCI pin_ci 0 pwl\(0 0 0\.10025n 0 0\.20025n 3\.3\)$}
        {^XQUIET vss quiet vdd vss hv_inv_1$}
        {^RQUIET quiet pin_b 5k$}
        {^CQUIET pin_b 0 15f$}
        {^X1 vss pin_b pin_ci pin_s pin_co vdd vss hv_fa_mirror_1$}
        {^CLOAD_(S|CO) pin_(s|co) 0 0\.006p$}
        {^tran 1p 1\.70050n 0 5p$}
        {^meas tran delay trig v\(pin_ci\) val=1\.65 rise=1 targ v\(pin_co\) val=1\.65 rise=last$}
        {^VB }
    } {regexp -all -line $pattern $deck}
} -result {1 1 1 1 1 2 1 1 0}

test quiet-deck-2 {the ideal deck holds B at VDD and has no driver} -body {
    set deck [bench_deck ideal]
    list [regexp -all -line {^VB pin_b 0 3\.3$} $deck] [regexp -all -line {^[XRC]QUIET } $deck] \
        [regexp -all -line {^X1 vss pin_b pin_ci pin_s pin_co vdd vss hv_fa_mirror_1$} $deck]
} -result {1 0 1}

# COMMAND LINE
# main with ENVIRONMENT set in place of the signoff variables
proc quiet_main {arguments {environment {}}} {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $environment
    set status [catch {study::quiet::main $arguments} result]
    array unset env SIGNOFF_*
    array set env $saved
    list $status $result
}

set usage [lindex [quiet_main {}] 1]

test quiet-args-1 {no cell, a flag for a cell, no corner, no --lib, a --lib without its file and an unknown flag fail with the usage} -body {
    set results {}
    foreach arguments {{} {--lib x.lib} {hv_fa_mirror_1 --lib x.lib} {hv_fa_mirror_1 tt} {hv_fa_mirror_1 tt --lib}
            {hv_fa_mirror_1 tt --lib x.lib --slew 0.06} {hv_fa_mirror_1 tt --lib {}} {hv_fa_mirror_1 tt ss --lib x.lib}} {
        lappend results [expr {[quiet_main $arguments] eq [list 1 $usage]}]
    }
    list $results [string match "quiet: usage: tclsh study/quiet.tcl CELL CORNER --lib FILE*" $usage]
} -result {{1 1 1 1 1 1 1 1} 1}

test quiet-args-2 {an unknown corner and a cell without an extracted netlist fail} -body {
    global root
    list [quiet_main {hv_fa_mirror_1 xx --lib x.lib}] \
        [quiet_main [list hv_fa_nothing_1 tt --lib [file join $root lib hv_tt_3p30V_25C.lib]]]
} -result [list {1 {char: unknown corner 'xx' (known: tt ss ff)}} \
    [list 1 "quiet: no netlist [file join $extracted hv_fa_nothing_1.spice]; run signoff extract signoff/hv.toml first"]]

# SIGNOFF
# signoff's variables for a run of hv_fa_mirror_1 at CORNER in a folder
# NAME, with a header that selects the kit's section as signoff writes it
proc signoff_environment {name corner} {
    global extracted
    set dir [makeDirectory $name]
    set info [char::corner_info $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    write_file [file join $dir header.spice] "* $corner\n.lib $models mos_[dict get $info process]\n.option seed=1\n.temp [dict get $info temp]\n.param vdd=[dict get $info vdd]\n"
    file copy -force [file join $extracted hv_fa_mirror_1.spice] [file join $dir cells.spice]
    dict create SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
        SIGNOFF_NETLIST [file join $dir cells.spice] SIGNOFF_CORNER $corner \
        SIGNOFF_VDD [dict get $info vdd] SIGNOFF_TEMP [dict get $info temp]
}

test quiet-signoff-1 {under --signoff, a variable left out, another corner, --lib and --out fail} -body {
    set environment [signoff_environment quiet_signoff_args tt]
    list [quiet_main {hv_fa_mirror_1 --signoff} [dict remove $environment SIGNOFF_TEMP]] \
        [quiet_main {hv_fa_mirror_1 ss --signoff} $environment] \
        [quiet_main {hv_fa_mirror_1 --signoff --lib x.lib} $environment] \
        [quiet_main {hv_fa_mirror_1 --signoff --out x} $environment]
} -result {{1 {study: --signoff needs SIGNOFF_TEMP from signoff}} {1 {quiet: the command line names corner ss, but signoff runs this bench at tt (SIGNOFF_CORNER)}} {1 {quiet: --lib and --out have no use with --signoff, which reads the corner's committed Liberty and writes in $SIGNOFF_DIR}} {1 {quiet: --lib and --out have no use with --signoff, which reads the corner's committed Liberty and writes in $SIGNOFF_DIR}}}

test quiet-signoff-2 {under --signoff at a corner with no committed Liberty the bench fails before it runs} -body {
    global root
    set environment [signoff_environment quiet_signoff_ff ff]
    lassign [quiet_main {hv_fa_mirror_1 --signoff} $environment] status message
    list $status [expr {$message eq "char: no Liberty [file join $root lib hv_ff_3p60V_m40C.lib]"}] \
        [file exists [file join [dict get $environment SIGNOFF_DIR] quiet]]
} -result {1 1 0}

# NGSPICE RUNS
# Real runs at tt on signoff's extraction. The Liberty's CI to CO arc is the
# worst of both side states, so the ideal run at !A&B is a second simulation
# of its entry only within the 5% that separates the two.
proc figures {lines} {
    set result [dict create]
    foreach line $lines {
        if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            error "garbled line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

test quiet-run-tt {hv_fa_mirror_1 at tt: the ideal run within 5% of the Liberty, and a driven B within 2% of the ideal one} -body {
    global root
    set out [makeDirectory quiet_tt]
    lassign [quiet_main [list hv_fa_mirror_1 tt --lib [file join $root lib hv_tt_3p30V_25C.lib] --out $out]] status lines
    if {$status} {
        error $lines
    }
    puts "quiet-run-tt: [join $lines {, }]"
    set found [figures $lines]
    dict with found {}
    list [dict keys $found] $liberty_ps [expr {abs($ideal_ps - $liberty_ps) / $liberty_ps < 0.05}] \
        [expr {abs($delay_ps - $ideal_ps) / $ideal_ps < 0.02}]
} -result {{delay_ps ideal_ps liberty_ps excess_pct} 186.62 1 1}

test quiet-run-signoff {under --signoff the deck takes signoff's header and netlist and gives the one-off run's figures} -body {
    global root
    set environment [signoff_environment quiet_signoff_tt tt]
    lassign [quiet_main {hv_fa_mirror_1 --signoff} $environment] status lines
    if {$status} {
        error $lines
    }
    set out [makeDirectory quiet_tt_again]
    lassign [quiet_main [list hv_fa_mirror_1 tt --lib [file join $root lib hv_tt_3p30V_25C.lib] --out $out]] status oneoff
    set deck [read_file [file join [dict get $environment SIGNOFF_DIR] quiet driven deck.sp]]
    list [expr {$lines eq $oneoff}] \
        [regexp -line "^\\.include \"[dict get $environment SIGNOFF_HEADER]\"\$" $deck] \
        [regexp -line "^\\.include \"[dict get $environment SIGNOFF_NETLIST]\"\$" $deck] \
        [regexp -line {^\.lib } $deck]
} -result {1 1 1 0}

# A core whose carry multiplexer passes pin B itself: B's driver and wire
# then lie in the charging path of CO.
test quiet-run-core {an unbuffered core is slower with B driven through 5 kohm and 15 fF than with B ideal} -body {
    global cases extracted
    set options [dict create corner tt vdd 3.3 temp 25 header "" cell quiet_mux_core \
        netlist [file join $cases mux_core.spice] inverter [file join $extracted hv_inv_1.spice] \
        folder [makeDirectory quiet_core]]
    set figures [study::quiet::run $options]
    set delay [expr {1e12 * [dict get $figures driven delay]}]
    set ideal [expr {1e12 * [dict get $figures ideal delay]}]
    puts "quiet-run-core: [format %.2f $delay] ps with B driven, [format %.2f $ideal] ps with B ideal,\
        B down to [format %.3f [dict get $figures driven quiet_min]] V, CPU [dict get $figures driven cpu] and [dict get $figures ideal cpu] s"
    list [expr {$delay > $ideal + 10.0}] [expr {[dict get $figures driven quiet_min] < 3.0}]
} -result {1 1}

cleanupTests
