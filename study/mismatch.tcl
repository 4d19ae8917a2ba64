namespace eval study {
    variable mos_library cornerMOShv.lib
}

# MISMATCH SECTION
# The section of cornerMOShv.lib that signoff's header selects, with every
# *_mm parameter that the section and its includes define, as
# {header PATH file PATH section NAME includes {PATH ...} variables {NAME VALUE ...}}.
proc study::header_section {header} {
    variable mos_library
    set text [char::read_text $header "study: no header $header"]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $line -> path section]
                && [file tail $path] eq $mos_library} {
            lappend found [list $path $section]
        }
    }
    if {[llength $found] != 1} {
        fail "$header selects [llength $found] sections of $mos_library, not one"
    }
    lassign [lindex $found 0] path section
    set includes {}
    set variables {}
    section_parameters $path $section includes variables
    return [dict create header $header file $path section $section includes $includes variables $variables]
}

# Lines of SECTION in PATH, .LIB to .ENDL
proc study::section_lines {path section} {
    set lines {}
    set inside 0
    set closed 0
    foreach line [split [char::read_text $path "study: no model file $path"] \n] {
        if {!$inside && [regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && $name eq $section} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.endl\M} $line]} {
            set closed 1
            break
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$inside} {
        fail "$path has no section $section"
    }
    if {!$closed} {
        fail "section $section of $path has no .ENDL"
    }
    return $lines
}

# .param lines of a section and of every file that it includes, in order
proc study::section_parameters {path section includes_var variables_var} {
    upvar 1 $includes_var includes $variables_var variables
    read_parameters [section_lines $path $section] [file dirname $path] includes variables
}

proc study::read_parameters {lines dir includes_var variables_var} {
    upvar 1 $includes_var includes $variables_var variables
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set file [file normalize [file join $dir $file]]
            if {$file in $includes} {
                continue
            }
            lappend includes $file
            set text [split [char::read_text $file "study: no model file $file, included by the section"] \n]
            read_parameters $text [file dirname $file] includes variables
            continue
        }
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|\S+)} $rest] {
            if {[string match -nocase *_mm $name]} {
                dict set variables $name $value
            }
        }
    }
}

# A Monte Carlo sample needs a mismatch section with its variables.
proc study::check_mismatch {section} {
    set name [dict get $section section]
    if {![string match *_mismatch $name]} {
        fail "[dict get $section header] selects $name of [file tail [dict get $section file]], no mismatch section; a Monte Carlo sample draws nothing"
    }
    if {![dict size [dict get $section variables]]} {
        fail "section $name of [dict get $section file] and its includes define no *_mm variable; a Monte Carlo sample draws nothing"
    }
}

# written into the run folder: the section, its includes, each variable
proc study::write_section {path section} {
    set text "header [dict get $section header]\nfile [dict get $section file]\nsection [dict get $section section]\n"
    foreach file [dict get $section includes] {
        append text "include $file\n"
    }
    dict for {name value} [dict get $section variables] {
        append text "variable $name $value\n"
    }
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}
