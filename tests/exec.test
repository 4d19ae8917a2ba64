package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests helpers.tcl]

# Exec calls in TEXT that would take a line on stderr for a failure, as
# "LINE: COMMAND". A call passes when it redirects stderr, passes
# -ignorestderr, or has a comment naming stderr on the line above.
proc bare_execs {text} {
    set lines [split $text \n]
    set found {}
    foreach {- word} [regexp -all -line -indices -inline {(?:^|[\[\{;])[ \t]*(exec)[ \t]} $text] {
        set first [lindex $word 0]
        set number [expr {[regexp -all \n [string range $text 0 $first]] + 1}]
        if {[regexp {^\s*#} [lindex $lines $number-1]]} continue
        for {set end $first} {$end < [string length $text]} {incr end} {
            if {[string first [string index $text $end] "\]\};\n"] < 0} continue
            set command [string range $text $first $end-1]
            if {[info complete $command] && ![regexp {(?:^|[^\\])(?:\\\\)*\\$} $command]} break
        }
        set command [string range $text $first $end-1]
        if {[regexp {^exec\s+(?:-\w+\s+)*-ignorestderr\s} $command]
            || [regexp {\s(?:2>@1|2>@stderr|>>?&|2>>?\s*[^@\s])} $command]
            || [regexp {^\s*#.*\mstderr\M} [lindex $lines $number-2]]} continue
        lappend found "$number: [lindex [split $command \n] 0]"
    }
    return $found
}

proc tree_files {dir pattern} {
    set files [glob -nocomplain -directory $dir -types f $pattern]
    foreach folder [glob -nocomplain -directory $dir -types d *] {
        lappend files {*}[tree_files $folder $pattern]
    }
    return $files
}

test exec-1 {every exec in tests, block, study and char keeps stderr from failing the call} -body {
    set found {}
    foreach {folder pattern} {tests *.test tests *.tcl block *.tcl study *.tcl char *.tcl} {
        if {$folder eq "study"} {
            set files [tree_files [file join $root study] $pattern]
        } else {
            set files [glob -nocomplain -directory [file join $root $folder] $pattern]
        }
        if {![llength $files]} { error "no $folder/$pattern to scan" }
        foreach path [lsort $files] {
            foreach hit [bare_execs [read_file $path]] {
                lappend found "[string range $path [string length $root/] end]:$hit"
            }
        }
    }
    join $found \n
} -result {}

test exec-2 {the scan finds the bare calls of a sample and passes the others} -body {
    lmap hit [bare_execs [read_file [file join $root tests cases exec calls.tcl]]] {lindex [split $hit :] 0}
} -result {2 8 12 15 16 21}

cleanupTests
