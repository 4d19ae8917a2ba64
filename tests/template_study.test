package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 test
source [file join $root tech template_study.tcl]

# VERDICTS
proc report {items} {
    return [dict create checks [dict create drc [dict create status x items $items]]]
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
    verdicts [report {{name probe_inv status pass}}] {probe_inv hv_tap} drc
} -returnCodes error -match glob -result "*no item of drc for hv_tap*"
test verdict-5 {a report with no checks stops the study} -body {
    verdicts {verdict FAIL} probe_inv drc
} -returnCodes error -match glob -result "*has no checks*"
test verdict-6 {an unknown status stops the study} -body {
    verdicts [report {{name probe_inv status maybe}}] probe_inv drc
} -returnCodes error -match glob -result "*unknown item status*"
test variant-1 {a garbled variant stops the study} -body {
    variant_name 4.62:dgibnd
} -returnCodes error -match glob -result "*HEIGHT or HEIGHT:digibnd*"
test variant-2 {variant folder name} -body {variant_name 4.20:digibnd} -result template_420_digibnd

# THE STUDY'S RESULT, as doc/template.rst states it
set expected {
    template_504 probe_inv drc pass
    template_504 probe_rows_2 drc pass
    template_504 probe_rows_3 drc pass
    template_504 hv_tap drc pass
    template_504 - abutment pass
    template_462 probe_inv drc pass
    template_462 probe_rows_2 drc pass
    template_462 probe_rows_3 drc fail
    template_462 hv_tap drc pass
    template_462 - abutment pass
    template_420 probe_inv drc fail
    template_420 hv_tap drc fail
    template_420_digibnd probe_inv drc pass
    template_420_digibnd probe_inv lvs pass
    template_420_digibnd probe_rows_2 drc fail
    template_420_digibnd hv_tap drc pass
    template_420_digibnd - abutment pass
}
proc study_line {variant cell check} {
    global root
    set handle [open [file join $root build template report.txt]]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {[lrange $line 0 2] eq [list $variant $cell $check]} {
            return [lindex $line 3]
        }
    }
    error "no line for $variant $cell $check"
}
foreach {variant cell check verdict} $expected {
    test study-$variant-$cell-$check "$variant $cell $check is $verdict" -body {
        study_line $variant $cell $check
    } -result $verdict
}

cleanupTests
