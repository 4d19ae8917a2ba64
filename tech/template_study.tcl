package require json

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set cells {probe_inv probe_rows_2 probe_rows_3 hv_tap}
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc fail {message} {
    error "template study: $message"
}

proc variant_name {variant} {
    lassign [split $variant :] height option
    if {![regexp {^\d+\.\d+$} $height] || $option ni {"" digibnd}} {
        fail "a variant is HEIGHT or HEIGHT:digibnd, not '$variant'"
    }
    return "template_[string map {. ""} $height][expr {$option eq "" ? "" : "_digibnd"}]"
}

# DRAW
proc draw_cell {cell folder height digibnd} {
    global root magicrc
    set source [file join $root tech study $cell.tcl]
    if {![file exists $source]} {
        set source [file join $root cells $cell $cell.tcl]
    }
    set log [file join $folder log $cell.log]
    file mkdir [file dirname $log]
    set env_list [list HV_CELL=$cell HV_SOURCE=$source HV_BUILD=$folder HV_HEIGHT=$height HV_DIGIBND=$digibnd]
    if {[catch {exec env {*}$env_list magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout build.tcl] >& $log} message]} {
        fail "$cell at $height um did not draw; see $log"
    }
    if {![file exists [file join $folder gds $cell.gds]]} {
        fail "$cell at $height um wrote no GDS; see $log"
    }
}

# JUDGE
proc judge {name folder height cells checks} {
    global root
    set handle [open [file join $folder hv_site.lef] w]
    puts $handle "VERSION 5.7 ;\nSITE hv_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY $height ;\nEND hv_site\nEND LIBRARY"
    close $handle

    set config [file join build template $name.toml]
    set handle [open $config w]
    puts $handle "# Written by tech/template_study.tcl"
    puts $handle "kind = \"cells\""
    puts $handle "kit = \"ihp-sg13g2\""
    puts $handle "\[library\]"
    puts $handle "cells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $handle "layout = \"build/template/$name/gds/{cell}.gds\""
    puts $handle "lef = \[\"build/template/$name/lef/{cell}.lef\", \"build/template/$name/hv_site.lef\"\]"
    puts $handle "tap = \"hv_tap\""
    foreach cell $cells {
        set schematic [expr {[file exists tech/study/$cell.spice] ? "tech/study/$cell.spice" : "cells/$cell/$cell.spice"}]
        puts $handle "\[\[cell\]\]"
        puts $handle "name = \"$cell\""
        puts $handle "schematic = \"$schematic\""
    }
    close $handle

    set log [file join $folder log signoff_[join $checks _].log]
    catch {exec signoff run $config --only [join $checks ,] >& $log}
    set report [file join build signoff $name report.json]
    if {![file exists $report]} {
        fail "signoff wrote no report for $name; see $log"
    }
    set handle [open $report]
    set data [json::json2dict [read $handle]]
    close $handle
    return $data
}

# Verdict of each cell and check: pass, or fail with the rules that fired.
proc verdicts {data cells checks} {
    if {![dict exists $data checks]} {
        fail "the report has no checks"
    }
    set result [dict create]
    if {"abutment" in $checks} {
        dict set result all abutment ""
    }
    foreach cell $cells {
        foreach check [lsearch -all -inline -not $checks abutment] {
            dict set result $cell $check ""
        }
    }
    dict for {check entry} [dict get $data checks] {
        if {$check ni $checks} {
            continue
        }
        if {![dict exists $entry items]} {
            fail "check $check has no items"
        }
        foreach item [dict get $entry items] {
            set itemname [dict get $item name]
            set status [dict get $item status]
            set cell [lindex [split $itemname /] 0]
            set rule [lindex [split $itemname /] 1]
            if {$check eq "abutment"} {
                dict set result all abutment [merge [dict get $result all abutment] $status $rule]
                continue
            }
            if {$cell ni $cells} {
                continue
            }
            dict set result $cell $check [merge [dict get $result $cell $check] $status $rule]
        }
    }
    dict for {cell byCheck} $result {
        dict for {check verdict} $byCheck {
            if {$verdict eq ""} {
                fail "no item of $check for $cell"
            }
        }
    }
    return $result
}

proc merge {verdict status rule} {
    if {$status eq "pass"} {
        return [expr {$verdict eq "" ? "pass" : $verdict}]
    }
    if {$status eq "error"} {
        fail "an item of $rule could not be judged"
    }
    if {$status ne "fail"} {
        fail "unknown item status '$status'"
    }
    set rules [expr {[string match fail* $verdict] ? [lrange $verdict 1 end] : {}}]
    if {$rule ne "" && $rule ni $rules} {
        lappend rules $rule
    }
    return [list fail {*}$rules]
}

# RUN
proc main {variants} {
    global root cells
    file mkdir build/template
    set lines {}
    foreach variant $variants {
        set name [variant_name $variant]
        lassign [split $variant :] height option
        set digibnd [expr {$option eq "digibnd"}]
        set folder [file join $root build template $name]
        file delete -force $folder
        foreach cell $cells {
            draw_cell $cell $folder $height $digibnd
        }
        set result [verdicts [judge $name $folder $height $cells {drc lvs}] $cells {drc lvs}]
        set clean {}
        foreach cell $cells {
            foreach check {drc lvs} {
                lappend lines [format "%-22s %-13s %-9s %s" $name $cell $check [dict get $result $cell $check]]
            }
            if {[dict get $result $cell drc] eq "pass"} {
                lappend clean $cell
            }
        }

        # abutment of the cells that are clean on their own
        if {"hv_tap" ni $clean || [llength $clean] < 2} {
            lappend lines [format "%-22s %-13s %-9s %s" $name - abutment "not run: the tap or every other cell fails drc"]
            continue
        }
        set result [verdicts [judge $name $folder $height $clean abutment] $clean abutment]
        lappend lines [format "%-22s %-13s %-9s %s" $name - abutment "[dict get $result all abutment] ([join $clean ,])"]
    }

    set handle [open build/template/report.txt w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

# variants are HEIGHT or HEIGHT:digibnd
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set variants [expr {[llength $argv] ? $argv : {5.04 4.62 4.20 4.62:digibnd 4.20:digibnd}}]
    if {[catch {main $variants} message]} {
        puts stderr $message
        exit 1
    }
}
