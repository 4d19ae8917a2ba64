namespace eval char {}

proc char::number {value} {
    set text [format %.5g $value]
    if {[string is integer -strict $text]} {
        append text .0
    }
    return $text
}

proc char::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc char::table_lines {indent name template index_1 index_2 table} {
    set pad [string repeat " " $indent]
    set lines "$pad$name ($template) \{\n"
    append lines "$pad  index_1 ([quoted_list $index_1]);\n"
    append lines "$pad  index_2 ([quoted_list $index_2]);\n"
    set rows [lmap row $table {quoted_list $row}]
    append lines "$pad  values ( \\\n$pad    [join $rows ", \\\n$pad    "] \\\n$pad  );\n"
    append lines "$pad\}\n"
    return $lines
}

# LIBERTY
proc char::liberty_text {corner library} {
    variable slews
    variable loads
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set temp [dict get $info temp]
    set name [file rootname [lib_name $corner]]
    set conditions [string range $name [string length hv_] end]

    set text "/* Written by char/char.tcl from ngspice runs on the netlists of signoff extract; do not edit. */\n"
    append text "library ($name) \{\n"
    append text "  delay_model : table_lookup;\n"
    append text "  technology (cmos);\n"
    append text "  time_unit : \"1ns\";\n"
    append text "  voltage_unit : \"1V\";\n"
    append text "  current_unit : \"1mA\";\n"
    append text "  pulling_resistance_unit : \"1kohm\";\n"
    append text "  leakage_power_unit : \"1pW\";\n"
    append text "  capacitive_load_unit (1, pf);\n"
    append text "  nom_process : 1.0;\n"
    append text "  nom_voltage : [number $vdd];\n"
    append text "  nom_temperature : [number $temp];\n"
    append text "  operating_conditions ($conditions) \{\n"
    append text "    process : 1.0;\n    voltage : [number $vdd];\n    temperature : [number $temp];\n  \}\n"
    append text "  default_operating_conditions : $conditions;\n"
    append text "  voltage_map (VDD, [number $vdd]);\n"
    append text "  voltage_map (VSS, 0.0);\n"
    foreach edge {rise fall} {
        append text "  input_threshold_pct_$edge : 50.0;\n"
        append text "  output_threshold_pct_$edge : 50.0;\n"
        append text "  slew_lower_threshold_pct_$edge : 20.0;\n"
        append text "  slew_upper_threshold_pct_$edge : 80.0;\n"
    }
    append text "  slew_derate_from_library : 1.0;\n"
    append text "  default_max_transition : [number [lindex $slews end]];\n"
    append text "  default_fanout_load : 1.0;\n"
    append text "  default_cell_leakage_power : 0.0;\n"
    append text "  default_inout_pin_cap : 0.0;\n"
    append text "  default_input_pin_cap : 0.0;\n"
    append text "  default_output_pin_cap : 0.0;\n"
    append text "  default_leakage_power_density : 0.0;\n"
    append text "  lu_table_template (delay_5x5) \{\n"
    append text "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([quoted_list $slews]);\n    index_2 ([quoted_list $loads]);\n  \}\n"
    append text "  power_lut_template (energy_5x5) \{\n"
    append text "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([quoted_list $slews]);\n    index_2 ([quoted_list $loads]);\n  \}\n"

    dict for {cell entry} $library {
        append text [cell_text $cell $entry]
    }
    append text "\}\n"
    return $text
}

proc char::cell_text {cell entry} {
    variable slews
    set info [dict get $entry info]
    set text "  cell ($cell) \{\n"
    append text "    area : [dict get $entry area];\n"
    if {[dict exists $info physical]} {
        append text "    dont_use : true;\n    dont_touch : true;\n"
        if {[dict get $info physical] eq "fill"} {
            append text "    is_filler_cell : true;\n"
        }
    }
    append text "    pg_pin (VDD) \{\n      pg_type : primary_power;\n      voltage_name : VDD;\n    \}\n"
    append text "    pg_pin (VSS) \{\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    \}\n"
    if {[dict exists $info physical]} {
        append text "  \}\n"
        return $text
    }

    # LEAKAGE
    set states [dict get $entry leakage]
    set total 0.0
    foreach state $states {
        set total [expr {$total + [dict get $state value]}]
    }
    append text "    cell_leakage_power : [number [expr {$total / [llength $states]}]];\n"
    foreach state $states {
        if {[dict get $state when] eq ""} {
            continue
        }
        append text "    leakage_power () \{\n      when : \"[dict get $state when]\";\n"
        append text "      value : [number [dict get $state value]];\n    \}\n"
    }

    # INPUTS
    set arcs [dict get $entry arcs]
    set loads [expr {[llength $arcs] ? [cell_loads $cell] : {}}]
    set capacitance [dict create]
    foreach arc $arcs {
        set input [dict get $arc arc input]
        foreach edge {rise fall} {
            set value [dict get $arc tables ${edge}_capacitance]
            if {![dict exists $capacitance $input $edge] || $value > [dict get $capacitance $input $edge]} {
                dict set capacitance $input $edge $value
            }
        }
    }
    foreach input [lsort [dict keys $capacitance]] {
        set rise [dict get $capacitance $input rise]
        set fall [dict get $capacitance $input fall]
        append text "    pin ($input) \{\n      direction : input;\n"
        append text "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append text "      capacitance : [number [expr {($rise + $fall) / 2.0}]];\n"
        append text "      max_transition : [number [lindex $slews end]];\n"
        append text "      rise_capacitance : [number $rise];\n"
        append text "      fall_capacitance : [number $fall];\n    \}\n"
    }

    # OUTPUTS
    dict for {output function} [dict get $info function] {
        append text "    pin ($output) \{\n      direction : output;\n"
        append text "      function : \"$function\";\n"
        append text "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        set own [lsearch -all -inline -exact -index 1 [lmap arc $arcs {list $arc [dict get $arc output]}] $output]
        if {[llength $own]} {
            append text "      max_capacitance : [number [lindex $loads end]];\n"
            append text "      max_transition : [number [lindex $slews end]];\n"
        }
        foreach pair $own {
            set arc [lindex $pair 0]
            set tables [dict get $arc tables]
            append text "      timing () \{\n"
            append text "        related_pin : \"[dict get $arc arc input]\";\n"
            append text "        timing_sense : [dict get $arc arc sense];\n"
            append text "        timing_type : combinational;\n"
            if {[dict get $arc arc when] ne ""} {
                append text "        when : \"[dict get $arc arc when]\";\n"
                append text "        sdf_cond : \"[dict get $arc arc when]\";\n"
            }
            foreach key {cell_rise rise_transition cell_fall fall_transition} {
                append text [table_lines 8 $key delay_5x5 $slews $loads [dict get $tables $key]]
            }
            append text "      \}\n"
            append text "      internal_power () \{\n"
            append text "        related_pin : \"[dict get $arc arc input]\";\n"
            if {[dict get $arc arc when] ne ""} {
                append text "        when : \"[dict get $arc arc when]\";\n"
            }
            foreach key {rise_power fall_power} {
                append text [table_lines 8 $key energy_5x5 $slews $loads [dict get $tables $key]]
            }
            append text "      \}\n"
        }
        append text "    \}\n"
    }
    append text "  \}\n"
    return $text
}

# LIBERTY READER
# Groups come back as {group NAME ARGS ITEMS}, simple attributes as
# {simple NAME VALUE} and complex ones as {complex NAME ARGS}.
proc char::liberty_tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
        } elseif {$c in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $c]
            incr i
        } elseif {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "char: Liberty has an unclosed string"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
        } else {
            if {![regexp -start $i -indices {\A[^\s()\{\}:;,"]+} $text range]} {
                error "char: Liberty: unreadable text at offset $i"
            }
            lappend tokens [list word [string range $text {*}$range]]
            set i [expr {[lindex $range 1] + 1}]
        }
    }
    return $tokens
}

proc char::liberty_parse {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set items [liberty_items $tokens position]
    if {$position != [llength $tokens]} {
        error "char: Liberty has a '\}' with no group open"
    }
    if {[llength $items] != 1 || [lindex $items 0 0] ne "group" || [lindex $items 0 1] ne "library"} {
        error "char: Liberty holds no single library group"
    }
    return [lindex $items 0]
}

proc char::liberty_items {tokens positionName} {
    upvar $positionName position
    set items {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq "\}"} {
            return $items
        }
        if {$kind ni {word string}} {
            error "char: Liberty: '$value' where a name should stand"
        }
        set name $value
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq ":"} {
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind ni {word string}} {
                error "char: Liberty: attribute $name has no value"
            }
            incr position
            expect $tokens position ";" "after attribute $name"
            lappend items [list simple $name $value]
            continue
        }
        expect $tokens position "(" "after $name"
        set arguments {}
        while {1} {
            if {$position >= $count} {
                error "char: Liberty ends inside the arguments of $name"
            }
            lassign [lindex $tokens $position] kind value
            incr position
            if {$kind eq "punct" && $value eq ")"} {
                break
            }
            if {$kind eq "punct" && $value eq ","} {
                continue
            }
            if {$kind eq "punct"} {
                error "char: Liberty: '$value' among the arguments of $name"
            }
            lappend arguments $value
        }
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq "\{"} {
            incr position
            set body [liberty_items $tokens position]
            expect $tokens position "\}" "to close group $name"
            lappend items [list group $name $arguments $body]
        } else {
            expect $tokens position ";" "after $name"
            lappend items [list complex $name $arguments]
        }
    }
    return $items
}

proc char::expect {tokens positionName punct what} {
    upvar $positionName position
    lassign [lindex $tokens $position] kind value
    if {$kind ne "punct" || $value ne $punct} {
        error "char: Liberty: expected '$punct' $what"
    }
    incr position
}

proc char::groups {items name} {
    return [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items group] $name]
}

proc char::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return ""
}

# first table of a pin's timing or internal_power
proc char::find_table {library cell pin group table} {
    set cellgroup [lsearch -inline -index 2 [groups [lindex $library 3] cell] [list $cell]]
    set pingroup [lsearch -inline -index 2 [groups [lindex $cellgroup 3] pin] [list $pin]]
    set inner [lindex [groups [lindex $pingroup 3] $group] 0]
    set found [lindex [groups [lindex $inner 3] $table] 0]
    if {$found eq ""} {
        error "char: no $table under $cell pin $pin $group"
    }
    return $found
}

proc char::read_liberty {path} {
    return [liberty_parse [read_text $path "char: no Liberty $path"]]
}

# every row of a table's values, as numbers
proc char::table_values {group what} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "values"} {
            set rows {}
            foreach row [lindex $item 2] {
                set values [lmap value [split $row ,] {string trim $value}]
                foreach value $values {
                    if {![is_number $value]} {
                        error "char: $what: '$value' is not a number"
                    }
                }
                lappend rows $values
            }
            return $rows
        }
    }
    error "char: $what has no values"
}

proc char::table_entry {group i j what} {
    set rows [table_values $group $what]
    set row [lindex $rows $i]
    if {$i >= [llength $rows] || $j >= [llength $row]} {
        error "char: $what has no entry at row $i, column $j"
    }
    return [lindex $row $j]
}

# LIBRARY CHECK
proc char::check_library {library corner cells} {
    set info [corner_info $corner]
    set name [file rootname [lib_name $corner]]
    if {[lindex $library 2] ne [list $name]} {
        error "char: the Liberty is library [lindex $library 2], not $name"
    }
    set items [lindex $library 3]
    foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
        set value [attribute $items $attribute]
        if {![is_number $value] || $value != [dict get $info $key]} {
            error "char: $name has $attribute '$value', not [dict get $info $key]"
        }
    }

    set found [lmap group [groups $items cell] {lindex $group 2 0}]
    foreach cell $found {
        if {$cell ni $cells} {
            error "char: $name holds cell $cell, which the cell list lacks"
        }
        if {[llength [lsearch -all -exact $found $cell]] > 1} {
            error "char: $name holds cell $cell twice"
        }
    }
    foreach cell $cells {
        if {$cell ni $found} {
            error "char: $name lacks cell $cell"
        }
        set description [cell_info $cell]
        if {[dict exists $description physical]} {
            continue
        }
        set group [lsearch -inline -index 2 [groups $items cell] [list $cell]]
        set pins [groups [lindex $group 3] pin]
        foreach pin [concat [cell_inputs $description] [dict keys [dict get $description function]]] {
            if {[lsearch -index 2 $pins [list $pin]] < 0} {
                error "char: $name: cell $cell lacks pin $pin"
            }
        }
    }
}
