namespace eval hv {}

# Cell list of the [library] table of a sign-off configuration
proc hv::library_cells {path} {
    if {[catch {open $path} handle]} {
        error "hv: can't read $path"
    }
    set lines [split [read $handle] \n]
    close $handle

    set table ""
    set text ""
    set open 0
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$open} {
            append text " $line"
            set open [expr {[string first "\]" $line] < 0}]
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            continue
        }
        if {$table eq "library" && [regexp {^cells\s*=\s*(.*)$} $line -> text]} {
            set open [expr {[string first "\]" $text] < 0}]
        }
    }
    if {$text eq ""} {
        error "hv: $path has no cells in its \[library\] table"
    }
    if {$open || ![regexp {^\[(.*)\]$} [string trim $text] -> body]} {
        error "hv: $path: the cell list is not a closed array: '[string trim $text]'"
    }

    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([A-Za-z][A-Za-z0-9_]*)"$} $item -> cell]} {
            error "hv: $path: garbled cell name $item"
        }
        if {$cell in $cells} {
            error "hv: $path: $cell is listed twice"
        }
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "hv: $path: the cell list is empty"
    }
    return $cells
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [catch {puts [join [hv::library_cells [lindex $argv 0]]]} message]} {
        puts stderr [expr {[info exists message] ? $message : "usage: tclsh layout/cells.tcl CONFIG.toml"}]
        exit 1
    }
}
