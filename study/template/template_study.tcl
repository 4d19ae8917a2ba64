package require json

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root study template]
set site [file join $root tech hv_site.lef]
set cells {probe_inv probe_rows_2 probe_rows_3 hv_tap}
set ci_variants {5.04 4.62}  ;# chosen height and the next one down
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

# A probe's file in study/template, or a library cell's
proc cell_file {cell extension} {
    global root here
    set path [file join $here $cell.$extension]
    if {![file exists $path]} {
        set path [file join $root cells $cell $cell.$extension]
    }
    return $path
}

# The library's site at the study's height
proc site_lef {height} {
    global site
    set handle [open $site]
    set text [read $handle]
    close $handle
    if {![regsub {SIZE 0\.48 BY [0-9.]+ ;} $text "SIZE 0.48 BY $height ;" text]} {
        fail "tech/hv_site.lef has no SIZE line"
    }
    return $text
}

# DRAW
# Each cell gets a driver script of its own, so that the height never travels
# through the environment into the library build.
proc draw_cell {cell folder height digibnd {source ""}} {
    global root magicrc
    if {$source eq ""} {
        set source [cell_file $cell tcl]
    }
    set log [file join $folder log $cell.log]
    set driver [file join $folder draw $cell.tcl]
    file mkdir [file dirname $log] [file dirname $driver]
    set handle [open $driver w]
    puts $handle [list source [file join $root layout hv.tcl]]
    puts $handle [list hv::main $cell $source $folder $height $digibnd]
    close $handle

    set gds [file join $folder gds $cell.gds]
    file delete $gds
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $driver >& $log}]} {
        fail "$cell at $height um did not draw; see $log"
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        fail "$cell at $height um wrote no GDS; see $log"
    }
}

# JUDGE
# signoff ends in PARTIAL (exit 0) when the checks asked for pass and in FAIL
# (exit 1) when one fails; anything else is a broken run.
proc judge {name folder height cells checks} {
    global root
    set handle [open [file join $folder hv_site.lef] w]
    puts -nonewline $handle [site_lef $height]
    close $handle

    file mkdir [file join $root build template]
    set config [file join build template $name.toml]
    set handle [open [file join $root $config] w]
    puts $handle "# Written by study/template/template_study.tcl"
    puts $handle "kind = \"cells\""
    puts $handle "kit = \"ihp-sg13g2\""
    puts $handle "\[library\]"
    puts $handle "cells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $handle "layout = \"build/template/$name/gds/{cell}.gds\""
    puts $handle "lef = \[\"build/template/$name/lef/{cell}.lef\", \"build/template/$name/hv_site.lef\"\]"
    puts $handle "tap = \"hv_tap\""
    foreach cell $cells {
        set schematic [cell_file $cell spice]
        puts $handle "\[\[cell\]\]"
        puts $handle "name = \"$cell\""
        puts $handle "schematic = \"[string range $schematic [string length $root/] end]\""
    }
    close $handle

    set reports [file join $root build signoff $name]
    file delete -force $reports
    set log [file join $folder log signoff_[join $checks _].log]
    file mkdir [file dirname $log]
    set status 0
    if {[catch {exec signoff run $config --only [join $checks ,] >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "signoff did not run for $name: $message"
        }
        set status [lindex $code 2]
    }
    set last [last_line $log]
    set verdict [lindex $last 1]
    if {[lindex $last 0] ne "SIGNOFF" || !($status == 0 && $verdict eq "PARTIAL" || $status == 1 && $verdict eq "FAIL")} {
        fail "signoff ended with status $status and the last line '$last' for $name; see $log"
    }

    set report [file join $reports report.json]
    if {![file exists $report]} {
        fail "signoff wrote no report for $name; see $log"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} data]} {
        fail "the report of $name is not JSON: $data"
    }
    if {![dict exists $data verdict] || [dict get $data verdict] ne $verdict} {
        fail "the report of $name does not give the verdict $verdict of its last line"
    }
    return $data
}

proc last_line {path} {
    if {[catch {open $path} handle]} {
        return ""
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [lindex $lines end]
}

# Verdict of each cell and check: pass, or fail with the rules that fired.
proc verdicts {data cells checks} {
    if {![dict exists $data verdict]} {
        fail "the report has no verdict"
    }
    if {[dict get $data verdict] eq "ERROR"} {
        fail "signoff's verdict is ERROR"
    }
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
    foreach check $checks {
        if {![dict exists $data checks $check]} {
            fail "the report has no check $check"
        }
        set entry [dict get $data checks $check]
        set own [expr {[dict exists $entry status] ? [dict get $entry status] : ""}]
        if {$own ni {pass fail}} {
            fail "check $check has the status '$own'"
        }
        if {![dict exists $entry items] || [llength [dict get $entry items]] == 0} {
            fail "check $check has no items"
        }
        set failed 0
        foreach item [dict get $entry items] {
            foreach key {name status} {
                if {![dict exists $item $key]} {
                    fail "an item of $check has no $key"
                }
            }
            set itemname [dict get $item name]
            set status [dict get $item status]
            set cell [lindex [split $itemname /] 0]
            set rule [lindex [split $itemname /] 1]
            if {$status eq "fail"} {
                set failed 1
            }
            if {$check eq "abutment"} {
                dict set result all abutment [merge [dict get $result all abutment] $status $rule]
                continue
            }
            if {$cell ni $cells} {
                continue
            }
            dict set result $cell $check [merge [dict get $result $cell $check] $status $rule]
        }
        if {$own eq "fail" && !$failed} {
            fail "check $check fails, but none of its items does"
        }
        if {$own eq "pass" && $failed} {
            fail "check $check passes, but an item of it fails"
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
    set output [file join $root build template report.txt]
    file mkdir [file dirname $output]
    file delete $output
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

    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

# variants are HEIGHT or HEIGHT:digibnd
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set variants [expr {[llength $argv] ? $argv : $ci_variants}]
    if {[catch {main $variants} message]} {
        puts stderr $message
        exit 1
    }
}
