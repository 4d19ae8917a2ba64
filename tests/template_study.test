package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 test
source [file join $root study template template_study.tcl]
source [file join $root tests helpers.tcl]
set study_root $root
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [makeDirectory study_scratch]

# VERDICTS
proc report {items {status fail} {verdict FAIL}} {
    return [dict create verdict $verdict checks [dict create drc [dict create status $status items $items]]]
}
test verdict-1 {a fail after a pass stays a fail} -body {
    verdicts [report {{name probe_inv status pass} {name probe_inv/M1.b status fail}}] probe_inv drc
} -result {probe_inv {drc {fail M1.b}}}
test verdict-2 {a pass after a fail stays a fail} -body {
    verdicts [report {{name probe_inv/M1.b status fail} {name probe_inv status pass}}] probe_inv drc
} -result {probe_inv {drc {fail M1.b}}}
test verdict-3 {an item that could not be judged stops the study} -body {
    verdicts [report {{name probe_inv/run status error}}] probe_inv drc
} -returnCodes error -match glob -result "*could not be judged*"
test verdict-4 {a cell with no item stops the study} -body {
    verdicts [report {{name probe_inv status pass}} pass PARTIAL] {probe_inv hv_tap} drc
} -returnCodes error -match glob -result "*no item of drc for hv_tap*"
test verdict-5 {a report with no checks stops the study} -body {
    verdicts {verdict FAIL} probe_inv drc
} -returnCodes error -match glob -result "*has no checks*"
test verdict-6 {an unknown item status stops the study} -body {
    verdicts [report {{name probe_inv status maybe}}] probe_inv drc
} -returnCodes error -match glob -result "*unknown item status*"
test verdict-7 {a check that fails while its items pass stops the study} -body {
    verdicts [report {{name probe_inv status pass}} fail] probe_inv drc
} -returnCodes error -match glob -result "*check drc fails, but none of its items does*"
test verdict-8 {a check that passes while an item fails stops the study} -body {
    verdicts [report {{name probe_inv/M1.b status fail}} pass PARTIAL] probe_inv drc
} -returnCodes error -match glob -result "*check drc passes, but an item of it fails*"
test verdict-9 {a check in error stops the study, though its items pass} -body {
    verdicts [report {{name probe_inv status pass}} error] probe_inv drc
} -returnCodes error -match glob -result "*check drc has the status 'error'*"
test verdict-10 {a verdict of ERROR stops the study} -body {
    verdicts [report {{name probe_inv status pass}} pass ERROR] probe_inv drc
} -returnCodes error -match glob -result "*verdict is ERROR*"
test verdict-11 {an item with no status stops the study with a message} -body {
    verdicts [report {{name probe_inv}}] probe_inv drc
} -returnCodes error -match glob -result "*an item of drc has no status*"
test verdict-12 {a check with no items stops the study} -body {
    verdicts [dict create verdict FAIL checks [dict create drc [dict create status fail]]] probe_inv drc
} -returnCodes error -match glob -result "*check drc has no items*"
test verdict-13 {a check asked for and missing stops the study} -body {
    verdicts [report {{name probe_inv status pass}} pass PARTIAL] probe_inv {drc lvs}
} -returnCodes error -match glob -result "*no check lvs*"
test variant-1 {a garbled variant stops the study} -body {
    variant_name 4.62:dgibnd
} -returnCodes error -match glob -result "*HEIGHT or HEIGHT:digibnd*"
test site-1 {the site at the study's height} -body {
    regexp -inline {SIZE [^;]*;} [site_lef 4.20]
} -result {{SIZE 0.48 BY 4.20 ;}}
test site-2 {a site file with no SIZE line stops the study} -body {
    set saved $site
    set site [makeFile "SITE hv_site\n  CLASS CORE ;\nEND hv_site\n" garbled_site.lef]
    set code [catch {site_lef 4.20} message]
    set site $saved
    list $code $message
} -result {1 {template study: tech/hv_site.lef has no SIZE line}}
test variant-2 {variant folder name} -body {variant_name 4.20:digibnd} -result template_420_digibnd

# STAND-INS
# A stand-in signoff first in PATH answers as MODE says, from a scratch root
# that holds a stale report of an earlier run.
set bin [file join $scratch bin]
file mkdir $bin
set handle [open [file join $bin signoff] w]
puts $handle {#!/bin/sh
# stand-in for signoff in tests/template_study.test
name=$(basename "$2" .toml)
report=build/signoff/$name/report.json
case "$STANDIN_MODE" in
silent) exit 3 ;;
error) echo "SIGNOFF ERROR $name"; exit 2 ;;
partial_no_report) echo "SIGNOFF PARTIAL $name"; exit 0 ;;
fail_exit_0) echo "SIGNOFF FAIL $name"; exit 0 ;;
garbled) mkdir -p "$(dirname "$report")"; echo "verdict: PARTIAL" > "$report"; echo "SIGNOFF PARTIAL $name"; exit 0 ;;
mismatch) mkdir -p "$(dirname "$report")"; echo '{"verdict": "PARTIAL", "checks": {}}' > "$report"; echo "SIGNOFF FAIL $name"; exit 1 ;;
good) mkdir -p "$(dirname "$report")"; echo '{"verdict": "PARTIAL", "checks": {}}' > "$report"; echo "SIGNOFF PARTIAL $name"; exit 0 ;;
esac
exit 4}
close $handle
file attributes [file join $bin signoff] -permissions 0755
set handle [open [file join $bin magic] w]
puts $handle "#!/bin/sh\n# stand-in for magic that draws nothing\nexit 0"
close $handle
file attributes [file join $bin magic] -permissions 0755

proc standin {mode body} {
    global root scratch bin study_root
    set stale [file join $scratch build signoff template_420 report.json]
    file mkdir [file dirname $stale]
    set handle [open $stale w]
    puts $handle {{"verdict": "PARTIAL", "checks": {"drc": {"status": "pass", "items": [{"name": "probe_inv", "status": "pass"}]}}}}
    close $handle
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set ::env(STANDIN_MODE) $mode
    set root $scratch
    set here [pwd]
    cd $scratch
    set code [catch {uplevel 1 $body} result]
    cd $here
    set root $study_root
    set ::env(PATH) $path
    unset ::env(STANDIN_MODE)
    return -code $code $result
}
set folder [file join $scratch build template template_420]
file mkdir $folder

test judge-1 {signoff that exits 3 with no output fails, and the stale report is gone} -body {
    list [catch {standin silent {judge template_420 $folder 4.20 probe_inv drc}} message] \
        [string match "*status 3 and the last line ''*" $message] \
        [file exists [file join $scratch build signoff template_420 report.json]]
} -result {1 1 0}
test judge-2 {a verdict of ERROR fails} -body {
    standin error {judge template_420 $folder 4.20 probe_inv drc}
} -returnCodes error -match glob -result "*status 2 and the last line 'SIGNOFF ERROR*"
test judge-3 {a PARTIAL run with no report fails} -body {
    standin partial_no_report {judge template_420 $folder 4.20 probe_inv drc}
} -returnCodes error -match glob -result "*wrote no report*"
test judge-4 {FAIL with exit status 0 fails} -body {
    standin fail_exit_0 {judge template_420 $folder 4.20 probe_inv drc}
} -returnCodes error -match glob -result "*status 0 and the last line 'SIGNOFF FAIL*"
test judge-5 {a garbled report fails} -body {
    standin garbled {judge template_420 $folder 4.20 probe_inv drc}
} -returnCodes error -match glob -result "*is not JSON*"
test judge-6 {a report whose verdict differs from the last line fails} -body {
    standin mismatch {judge template_420 $folder 4.20 probe_inv drc}
} -returnCodes error -match glob -result "*does not give the verdict FAIL*"
test judge-7 {a PARTIAL run with its report is read} -body {
    standin good {dict get [judge template_420 $folder 4.20 probe_inv drc] verdict}
} -result PARTIAL

test draw-1 {a cell whose source fails did not draw} -body {
    draw_cell short_nmos $folder 5.04 0 [file join $root tests cases short_nmos.tcl]
} -returnCodes error -match glob -result "*short_nmos at 5.04 um did not draw*"
test draw-2 {a Magic that exits 0 and draws nothing wrote no GDS, though an old GDS stood there} -body {
    file mkdir [file join $folder gds]
    close [open [file join $folder gds probe_inv.gds] w]
    standin good {draw_cell probe_inv $folder 5.04 0}
} -returnCodes error -match glob -result "*probe_inv at 5.04 um wrote no GDS*"
test draw-3 {a probe draws at 4.62 um} -body {
    draw_cell probe_inv $folder 4.62 0
    file size [file join $folder gds probe_inv.gds]
} -match regexp -result {^[1-9][0-9]+$}

# TABLES OF doc/template.rst
# Simple RST tables: a row whose first column is blank continues the one above,
# and the last column may run past its border.
proc rst_tables {text} {
    set tables {}
    set lines [split $text \n]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        if {![regexp {^=+( +=+)+\s*$} [lindex $lines $i]]} {
            continue
        }
        set starts [lmap span [regexp -all -inline -indices {=+} [lindex $lines $i]] {lindex $span 0}]
        set rows {}
        set borders 1
        for {incr i} {$i < $count && $borders < 3} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^=+( +=+)+\s*$} $line]} {
                incr borders
                continue
            }
            if {[string trim $line] eq ""} {
                if {$borders == 1} {
                    error "a blank line in a table header"
                }
                continue
            }
            set cells {}
            foreach start $starts next [lrange $starts 1 end] {
                set end [expr {$next eq "" ? "end" : $next - 1}]
                lappend cells [string trim [string range $line $start $end]]
            }
            if {[lindex $cells 0] eq "" && [llength $rows] > 1} {
                set previous [lindex $rows end]
                set joined [lmap old $previous new $cells {string trim "$old $new"}]
                lset rows end $joined
                continue
            }
            if {[lindex $cells 0] eq ""} {
                error "a table row with an empty first column: '$line'"
            }
            lappend rows $cells
        }
        if {$borders != 3} {
            error "a table with no closing border"
        }
        incr i -1
        lappend tables $rows
    }
    return $tables
}

# Canonical verdict: pass, fail or not run, the rules, the abutment cells.
proc canonical {text} {
    set cells {}
    if {[regexp {^(.*?)\s*\(([^)]*)\)$} $text -> text list]} {
        set cells [lsort [lmap cell [split $list ,] {string trim $cell}]]
    }
    set text [string trim $text]
    if {$text eq ""} {
        error "an empty verdict"
    }
    if {[string match "not run*" $text]} {
        return [list "not run" {} $cells]
    }
    if {$text eq "pass"} {
        return [list pass {} $cells]
    }
    set rules [lsearch -all -inline -not [split [string map {, " "} $text] " "] ""]
    if {[lindex $rules 0] eq "fail"} {
        set rules [lrange $rules 1 end]
    }
    foreach rule $rules {
        if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $rule] || $rule in {pass fail}} {
            error "garbled verdict '$text'"
        }
    }
    return [list fail [lsort $rules] $cells]
}

proc doc_entries {text} {
    set header {Height Check probe_inv probe_rows_2 probe_rows_3 hv_tap Abutment}
    set entries [dict create]
    foreach table [rst_tables $text] {
        if {[lindex $table 0] ne $header} {
            continue
        }
        foreach row [lrange $table 1 end] {
            lassign $row height check
            if {![regexp {^(\d+\.\d+)( DigiBnd)?$} $height -> value digibnd]} {
                error "garbled height '$height'"
            }
            if {$check ni {drc lvs}} {
                error "garbled check '$check'"
            }
            set variant [variant_name [string cat $value [string map {" DigiBnd" :digibnd} $digibnd]]]
            if {[dict exists $entries [list $variant [lindex $header 2] $check]]} {
                error "the $check row of $height is given twice"
            }
            foreach cell [lrange $header 2 5] text [lrange $row 2 5] {
                dict set entries [list $variant $cell $check] [canonical $text]
            }
            set abutment [lindex $row 6]
            if {$check eq "drc"} {
                dict set entries [list $variant - abutment] [canonical $abutment]
            } elseif {$abutment ne ""} {
                error "an abutment entry on an lvs row of $height"
            }
        }
    }
    if {[dict size $entries] == 0} {
        error "no table of the height study"
    }
    return $entries
}

proc report_entries {text} {
    set entries [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+)\s+(\S+)\s+(drc|lvs|abutment)\s+(.+)$} $line -> variant cell check verdict]} {
            error "unparsed report line '$line'"
        }
        if {[dict exists $entries [list $variant $cell $check]]} {
            error "the report gives $variant $cell $check twice"
        }
        dict set entries [list $variant $cell $check] [canonical $verdict]
    }
    return $entries
}

test table-1 {a continued row joins its cells} -body {
    rst_tables "==  ===  ===\nA   B    C\n==  ===  ===\nx   a,   p\n    b    q r\n==  ===  ===\n"
} -result {{{A B C} {x {a, b} {p q r}}}}
test table-2 {a table with no closing border fails} -body {
    rst_tables "==  ===\nA   B\n==  ===\nx   a\n"
} -returnCodes error -match glob -result "*no closing border*"
test canonical-1 {rules in either order are one verdict} -body {
    expr {[canonical "Cnt.e, M1.b"] eq [canonical "fail M1.b Cnt.e"]}
} -result 1
test canonical-2 {abutment cell sets in either order are one verdict} -body {
    expr {[canonical "pass (probe_inv, hv_tap)"] eq [canonical "pass (hv_tap,probe_inv)"]}
} -result 1
test canonical-3 {a different abutment cell set is another verdict} -body {
    expr {[canonical "pass (probe_inv, hv_tap)"] eq [canonical "pass (probe_inv,probe_rows_2,hv_tap)"]}
} -result 0
test canonical-4 {a garbled verdict fails} -body {
    canonical "Cnt.e; M1.b?"
} -returnCodes error -match glob -result "*garbled verdict*"
test canonical-5 {an empty verdict fails} -body {
    canonical "  "
} -returnCodes error -match glob -result "*empty verdict*"
test canonical-6 {a pass followed by a rule fails} -body {
    canonical "pass M1.b"
} -returnCodes error -match glob -result "*garbled verdict*"
test entries-1 {an unparsed report line fails} -body {
    report_entries "template_504 probe_inv"
} -returnCodes error -match glob -result "*unparsed report line*"
test entries-2 {a document with no study table fails} -body {
    doc_entries "Cell template\n=============\n"
} -returnCodes error -match glob -result "*no table of the height study*"
test entries-3 {a report line given twice fails} -body {
    report_entries "template_504 probe_inv drc pass\ntemplate_504 probe_inv drc fail M1.b"
} -returnCodes error -match glob -result "*gives template_504 probe_inv drc twice*"
test entries-4 {a document row given twice fails} -body {
    set text [read_file [file join $root doc template.rst]]
    set row [lsearch -inline -regexp [split $text \n] {^4\.62 +lvs }]
    doc_entries [string map [list $row "$row\n$row"] $text]
} -returnCodes error -match glob -result "*lvs row of 4.62 is given twice*"
test entries-5 {an empty cell in a document row fails} -body {
    set text [read_file [file join $root doc template.rst]]
    set row [lsearch -inline -regexp [split $text \n] {^4\.62 +lvs }]
    doc_entries [string map [list $row [string replace $row 22 25 "    "]] $text]
} -returnCodes error -match glob -result "*empty verdict*"

# THE STUDY'S RESULT, as doc/template.rst states it
# The document keeps the rows of every variant of the height decision, but
# make template runs only ci_variants, so only their rows are held to the
# report. The other rows are still parsed, to keep a garbled table from passing.
set doc_text [read_file [file join $root doc template.rst]]
set documented [doc_entries $doc_text]

proc ci_entries {entries variants} {
    set names [lmap variant $variants {variant_name $variant}]
    dict filter $entries script {key verdict} {expr {[lindex $key 0] in $names}}
}

# variants with no row in the document
proc missing_variants {entries variants} {
    set names [lmap key [dict keys $entries] {lindex $key 0}]
    lmap variant $variants {
        if {[variant_name $variant] in $names} {
            continue
        }
        set variant
    }
}

# keys of reported that documented lacks
proc extra_keys {documented reported} {
    set keys {}
    foreach key [dict keys $reported] {
        if {![dict exists $documented $key]} {
            lappend keys $key
        }
    }
    return $keys
}

proc differences {documented reported} {
    set keys [lmap key [extra_keys $documented $reported] {join $key}]
    dict for {key verdict} $documented {
        if {![dict exists $reported $key] || [dict get $reported $key] ne $verdict} {
            lappend keys [join $key]
        }
    }
    return [lsort -unique $keys]
}

set ci_documented [ci_entries $documented $ci_variants]

test ci-1 {make template runs the chosen height and the next one down, with no DigiBnd} -body {
    set ci_variants
} -result {5.04 4.62}
test ci-2 {the CI rows are the 5.04 and 4.62 rows, nine entries each} -body {
    set names [lmap key [dict keys $ci_documented] {lindex $key 0}]
    list [lsort -unique $names] [llength [lsearch -all $names template_504]] [llength [lsearch -all $names template_462]]
} -result {{template_462 template_504} 9 9}
test edited-1 {a report with another rule, a fail for a pass, another abutment set and no 4.62 hv_tap lvs line differs at each} -body {
    differences $ci_documented [report_entries [read_file [file join $root tests cases template_report_edited.txt]]]
} -result {{template_462 hv_tap lvs} {template_462 probe_rows_2 lvs} {template_462 probe_rows_3 drc} {template_504 - abutment}}
test dropped-1 {a document without the 4.62 rows lacks a variant that is run} -body {
    set dropped [doc_entries [regsub -all -line {^4\.62 +(drc|lvs) .*\n} $doc_text ""]]
    set keys [differences [ci_entries $dropped $ci_variants] $ci_documented]
    list [missing_variants $dropped $ci_variants] [llength $keys] [lsearch -all -inline -not $keys template_462*] \
        [dict exists $dropped {template_462_digibnd probe_inv drc}]
} -result {4.62 9 {} 1}
test dropped-2 {a document without the 5.04 lvs row differs at its four cells} -body {
    set dropped [doc_entries [regsub -line {^5\.04 +lvs .*\n} $doc_text ""]]
    list [missing_variants $dropped $ci_variants] [differences [ci_entries $dropped $ci_variants] $ci_documented]
} -result {{} {{template_504 hv_tap lvs} {template_504 probe_inv lvs} {template_504 probe_rows_2 lvs} {template_504 probe_rows_3 lvs}}}
test dropped-3 {a report with no 4.62 line differs at every 4.62 entry} -body {
    set keys [differences $ci_documented [dict filter $ci_documented key template_504*]]
    list [llength $keys] [lsearch -all -inline -not $keys template_462*]
} -result {9 {}}
test extra-1 {a 4.20 line in the report is one that the CI rows lack, though the record holds it} -body {
    set line "template_420           probe_inv     drc       fail NW.d1 pSD.j1"
    set reported [dict merge $ci_documented [report_entries $line]]
    list [differences $ci_documented $reported] \
        [expr {[dict get $reported {template_420 probe_inv drc}] eq [dict get $documented {template_420 probe_inv drc}]}]
} -result {{{template_420 probe_inv drc}} 1}
test extra-2 {a 4.62 DigiBnd line in the report is one that the CI rows lack} -body {
    set reported [dict merge $ci_documented [report_entries "template_462_digibnd   hv_tap        lvs       pass"]]
    differences $ci_documented $reported
} -result {{template_462_digibnd hv_tap lvs}}
test history-1 {rows of variants that CI no longer runs are not compared with the report} -body {
    set edited [string map {"drc    NW.d1, pSD.j1  " "drc    pass           "} $doc_text]
    set edited [regsub -line {^(4\.20 DigiBnd +lvs .*)port_order} $edited {\1pass      }]
    set entries [doc_entries $edited]
    list [dict get $entries {template_420 probe_inv drc}] [dict get $entries {template_420_digibnd probe_rows_3 lvs}] \
        [differences [ci_entries $entries $ci_variants] $ci_documented]
} -result {{pass {} {}} {pass {} {}} {}}
test history-2 {a garbled verdict in a row that CI no longer runs still fails} -body {
    doc_entries [string map {"drc    NW.d1, pSD.j1  " "drc    NW.d1; pSD.j1? "} $doc_text]
} -returnCodes error -match glob -result "*garbled verdict*"

set reported {}
test study-report {the report of this run is read} -body {
    set reported [report_entries [read_file [file join $root build template report.txt]]]
    dict size $reported
} -match regexp -result {^[1-9][0-9]*$}
test study-rows {the document holds rows of every variant that CI runs} -body {
    missing_variants $documented $ci_variants
} -result {}
dict for {key verdict} $ci_documented {
    test "study-[join $key -]" "[join $key] is as documented" -body {
        expr {[dict exists $reported $key] ? [dict get $reported $key] : "no such line in the report"}
    } -result $verdict
}
test study-extra {the report holds no line that the CI rows lack} -body {
    extra_keys $ci_documented $reported
} -result {}

cleanupTests
