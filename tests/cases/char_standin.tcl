# Stand-in for char/char.tcl in tests/make.test. It appends its arguments and
# PDK_ROOT to char_calls.txt and, by STANDIN_CHAR, writes to its --lib:
# good (the built Liberty of its corner with a marker line), none (nothing),
# other (the tt Liberty whatever the corner), short (hv_tap left out) or
# fail (a good file, then exit 1). STANDIN_LIBS names the built Liberty folder.
# With STANDIN_REFERENCE=shifted, a run at a fixed step (--step) writes the
# first cell_rise entry 10% longer (3 ps at tt).

set corner [lindex $argv 0]
set lib [dict get [lrange $argv 1 end] --lib]
set handle [open char_calls.txt a]
puts $handle "$argv PDK_ROOT=[expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "unset"}]"
close $handle

set names {tt hv_tt_3p30V_25C.lib ss hv_ss_3p00V_125C.lib}
set mode $env(STANDIN_CHAR)
set source [file join $env(STANDIN_LIBS) [dict get $names [expr {$mode eq "other" ? "tt" : $corner}]]]
set handle [open $source]
set text [read $handle]
close $handle
if {$mode eq "short"} {
    set text [regsub {  cell \(hv_tap\) \{.*?\n  \}\n} $text ""]
}
if {[dict exists [lrange $argv 1 end] --step] && [info exists env(STANDIN_REFERENCE)] && $env(STANDIN_REFERENCE) eq "shifted"} {
    set start [string first "cell_rise (delay_5x5)" $text]
    regexp -indices -start $start {values \( \\\s+"([0-9.]+)} $text -> range
    set value [string range $text {*}$range]
    set text [string replace $text {*}$range [format %.5g [expr {$value * 1.1}]]]
}
if {$mode ne "none"} {
    file mkdir [file dirname $lib]
    set handle [open $lib w]
    puts -nonewline $handle "/* stand-in run */\n$text"
    close $handle
}
exit [expr {$mode eq "fail"}]
