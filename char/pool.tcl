namespace eval char {
    variable pool
    array set pool {}
}

# RUN FOLDER
# The kit's .spiceinit with one thread appended: ngspice ignores
# OMP_NUM_THREADS and starts two OpenMP threads, which stalls two workers on
# two cores.
proc char::prepare {dir deck} {
    file delete -force $dir
    file mkdir $dir
    set init [file join [kit_root] libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "char: no .spiceinit at $init"
    }
    file copy $init [file join $dir .spiceinit]
    set handle [open [file join $dir .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $dir deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
}

proc char::jobs_default {} {
    if {[catch {exec -ignorestderr nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "char: nproc gave no core count"
    }
    return $count
}

# POOL
# folder -> {status cpu_seconds}; ngspice.log in each folder
proc char::run_all {dirs jobs} {
    variable pool
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "char: worker count '$jobs' is not a positive integer"
    }
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            error "char: $tool is not installed"
        }
    }
    array unset pool
    set pool(queue) $dirs
    set pool(running) 0
    set pool(results) [dict create]
    set pool(jobs) $jobs
    set ::env(PDK) ihp-sg13g2
    kit_root

    start_next
    while {$pool(running) > 0} {
        vwait char::pool(running)
    }
    return $pool(results)
}

proc char::start_next {} {
    variable pool
    while {$pool(running) < $pool(jobs) && [llength $pool(queue)]} {
        set dir [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set here [pwd]
        cd $dir
        set channel [open |[list /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b deck.sp 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0
        set pool(log,$channel) ""
        fileevent $channel readable [list char::finished $channel $dir]
        incr pool(running)
    }
}

proc char::finished {channel dir} {
    variable pool
    append pool(log,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set handle [open [file join $dir ngspice.log] w]
    puts -nonewline $handle $pool(log,$channel)
    close $handle
    unset pool(log,$channel)
    set cpu ""
    set file [file join $dir cpu.txt]
    if {[file readable $file]} {
        set handle [open $file]
        set words [regexp -all -inline {\S+} [read $handle]]
        close $handle
        if {[llength $words] >= 2 && [is_number [lindex $words end-1]] &&
                [is_number [lindex $words end]]} {
            set cpu [expr {[lindex $words end-1] + [lindex $words end]}]
        }
    }
    dict set pool(results) $dir [list $status $cpu]
    incr pool(running) -1
    start_next
}

# RUN CHECKS
# A run counts only with exit 0, no error line in its log and every marker
# that its deck echoes. An aborted transient is no error line to ngspice,
# which goes on with the next command. A failed gmin stepping is ngspice's
# warning before its next method, so it stands only when true gmin or source
# stepping then completes the same operating point.
proc char::run_log {dir markers} {
    set path [file join $dir ngspice.log]
    set text [read_text $path "char: $dir: no ngspice.log"]
    set stepping ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*warning: (dynamic|true) gmin stepping failed\s*$} $line]} {
            set stepping $line
            continue
        }
        if {[regexp -nocase {^\s*note: (true gmin|source) stepping completed\s*$} $line]} {
            set stepping ""
            continue
        }
        if {$stepping ne "" && [regexp -nocase {^\s*note: starting dynamic gmin stepping\s*$} $line]} {
            break
        }
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp -nocase {measure.*fail|failed|timestep too small|aborted} $line]} {
            error "char: $dir: ngspice reports '[string trim $line]'"
        }
    }
    if {$stepping ne ""} {
        error "char: $dir: ngspice reports '[string trim $stepping]', and no later stepping completed"
    }
    foreach marker $markers {
        if {[string first $marker $text] < 0} {
            error "char: $dir: ngspice.log lacks '$marker'; the run stopped early"
        }
    }
    return $text
}
