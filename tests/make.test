package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [makeDirectory make_scratch]

source [file join $root tests helpers.tcl]

# a copy of what the layout build reads
proc fresh_copy {name} {
    global root scratch
    project_copy $root $scratch $name {Makefile layout tech cells}
}

proc built {copy} {
    lsort [lmap path [glob -nocomplain -directory [file join $copy build] gds/* lef/*] {file tail $path}]
}

proc edit {path from to} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
}

test make-1 {a wrong PDK_ROOT fails loudly and writes no view} -body {
    set copy [fresh_copy pdk]
    lassign [run_make $copy PDK_ROOT=/nonexistent -k all] status output
    list $status [string match "*no ihp-sg13g2 technology at /nonexistent/*" $output] [built $copy]
} -result {1 1 {}}
test make-2 {a good build after it makes every view} -body {
    lassign [run_make $copy {} build/gds/hv_fill_1.gds build/gds/hv_tap.gds] status output
    list $status [built $copy]
} -result {0 {hv_fill_1.gds hv_fill_1.lef hv_tap.gds hv_tap.lef}}
test make-3 {a wrong PDK_ROOT after a good build still fails} -body {
    lindex [run_make $copy PDK_ROOT=/nonexistent build/gds/hv_fill_1.gds] 0
} -result 1

test make-4 {a cell source that begins another cell fails and writes neither cell} -body {
    set copy [fresh_copy name]
    edit [file join $copy cells hv_tiehi hv_tiehi.tcl] "hv::begin hv_tiehi" "hv::begin hv_tielo"
    lassign [run_make $copy {} build/gds/hv_tiehi.gds] status output
    list $status [string match "*begins cell 'hv_tielo', not 'hv_tiehi'*" $output] [built $copy]
} -result {1 1 {}}
test make-5 {the mended source builds} -body {
    edit [file join $copy cells hv_tiehi hv_tiehi.tcl] "hv::begin hv_tielo" "hv::begin hv_tiehi"
    lassign [run_make $copy {} build/gds/hv_tiehi.gds] status output
    list $status [built $copy]
} -result {0 {hv_tiehi.gds hv_tiehi.lef}}

test make-6 {the template study's variables are refused by the library build} -body {
    set copy [fresh_copy leak]
    set result {}
    foreach variable {HV_HEIGHT=4.62 HV_DIGIBND=1 HV_BUILD=/tmp HV_SOURCE=cells/hv_inv_1/hv_inv_1.tcl} {
        lassign [run_make $copy $variable build/gds/hv_fill_1.gds] status output
        lappend result $status [string match "*[lindex [split $variable =] 0] is set*" $output]
    }
    lappend result [built $copy]
} -result {1 1 1 1 1 1 1 1 {}}

test make-7 {a Magic that exits 0 and writes nothing fails, and the old views are gone} -body {
    set copy [fresh_copy silent]
    run_make $copy {} build/gds/hv_fill_1.gds
    set bin [file join $copy bin]
    file mkdir $bin
    set handle [open [file join $bin magic] w]
    puts $handle "#!/bin/sh\n# stand-in for magic that draws nothing\nexit 0"
    close $handle
    file attributes [file join $bin magic] -permissions 0755
    after 1000
    edit [file join $copy cells hv_fill_1 hv_fill_1.tcl] "hv::rails" "hv::rails\n"
    lassign [run_make $copy [list PATH=$bin:$::env(PATH)] build/gds/hv_fill_1.gds] status output
    list $status [string match "*Magic wrote no build/gds/hv_fill_1.gds*" $output] [built $copy]
} -result {1 1 {}}

test make-8 {a GDS that holds another cell fails the recipe's check} -body {
    set copy [fresh_copy other]
    set bin [file join $copy bin]
    file mkdir $bin
    set handle [open [file join $bin magic] w]
    puts $handle "#!/bin/sh\n# stand-in for magic that writes hv_inv_1's views under hv_fill_1's name\nmkdir -p build/gds build/lef"
    puts $handle "cp [file join $root build gds hv_inv_1.gds] build/gds/hv_fill_1.gds"
    puts $handle "cp [file join $root build lef hv_inv_1.lef] build/lef/hv_fill_1.lef"
    close $handle
    file attributes [file join $bin magic] -permissions 0755
    lassign [run_make $copy [list PATH=$bin:$::env(PATH)] build/gds/hv_fill_1.gds] status output
    list $status [string match "*holds no MACRO hv_fill_1*" $output] [built $copy]
} -result {1 1 {}}

# LIBERTY RECIPES
# A copy whose char/char.tcl is tests/cases/char_standin.tcl; the extracted
# netlists are taken as made (make -o), because the stand-in never reads them.
set cells [exec -ignorestderr tclsh [file join $root layout cells.tcl] [file join $root signoff hv.toml]]
set made [concat {*}[lmap cell $cells {list -o build/extracted/$cell.spice}]]
set tt_lib build/lib/hv_tt_3p30V_25C.lib
set ss_lib build/lib/hv_ss_3p00V_125C.lib

proc lib_copy {name {items {Makefile char layout tech cells}}} {
    global root scratch
    set copy [project_copy $root $scratch $name $items]
    file copy -force [file join $root tests cases char_standin.tcl] [file join $copy char char.tcl]
    return $copy
}

proc lib_make {copy mode args} {
    global root made
    run_make $copy [list STANDIN_CHAR=$mode STANDIN_LIBS=[file join $root build lib]] {*}$made {*}$args
}

proc calls {copy} {
    set path [file join $copy char_calls.txt]
    expr {[file exists $path] ? [string trim [read_file $path]] : ""}
}

proc first_line {path} {
    lindex [split [read_file $path] \n] 0
}

# stale Liberty files of an earlier run, newer than the copy's sources
proc stale_libs {copy} {
    global root tt_lib ss_lib
    file mkdir [file join $copy build lib]
    foreach lib [list $tt_lib $ss_lib] {
        write_file [file join $copy $lib] [read_file [file join $root $lib]]
    }
}

test make-9 {CORNER=tt on the command line still builds the ss Liberty at ss, and only a fresh one is committed} -body {
    set copy [lib_copy corner]
    stale_libs $copy
    after 1000
    file mtime [file join $copy char liberty.tcl] [clock seconds]
    lassign [lib_make $copy good CORNER=tt committed-views] status output
    list $status [calls $copy] [first_line [file join $copy lib hv_ss_3p00V_125C.lib]] \
        [regexp {library \(hv_ss_3p00V_125C\)} [read_file [file join $copy lib hv_ss_3p00V_125C.lib]]]
} -result [list 0 "tt --lib $tt_lib PDK_ROOT=$env(PDK_ROOT)\nss --lib $ss_lib PDK_ROOT=$env(PDK_ROOT)" {/* stand-in run */} 1]

foreach {mode pattern} {
    none  "*char: no Liberty build/lib/hv_ss_3p00V_125C.lib*"
    other "*the Liberty is library hv_tt_3p30V_25C, not hv_ss_3p00V_125C*"
    short "*hv_ss_3p00V_125C lacks cell hv_tap*"
    fail  "*build/lib/hv_ss_3p00V_125C.lib*Error 1*"
} {
    test make-lib-$mode "a characteriser that writes $mode fails and leaves no Liberty, not even the stale one" -body {
        set copy [lib_copy $mode]
        stale_libs $copy
        after 1000
        file mtime [file join $copy char liberty.tcl] [clock seconds]
        lassign [lib_make $copy $mode $ss_lib] status output
        list $status [string match $pattern $output] [file exists [file join $copy $ss_lib]]
    } -result {1 1 0}
}

test make-10 {PDK_ROOT unset reaches the characteriser as the Makefile's default} -body {
    set copy [lib_copy unset]
    lassign [run_make $copy [list -u PDK_ROOT STANDIN_CHAR=good STANDIN_LIBS=[file join $root build lib]] {*}$made $ss_lib] status output
    list $status [calls $copy]
} -result [list 0 "ss --lib $ss_lib PDK_ROOT=/opt/pdk"]

# 1 PS REFERENCE
set tt_reference build/char_reference/hv_tt_3p30V_25C.txt
foreach {mode expected} {
    equal   {0 1 0 1}
    shifted {1 0 1 1}
} {
    test make-reference-$mode "the 1 ps comparison of a reference run that is $mode" -body {
        set copy [lib_copy reference_$mode]
        lassign [run_make $copy [list STANDIN_CHAR=good STANDIN_REFERENCE=$mode STANDIN_LIBS=[file join $root build lib]] \
            {*}$made $tt_reference] status output
        list $status [file exists [file join $copy $tt_reference]] [file exists [file join $copy $tt_reference.part]] \
            [string match "*--step 1 --lib build/char_reference/hv_tt_3p30V_25C.lib*" [calls $copy]]
    } -result $expected
}

# KIT FILES
# A kit of links to the real one, with copies of the files that a test
# changes, so that make sees their times.
proc shadow_kit {real fake paths} {
    file mkdir $fake
    foreach entry [glob -nocomplain -tails -directory $real * .*] {
        if {$entry in {. ..}} {
            continue
        }
        set inner {}
        set whole 0
        foreach path $paths {
            set parts [file split $path]
            if {[lindex $parts 0] ne $entry} {
                continue
            }
            if {[llength $parts] == 1} {
                set whole 1
            } else {
                lappend inner [file join {*}[lrange $parts 1 end]]
            }
        }
        set target [file join $real $entry]
        if {$whole} {
            file copy $target [file join $fake $entry]
        } elseif {[llength $inner]} {
            shadow_kit $target [file join $fake $entry] $inner
        } else {
            file link -symbolic [file join $fake $entry] $target
        }
    }
}

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $scratch kit]
file delete -force $kit
shadow_kit [file join $pdk_root ihp-sg13g2] [file join $kit ihp-sg13g2] {
    libs.tech/ngspice/models/cornerMOShv.lib libs.tech/ngspice/.spiceinit libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
}

proc touch {path} {
    file mtime $path [clock seconds]
}

test make-11 {a changed model library or .spiceinit makes the Liberty again} -body {
    set copy [lib_copy models]
    set variables [list PDK_ROOT=$kit STANDIN_CHAR=good STANDIN_LIBS=[file join $root build lib]]
    set result [lindex [run_make $copy $variables {*}$made $tt_lib] 0]
    lappend result [lindex [run_make $copy $variables -q {*}$made $tt_lib] 0]
    foreach file {models/cornerMOShv.lib .spiceinit} {
        after 1000
        touch [file join $kit ihp-sg13g2 libs.tech ngspice $file]
        lappend result [lindex [run_make $copy $variables -q {*}$made $tt_lib] 0]
        lappend result [lindex [run_make $copy $variables {*}$made $tt_lib] 0]
    }
    lappend result [llength [split [calls $copy] \n]]
} -result {0 0 1 0 1 0 3}

test make-12 {a changed technology LEF places and routes the block again} -body {
    set copy [project_copy $root $scratch block {Makefile block layout tech cells lef lib}]
    file mkdir [file join $copy build block]
    foreach file {hv_block.odb hv_block.def flow_report.txt} {
        write_file [file join $copy build block $file] "made\n"
    }
    set before [lindex [run_make $copy [list PDK_ROOT=$kit] -q build/block/hv_block.def] 0]
    after 1000
    touch [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    list $before [lindex [run_make $copy [list PDK_ROOT=$kit] -q build/block/hv_block.def] 0]
} -result {0 1}

test make-13 {a kit without its model library fails loudly} -body {
    set copy [lib_copy nomodels]
    set bare [file join $scratch bare_kit]
    file delete -force $bare
    shadow_kit [file join $pdk_root ihp-sg13g2] [file join $bare ihp-sg13g2] {libs.tech/ngspice/models/cornerMOShv.lib}
    file delete [file join $bare ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    lassign [run_make $copy [list PDK_ROOT=$bare STANDIN_CHAR=good STANDIN_LIBS=[file join $root build lib]] {*}$made $tt_lib] status output
    list $status [string match "*hv: no $bare/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib; PDK_ROOT must hold ihp-sg13g2*" $output] [calls $copy]
} -result {1 1 {}}
test make-14 {make -B on the kit's files that exist passes, and on a missing one fails} -body {
    set copy [lib_copy kit_b]
    set kit_files [lmap path {libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef libs.tech/ngspice/.spiceinit
        libs.tech/ngspice/models/cornerMOShv.lib libs.tech/magic/ihp-sg13g2.magicrc} {
        file join $pdk_root ihp-sg13g2 $path
    }]
    lassign [run_make $copy [list PDK_ROOT=$pdk_root] -B {*}$kit_files] present
    set bare [file join $scratch bare_kit_b]
    file delete -force $bare
    shadow_kit [file join $pdk_root ihp-sg13g2] [file join $bare ihp-sg13g2] {libs.tech/ngspice/.spiceinit}
    file delete [file join $bare ihp-sg13g2 libs.tech ngspice .spiceinit]
    set missing [file join $bare ihp-sg13g2 libs.tech ngspice .spiceinit]
    lassign [run_make $copy [list PDK_ROOT=$bare] -B $missing] status output
    list $present $status [string match "*hv: no $missing; PDK_ROOT must hold ihp-sg13g2*" $output]
} -result {0 1 1}

# STUDY AND CHECK RECIPES
# A copy whose signoff is a stand-in on PATH and whose study/report.tcl is a
# stand-in; both log their calls in calls.txt. The stand-in signoff sim
# writes a study.csv (STANDIN_SIM good), none (none) or one and then fails
# (fail). The report writes a whole report (STANDIN_REPORT good), one
# without its MISSES section (partial), its MONTE CARLO section (no_mc) or
# its RAW CELLS section (no_raw),
# or a whole one and then fails (fail). A stale report of an earlier run
# stands in each copy. Views,
# template and block are taken as made.
set study_made [concat $made {*}[lmap cell [concat $cells fa_mux10_raw] {list -o build/gds/$cell.gds}] -o views -o template -o block]

proc study_copy {name} {
    global root scratch
    set copy [project_copy $root $scratch $name {Makefile char layout tech cells lef study}]
    file mkdir [file join $copy tests cases study] [file join $copy build study] [file join $copy bin]
    file copy [file join $root tests cases study sequence.txt] [file join $copy tests cases study]
    write_file [file join $copy bin signoff] {#!/bin/sh
# stand-in for signoff in the make tests
echo "signoff $*" >> calls.txt
if [ "$1" = run ]; then
    exit "${STANDIN_RUN:-0}"
fi
bench=$3
shift 3
while [ $# -gt 0 ]; do
    case "$1" in
        --corner) corner=$2; shift 2;;
        --out) out=$2; shift 2;;
        *) shift;;
    esac
done
mkdir -p "$out/spec/$bench/$corner"
[ "${STANDIN_SIM:-good}" = none ] || echo "figure,index,from,to,output,value,unit" > "$out/spec/$bench/$corner/study.csv"
[ "${STANDIN_SIM:-good}" != fail ]
}
    file attributes [file join $copy bin signoff] -permissions 0755
    write_file [file join $copy study report.tcl] {# stand-in for the study report in the make tests
set handle [open calls.txt a]
puts $handle "report $argv"
close $handle
set mode [expr {[info exists env(STANDIN_REPORT)] ? $env(STANDIN_REPORT) : "good"}]
set handle [open [lindex $argv end] w]
puts $handle "generated by study/report.tcl from the stand-in"
if {$mode ne "partial"} {
    puts $handle "\nMISSES"
}
if {$mode ne "no_raw"} {
    puts $handle "\nRAW CELLS\nstand-in raw table"
}
if {$mode ne "no_mc"} {
    puts $handle "\nMONTE CARLO\nstand-in Monte Carlo table"
}
close $handle
exit [expr {$mode eq "fail"}]
}
    write_file [file join $copy tests all.tcl] {# stand-in for the tests in the make tests
set handle [open calls.txt a]
puts $handle "tests"
close $handle
exit [expr {[info exists env(STANDIN_TESTS)] ? $env(STANDIN_TESTS) : 0}]
}
    write_file [file join $copy signoff pending] "# stand-in\nhv:stand-in  a pending row\n"
    write_file [file join $copy build study report.txt] "generated by study/report.tcl from a stale run\n\nMISSES\n"
    return $copy
}

proc study_make {copy variables args} {
    global study_made
    run_make $copy [concat [list PATH=[file join $copy bin]:$::env(PATH)] $variables] {*}$study_made {*}$args
}

proc study_calls {copy} {
    set path [file join $copy calls.txt]
    expr {[file exists $path] ? [string trim [read_file $path]] : ""}
}

proc report_text {copy} {
    set path [file join $copy build study report.txt]
    expr {[file exists $path] ? [read_file $path] : ""}
}

set sims {}
foreach run {hv_fa_mirror_1_tt hv_fa_mirror_1_ss hv_aoi21_1_tt hv_aoi21_1_ss} {
    regexp {^(.*)_(tt|ss)$} $run -> cell corner
    lappend sims "signoff sim signoff/hv.toml study_$cell --corner $corner --out build/study/sim/$run"
}
foreach corner {tt ss ff} {
    lappend sims "signoff sim signoff/adders.toml study_fa_mux10_raw --corner $corner --out build/study/sim/fa_mux10_raw_$corner"
}

test make-study-1 {make study runs signoff sim once a cell and corner, each in a folder of its own, then the report on build/study/sim} -body {
    set copy [study_copy study_sims]
    lassign [study_make $copy {} -j4 study] status output
    set calls [split [study_calls $copy] \n]
    list $status [lsort [lrange $calls 0 end-1]] [lindex $calls end] [string match "*from the stand-in*" [report_text $copy]]
} -result [list 0 [lsort $sims] {report build/study/sim --raw build/study/sim --out build/study/report.txt} 1]

test make-study-2 {a second make study runs no bench again and writes the report again} -body {
    file delete [file join $copy calls.txt]
    lassign [study_make $copy {} study] status output
    list $status [study_calls $copy]
} -result {0 {report build/study/sim --raw build/study/sim --out build/study/report.txt}}

foreach {mode pattern} {
    fail {*signoff sim signoff/hv.toml study_*Error 1*}
    none {*hv: study: signoff sim wrote no study.csv for hv_*}
} {
    test make-study-sim-$mode "a signoff sim that ends with $mode fails make study, leaves no report and is run again next time" -body {
        set copy [study_copy study_sim_$mode]
        lassign [study_make $copy [list STANDIN_SIM=$mode] study] status output
        set logs [glob -nocomplain -directory [file join $copy build study sim] *.log]
        lassign [study_make $copy [list STANDIN_SIM=$mode] study] again
        list $status [string match $pattern $output] [report_text $copy] $logs $again \
            [llength [lsearch -all [split [study_calls $copy] \n] "signoff sim *"]] [lsearch -glob [split [study_calls $copy] \n] report*]
    } -result {1 1 {} {} 1 2 -1}
}

foreach {mode expected} {good {0 1} partial {1 0} no_mc {1 0} no_raw {1 0} fail {1 0}} {
    test make-study-report-$mode "a report writer that writes a $mode report leaves a report only when it is whole" -body {
        set copy [study_copy study_report_$mode]
        lassign [study_make $copy [list STANDIN_REPORT=$mode] study] status output
        list $status [string match "*from the stand-in*" [report_text $copy]]
    } -result $expected
}

test make-check-1 {make check runs the tests, then signoff run on both configurations, then the report from their folders, prints its Monte Carlo table, and never runs signoff sim} -body {
    set copy [study_copy check_good]
    lassign [study_make $copy {} check] status output
    list $status [split [study_calls $copy] \n] [string match "*from the stand-in*" [report_text $copy]] \
        [string match "*MONTE CARLO\nstand-in Monte Carlo table\nsignoff/pending:\nhv:stand-in  a pending row*" $output]
} -result {0 {tests {signoff run signoff/hv.toml} {signoff run signoff/adders.toml} {report build/signoff/hv --raw build/signoff/adders --out build/study/report.txt}} 1 1}

foreach {name variables report} {
    tests STANDIN_TESTS=1 1
    signoff STANDIN_RUN=1 1
    report STANDIN_REPORT=fail 0
    partial STANDIN_REPORT=partial 0
    no_mc STANDIN_REPORT=no_mc 0
    no_raw STANDIN_REPORT=no_raw 0
} {
    test make-check-$name "make check fails on a failure of the $name step, and still runs every step and prints signoff/pending" -body {
        set copy [study_copy check_$name]
        lassign [study_make $copy [list $variables] check] status output
        list $status [llength [split [study_calls $copy] \n]] [string match "*from the stand-in*" [report_text $copy]] \
            [string match "*signoff/pending:\nhv:stand-in  a pending row*" $output]
    } -result [list 1 4 $report 1]
}

cleanupTests
