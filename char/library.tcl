namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable library
    set library(name) hv
    set library(kit) ihp-sg13g2
    set library(models) cornerMOShv.lib
    set library(min_step) 5         ;# ps; 10 ps left the fastest hv_buf_2 slews 6% long
    set library(step_share) 0.1     ;# of the least expected output edge
    set library(edge_slope) 4.0     ;# ps/fF at drive 1, under every cell's 20% to 80% edge
    set library(slew_share) 0.12    ;# a one-stage output edge against its input slew
    set library(guard_step) 1       ;# ps
    set library(guard_share) 0.01
    set library(guard_floor) 0.001  ;# ns
    set library(pin_cap) {2 0}      ;# slew and load index of the capacitance point
    set library(abstol) 1e-12       ;# A, ngspice's default current tolerance

    # CORNERS
    variable corners {
        tt {process tt vdd 3.3 temp 25}
        ss {process ss vdd 3.0 temp 125}
        ff {process ff vdd 3.6 temp -40}
    }

    # INDEX
    # Input slews from the fastest hv_buf_2 edge to a loaded hv_inv_1's; loads
    # from one hv_inv_1 input to about 20 of them with wire, scaled by drive.
    variable slews {0.02 0.06 0.18 0.5 1.2}         ;# ns, 20% to 80%
    variable loads {0.002 0.006 0.018 0.045 0.1}    ;# pF at drive 1

    # CELLS
    # function: output and its Liberty function; stages: 1 where the output
    # stage is driven by the input pins, so that its edge follows their slew;
    # physical: no logic
    variable cells {
        hv_inv_1  {function {Y !A} drive 1 stages 1}
        hv_buf_2  {function {X A} drive 2 stages 2}
        hv_aoi21_1 {function {Y {!((A1&A2)|B1)}} drive 1 stages 1}
        hv_fa_mirror_1 {function {S {A^B^CI} CO {(A&B)|(CI&(A|B))}} drive 1 stages 2}
        hv_tiehi  {function {HI 1}}
        hv_tielo  {function {LO 0}}
        hv_tap    {physical tap}
        hv_fill_1 {physical fill}
        hv_fill_2 {physical fill}
    }
}

# FILES
# A file's whole text; MISSING is the error for a file that can't be read.
proc char::read_text {path missing} {
    if {![file readable $path]} {
        error $missing
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc char::cell_info {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "char: no description of cell $cell in char/library.tcl"
    }
    return [dict get $cells $cell]
}

proc char::corner_info {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "char: unknown corner '$corner' (known: [dict keys $corners])"
    }
    return [dict get $corners $corner]
}

# Liberty file name, as hv_tt_3p30V_25C.lib
proc char::lib_name {corner} {
    variable library
    set info [corner_info $corner]
    set volts [string map {. p} [format %.2f [dict get $info vdd]]]
    set temp [dict get $info temp]
    if {$temp < 0} {
        set temp "m[expr {-$temp}]"
    }
    return "$library(name)_${corner}_${volts}V_${temp}C.lib"
}

# load index, pF
proc char::cell_loads {cell} {
    variable loads
    set drive [dict get [cell_info $cell] drive]
    return [lmap load $loads {format %.4g [expr {$load * $drive}]}]
}

# input pins
proc char::cell_inputs {info} {
    set names {}
    dict for {output function} [dict get $info function] {
        lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    }
    return [lsort -unique $names]
}

# LOGIC
proc char::evaluate {function state} {
    set text [string map {! " !" & " && " | " || " ^ " ^ " * " && " + " || "} $function]
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]]
    foreach name $names {
        if {![dict exists $state $name]} {
            error "char: function '$function' names $name, which is no input"
        }
    }
    set text [regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $text {[dict get $state \1]}]
    if {[catch {expr $text} value] || $value ni {0 1}} {
        error "char: garbled function '$function'"
    }
    return $value
}

# input states, first input slowest
proc char::states {inputs} {
    set result [list [dict create]]
    foreach input $inputs {
        set next {}
        foreach state $result {
            lappend next [dict merge $state [dict create $input 0]] [dict merge $state [dict create $input 1]]
        }
        set result $next
    }
    return $result
}

# A sense that depends on the side state makes one non-unate arc a side
# state.
proc char::arcs {function inputs} {
    set arcs {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        set found [dict create]
        foreach side [states $others] {
            set low [evaluate $function [dict merge $side [dict create $input 0]]]
            set high [evaluate $function [dict merge $side [dict create $input 1]]]
            if {$low == $high} {
                continue
            }
            dict lappend found [expr {$high ? "positive_unate" : "negative_unate"}] $side
        }
        if {[dict size $found] == 1} {
            dict for {sense sides} $found {
                lappend arcs [dict create input $input sense $sense sides $sides when ""]
            }
        } elseif {[dict size $found] == 2} {
            dict for {sense sides} $found {
                foreach side $sides {
                    lappend arcs [dict create input $input sense $sense sides [list $side] \
                        when [when $side]]
                }
            }
        }
    }
    return $arcs
}

proc char::when {side} {
    set terms {}
    dict for {name value} $side {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# AREA
# Width times height as decimal strings, so that the Liberty area equals the
# LEF's to the last digit.
proc char::decimal_product {a b} {
    set digits 1
    set places 0
    foreach value [list $a $b] {
        if {![regexp {^([0-9]+)(?:\.([0-9]+))?$} $value -> whole fraction]} {
            error "char: '$value' is no plain decimal"
        }
        set number [string trimleft $whole$fraction 0]
        set digits [expr {$digits * ($number eq "" ? 0 : $number)}]
        incr places [string length $fraction]
    }
    set text [string repeat 0 [expr {max(0, $places + 1 - [string length $digits])}]]$digits
    set split [expr {[string length $text] - $places}]
    set fraction [string trimright [string range $text $split end] 0]
    if {$fraction eq ""} {
        set fraction 0
    }
    return "[string range $text 0 [expr {$split - 1}]].$fraction"
}

# width and height as written
proc char::lef_size {path cell} {
    set text [read_text $path "char: no LEF $path"]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "char: $path gives no SIZE for $cell"
    }
    return [list $width $height]
}

proc char::lef_area {path cell} {
    return [decimal_product {*}[lef_size $path $cell]]
}
