# Helpers shared by the test files; sourced, not run by tests/all.tcl.

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a copy of the project's ITEMS and signoff/hv.toml under DIR/NAME, so that
# make runs there as on a fresh clone
proc project_copy {root dir name items} {
    set copy [file join $dir $name]
    file delete -force $copy
    file mkdir [file join $copy signoff]
    foreach item $items {
        file copy [file join $root $item] $copy
    }
    file copy [file join $root signoff hv.toml] [file join $root signoff adders.toml] [file join $copy signoff]
    return $copy
}

# make in a copy, with variables set in its environment; returns the exit
# status and the output
proc run_make {copy variables args} {
    set status [catch {exec env {*}$variables make -C $copy --no-print-directory {*}$args 2>@1} output]
    return [list $status $output]
}

# Stdout of a command whose output is parsed. Its stderr goes to a file and
# then to the test log, or into the error when the command fails.
proc stdout_of {args} {
    close [file tempfile errors]
    set status [catch {exec {*}$args 2> $errors} output]
    set warnings [read_file $errors]
    file delete $errors
    if {$status} {
        error "$warnings$output"
    }
    puts -nonewline stderr $warnings
    return $output
}
