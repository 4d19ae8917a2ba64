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

cleanupTests
