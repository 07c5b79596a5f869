# Tables and Liberty

namespace eval char {}

# Index values of a cell's tables: each list rises strictly from above zero, and no input
# transition is past the library's max_transition
proc char::check_indices {cell slews loads limit} {
    foreach name {slews loads} {
        set values [set $name]
        if {[llength $values] < 2} {
            error "$cell: [llength $values] $name; a table needs at least 2"
        }
        set last 0
        foreach value $values {
            if {![string is double -strict $value] || $value <= $last} {
                error "$cell: $name \"$values\" do not rise from above zero"
            }
            set last $value
        }
    }
    if {[lindex $slews end] > $limit} {
        error "$cell: input transition [lindex $slews end] ns is past max_transition $limit ns"
    }
}

# The candidate with the largest (slowest) or least (fastest) delay, as its index in a list
# of delays. Equal delays keep the first.
proc char::pick {delays which} {
    if {[llength $delays] == 0} {
        error "no side state to pick from"
    }
    set best 0
    for {set index 1} {$index < [llength $delays]} {incr index} {
        set delay [lindex $delays $index]
        set held [lindex $delays $best]
        if {($which eq "slowest" && $delay > $held) || ($which eq "fastest" && $delay < $held)} {
            set best $index
        } elseif {$which ni {slowest fastest}} {
            error "pick: which is slowest or fastest, not \"$which\""
        }
    }
    return $best
}

# Load at which a row of output transitions reaches a limit, by straight lines between the
# load points. The last load if the row stays under it; an error if the first load is over.
proc char::load_at {loads transitions limit} {
    if {[llength $loads] != [llength $transitions] || [llength $loads] < 2} {
        error "load_at: [llength $loads] loads and [llength $transitions] transitions"
    }
    if {[lindex $transitions 0] >= $limit} {
        error "output transition [lindex $transitions 0] ns at the least load is over $limit ns"
    }
    for {set index 1} {$index < [llength $loads]} {incr index} {
        set high [lindex $transitions $index]
        if {$high >= $limit} {
            set low [lindex $transitions [expr {$index - 1}]]
            set from [lindex $loads [expr {$index - 1}]]
            set to [lindex $loads $index]
            return [expr {$from + ($to - $from) * ($limit - $low) / ($high - $low)}]
        }
    }
    return [lindex $loads end]
}

# Timing groups of a scenario: the slowest side state, and for the discharge arc also the
# fastest, which a when condition names
proc char::groups {scenario} {
    return [expr {[dict get $scenario name] eq "discharge" ? {slowest fastest} : {slowest}}]
}

# Arc tables of one scenario for every output and direction it switches. Returns a dict of
# {output direction group} to {delay slew energy state}, where group is slowest, or fastest
# for the discharge arc, and each table is a list of rows over slews, then loads, in ns and pJ.
proc char::arc_tables {cell corner scenario copies results leakage} {
    variable slews
    set loads [dict get [char::cell $cell] loads]
    set vdd [dict get [char::corner $corner] vdd]
    set groups [char::groups $scenario]

    set tables {}
    dict for {arc candidates} [char::switchers $copies] {
        lassign $arc output direction
        set tag [string tolower $output]
        foreach group $groups {
            # The fastest group is one side state, the one fastest at the middle of the table
            set chosen $candidates
            if {$group eq "fastest"} {
                set middle [dict get $results [char::middle_point $cell]]
                set delays [lmap copy $candidates {dict get $middle d_${copy}_$tag}]
                set chosen [list [lindex $candidates [char::pick $delays fastest]]]
            }
            set delay {}
            set slew {}
            set energy {}
            foreach input $slews {
                set delay_row {}
                set slew_row {}
                set energy_row {}
                foreach load $loads {
                    set values [dict get $results [list $input $load]]
                    set delays [lmap copy $chosen {dict get $values d_${copy}_$tag}]
                    set copy [lindex $chosen [char::pick $delays slowest]]
                    lappend delay_row [expr {[dict get $values d_${copy}_$tag] * 1e9}]
                    lappend slew_row [expr {[dict get $values s_${copy}_$tag] * 1e9}]

                    # Energy from the supply, less the loads it charged and the cell's mean
                    # leakage. An event that switches both outputs is given in full on each,
                    # as the supply sees it.
                    set switching [dict get [lindex $copies $copy] switching]
                    set rising [llength [lsearch -all -exact [dict values $switching] rise]]
                    set window [expr {[char::window $cell $corner $input $load] * 1e-9}]
                    set supplied [expr {-$vdd * [dict get $values q_$copy]}]
                    set leaked [expr {$leakage * 1e-9 * $window}]
                    set charged [expr {$rising * $load * 1e-12 * $vdd * $vdd}]
                    set internal [expr {$supplied - $charged - $leaked}]
                    lappend energy_row [expr {$internal * 1e12}]
                }
                lappend delay $delay_row
                lappend slew $slew_row
                lappend energy $energy_row
            }
            set state [dict get [lindex $copies [lindex $chosen 0]] side]
            set sense [expr {$direction eq [dict get $scenario edge] ? "positive_unate" : "negative_unate"}]
            dict set tables [list $output $direction $group] \
                [list delay $delay slew $slew energy $energy state $state sense $sense]
        }
    }
    return $tables
}

# Number as written in Liberty
proc char::Number {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# A table group: name (template) with its indices and rows
proc char::Table {indent name template rows loads} {
    variable slews
    set pad [string repeat " " $indent]
    lappend lines "$pad$name ($template) {" \
        "$pad    index_1 (\"[join $slews {, }]\");" \
        "$pad    index_2 (\"[join $loads {, }]\");"
    set text [lmap row $rows {
        string cat \" [join [lmap value $row {char::Number $value}] {, }] \"
    }]
    lappend lines "$pad    values ([join $text ", \\\n$pad            "]);" "$pad}"
    return [join $lines \n]
}

# Liberty condition for a dict of pin levels
proc char::When {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Statetable rows for the DNOR nodes of a cell
proc char::Statetable {description} {
    set nodes [dict get $description nodes]
    set data [lsort -unique [dict values $nodes]]
    set data [lmap pin [dict get $description inputs] {expr {$pin in $data ? $pin : [continue]}}]
    set count [dict size $nodes]
    set any [lrepeat [llength $data] -]
    set none [lrepeat $count -]
    lappend rows "L - $any : $none : [lrepeat $count H]" "H H $any : $none : [lrepeat $count L]"
    foreach levels [char::combinations $data] {
        set inputs [lmap pin $data {expr {[dict get $levels $pin] ? "H" : "L"}}]
        set next [lmap {node pin} $nodes {expr {[dict get $levels $pin] ? "L" : "N"}}]
        lappend rows "H L $inputs : $none : $next"
    }
    set header "\"[join [concat PRE DIS $data]]\", \"[join [dict keys $nodes]]\""
    return [list $header $rows]
}

# Area of a cell from its LEF
proc char::area {lef cell} {
    set text [char::Read $lef $cell LEF cells]

    # Take the cell's own macro from a LEF of many
    set start [string first "MACRO $cell\n" $text]
    if {$start >= 0} {
        set text [string range $text $start [string first "END $cell" $text $start]]
    }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$cell: LEF $lef has no SIZE"
    }
    return [expr {$width * $height}]
}

# Opening lines of a cell: area, leakage in each state with its when condition from the
# command prefix condition, and the supply pins
proc char::Head {cell area leakage condition} {
    lappend lines "    cell ($cell) \{" "        area : [char::Number $area];"
    set total 0.0
    foreach {levels power} $leakage {
        set total [expr {$total + $power}]
    }
    lappend lines "        cell_leakage_power : [char::Number [expr {$total / ([llength $leakage] / 2)}]];"
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin ($pin) {" "            pg_type : $type;"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : device_layer;"
        }
        lappend lines "            voltage_name : \"$pin\";" "        }"
    }
    foreach {levels power} $leakage {
        lappend lines "        leakage_power () {" "            value : [char::Number $power];" \
            "            when : \"[{*}$condition $levels]\";" "        }"
    }
    return $lines
}

# Liberty text of one cell at one corner
proc char::cell_liberty {cell corner area tables pins leakage} {
    variable max_transition
    variable slews
    set description [char::cell $cell]
    set loads [dict get $description loads]
    set nodes [dict get $description nodes]

    set lines [char::Head $cell $area $leakage char::When]

    # DNOR nodes
    lassign [char::Statetable $description] header rows
    lappend lines "        statetable ($header) {"
    lappend lines "            table : \"[join $rows ", \\\n                     "]\";" "        }"

    # Inputs
    foreach pin [dict get $description inputs] {
        set rise [dict get $pins $pin rise]
        set fall [dict get $pins $pin fall]
        lappend lines "        pin ($pin) {" "            direction : input;" \
            "            capacitance : [char::Number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [char::Number $rise];" \
            "            fall_capacitance : [char::Number $fall];" \
            "            max_transition : $max_transition;" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        if {[dict exists $pins $pin energy]} {
            lassign [dict get $pins $pin energy] up down
            lappend lines "            internal_power () {" \
                "                rise_power (scalar) {" "                    values (\"[char::Number $up]\");" "                }" \
                "                fall_power (scalar) {" "                    values (\"[char::Number $down]\");" "                }" \
                "            }"
        }
        lappend lines "        }"
    }

    # Outputs, with their timing and energy by related pin
    dict for {output expression} [dict get $description outputs] {
        lappend lines "        pin ($output) {" "            direction : output;"
        if {[dict exists $nodes $expression]} {
            lappend lines "            internal_node : \"$expression\";"
        } else {
            lappend lines "            state_function : \"$expression\";"
        }

        # Largest load at which every arc's slowest transition stays within the limit
        set limit [lindex $loads end]
        dict for {key table} $tables {
            lassign $key related arcoutput direction group
            if {$arcoutput ne $output || $group ne "slowest"} continue
            set row [lindex [dict get $table slew] end]
            set limit [expr {min($limit, [char::load_at $loads $row $max_transition])}]
        }
        lappend lines "            max_capacitance : [char::Number $limit];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"

        foreach related [dict get $description inputs] {
            foreach group {slowest fastest} {
                set parts {}
                set senses {}
                foreach direction {rise fall} {
                    set key [list $related $output $direction $group]
                    if {![dict exists $tables $key]} continue
                    dict set parts $direction [dict get $tables $key]
                    lappend senses [dict get $tables $key sense]
                }
                if {[dict size $parts] == 0} continue
                set sense [lsort -unique $senses]
                if {[llength $sense] > 1} {
                    set sense non_unate
                }
                lappend lines "            timing () {" "                related_pin : \"$related\";" \
                    "                timing_sense : $sense;" "                timing_type : combinational;"
                if {$group eq "fastest"} {
                    set state [dict get [lindex [dict values $parts] 0] state]
                    set levels [dict create PRE 1]
                    foreach pin [char::cone $cell $output] {
                        if {[dict exists $state $pin]} {
                            dict set levels $pin [dict get $state $pin]
                        }
                    }
                    lappend lines "                when : \"[char::When $levels]\";" \
                        "                sdf_cond : \"[char::When $levels]\";"
                }
                dict for {direction table} $parts {
                    lappend lines [char::Table 16 cell_$direction delay_template_7x7 [dict get $table delay] $loads] \
                        [char::Table 16 ${direction}_transition delay_template_7x7 [dict get $table slew] $loads]
                }
                lappend lines "            }"
            }
            set parts {}
            foreach direction {rise fall} {
                set key [list $related $output $direction slowest]
                if {[dict exists $tables $key]} {
                    dict set parts $direction [dict get $tables $key]
                }
            }
            if {[dict size $parts] > 0} {
                lappend lines "            internal_power () {" "                related_pin : \"$related\";"
                dict for {direction table} $parts {
                    lappend lines [char::Table 16 ${direction}_power energy_template_7x7 [dict get $table energy] $loads]
                }
                lappend lines "            }"
            }
        }
        lappend lines "        }"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# Whole Liberty file of one corner
proc char::library {corner cells {name ""} {flops 0}} {
    variable slews
    variable max_transition
    variable constraint_slews
    set loads [dict get [char::cell burail_dnor_1] loads]
    set settings [char::corner $corner]
    set vdd [dict get $settings vdd]
    set process [dict get {tt 1 ss 1 ff 1 sf 1 fs 1} [dict get $settings process]]
    if {$name eq ""} {
        lappend lines "/* burail library at $corner. Written by char/char.tcl from ngspice runs on the" \
            "   netlists of signoff extract; make lib writes it and make views copies it. */" \
            "library (burail__$corner) \{"
    } else {
        lappend lines "/* $name at $corner. Written by char/char.tcl from ngspice runs on the" \
            "   netlists of signoff extract, as a check of the characteriser; no view uses it. */" \
            "library ($name) \{"
    }
    lappend lines \
        "    technology (cmos);" "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    nom_process : $process;" "    nom_temperature : [dict get $settings temp];" \
        "    nom_voltage : $vdd;" \
        "    operating_conditions ($corner) {" "        process : $process;" \
        "        temperature : [dict get $settings temp];" "        voltage : $vdd;" "    }" \
        "    default_operating_conditions : $corner;" \
        "    voltage_map (VPWR, $vdd);" "    voltage_map (VPB, $vdd);" \
        "    voltage_map (VGND, 0);" "    voltage_map (VNB, 0);" \
        "    input_threshold_pct_rise : 50;" "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_lower_threshold_pct_fall : 20;" "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : $max_transition;" "    default_fanout_load : 1;" \
        "    default_cell_leakage_power : 0;" "    default_leakage_power_density : 0;" \
        "    default_input_pin_cap : 0;" "    default_output_pin_cap : 0;" \
        "    default_inout_pin_cap : 0;" \
        "    lu_table_template (delay_template_7x7) {" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[join $slews {, }]\");" "        index_2 (\"[join $loads {, }]\");" "    }" \
        "    power_lut_template (energy_template_7x7) {" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[join $slews {, }]\");" "        index_2 (\"[join $loads {, }]\");" "    }"
    if {$flops} {
        lappend lines "    lu_table_template (constraint_template_3x3) {" \
            "        variable_1 : related_pin_transition;" \
            "        variable_2 : constrained_pin_transition;" \
            "        index_1 (\"[join $constraint_slews {, }]\");" \
            "        index_2 (\"[join $constraint_slews {, }]\");" "    }"
    }
    foreach text $cells {
        lappend lines $text
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# A 3 by 3 constraint table over clock transition (index_1) and data transition (index_2)
proc char::Constraint {indent name rows} {
    variable constraint_slews
    set pad [string repeat " " $indent]
    lappend lines "$pad$name (constraint_template_3x3) {" \
        "$pad    index_1 (\"[join $constraint_slews {, }]\");" \
        "$pad    index_2 (\"[join $constraint_slews {, }]\");"
    set text [lmap row $rows {
        string cat \" [join [lmap value $row {char::Number $value}] {, }] \"
    }]
    lappend lines "$pad    values ([join $text ", \\\n$pad            "]);" "$pad}"
    return [join $lines \n]
}

# Liberty text of one flip-flop at one corner. arcs holds the tables of each input edge by
# related pin, output and direction, constraints the setup, hold, recovery and removal tables
# by {pin check edge}, pulses the least high and low widths of each pulsed pin, pins the
# capacitance and energy of each input, and leakage a list of state and power.
proc char::flop_liberty {cell corner area arcs constraints pulses pins leakage} {
    variable max_transition
    set description [char::cell $cell]
    set loads [dict get $description loads]
    set clock [dict get $description clock]

    set lines [char::Head $cell $area $leakage [list char::flop_when $cell]]

    # Inputs, with each pin's constraints against the clock and its least pulses
    foreach pin [dict get $description inputs] {
        set rise [dict get $pins $pin rise]
        set fall [dict get $pins $pin fall]
        lappend lines "        pin ($pin) {" "            direction : input;"
        if {$pin eq $clock} {
            lappend lines "            clock : true;"
        }
        lassign [dict get $pins $pin energy] up down
        lappend lines "            capacitance : [char::Number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [char::Number $rise];" \
            "            fall_capacitance : [char::Number $fall];" \
            "            max_transition : $max_transition;" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
            "            internal_power () {" \
            "                rise_power (scalar) {" "                    values (\"[char::Number $up]\");" "                }" \
            "                fall_power (scalar) {" "                    values (\"[char::Number $down]\");" "                }" \
            "            }"
        foreach check {setup hold recovery removal} {
            set tables {}
            foreach edge {rise fall} {
                if {[dict exists $constraints [list $pin $check $edge]]} {
                    lappend tables [char::Constraint 16 ${edge}_constraint [dict get $constraints [list $pin $check $edge]]]
                }
            }
            if {[llength $tables] > 0} {
                lappend lines "            timing () {" "                related_pin : \"$clock\";" \
                    "                timing_type : ${check}_rising;" {*}$tables "            }"
            }
        }
        if {[dict exists $pulses $pin]} {
            lappend lines "            timing () {" "                related_pin : \"$pin\";" \
                "                timing_type : min_pulse_width;"
            foreach {check table} {high rise_constraint low fall_constraint} {
                if {[dict exists $pulses $pin $check]} {
                    lappend lines "                $table (scalar) {" \
                        "                    values (\"[char::Number [dict get $pulses $pin $check]]\");" \
                        "                }"
                }
            }
            lappend lines "            }"
        }
        lappend lines "        }"
    }

    # Outputs, with their timing and energy by related pin: rising_edge from the clock, clear
    # from a clear pin
    set clears [char::clear_pins $cell]
    dict for {output function} [dict get $description outputs] {
        lappend lines "        pin ($output) {" "            direction : output;" \
            "            function : \"$function\";"
        set limit [lindex $loads end]
        dict for {key table} $arcs {
            lassign $key related arcoutput direction
            if {$arcoutput ne $output} continue
            set row [lindex [dict get $table slew] end]
            set limit [expr {min($limit, [char::load_at $loads $row $max_transition])}]
        }
        lappend lines "            max_capacitance : [char::Number $limit];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        foreach related [dict get $description inputs] {
            set parts {}
            foreach direction {rise fall} {
                if {[dict exists $arcs [list $related $output $direction]]} {
                    dict set parts $direction [dict get $arcs [list $related $output $direction]]
                }
            }
            if {[dict size $parts] == 0} continue
            if {$related eq $clock} {
                set sense non_unate
                set type rising_edge
            } elseif {$related in $clears} {
                set sense [lsort -unique [lmap table [dict values $parts] {dict get $table sense}]]
                set sense [expr {[llength $sense] > 1 ? "non_unate" : $sense}]
                set type clear
            } else {
                error "$cell: $related switches $output, and is neither the clock nor a clear pin"
            }
            lappend lines "            timing () {" "                related_pin : \"$related\";" \
                "                timing_sense : $sense;" "                timing_type : $type;"
            dict for {direction table} $parts {
                lappend lines [char::Table 16 cell_$direction delay_template_7x7 [dict get $table delay] $loads] \
                    [char::Table 16 ${direction}_transition delay_template_7x7 [dict get $table slew] $loads]
            }
            lappend lines "            }" "            internal_power () {" "                related_pin : \"$related\";"
            dict for {direction table} $parts {
                lappend lines [char::Table 16 ${direction}_power energy_template_7x7 [dict get $table energy] $loads]
            }
            lappend lines "            }"
        }
        lappend lines "        }"
    }

    # Stored bits, after the pins that their next states may name
    dict for {bit next} [char::written_next $cell] {
        lappend lines "        ff ($bit, ${bit}_N) {" "            clocked_on : \"$clock\";" \
            "            next_state : \"$next\";"
        if {[dict exists $description clear]} {
            lappend lines "            clear : \"[dict get $description clear]\";"
        }
        lappend lines "        }"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# Next state of each bit as the Liberty writes it: the form in written where the cell gives
# one, else its own. Each may name the inputs, the outputs, its own bit and the bits before
# it, which a Liberty reader knows by then, and each written form must give the bit's next
# state in every state of the bits and inputs.
proc char::written_next {cell} {
    set description [char::cell $cell]
    set bits [dict get $description bits]
    set outputs [dict get $description outputs]
    set written [expr {[dict exists $description written] ? [dict get $description written] : {}}]
    dict for {bit form} $written {
        if {![dict exists $bits $bit]} {
            error "$cell: written names $bit, which is no bit of the cell"
        }
    }
    set result {}
    set known [concat [dict get $description inputs] [dict keys $outputs]]
    dict for {bit next} $bits {
        set form [expr {[dict exists $written $bit] ? [dict get $written $bit] : $next}]
        foreach name [char::Names $form] {
            if {$name ni $known && $name ne $bit} {
                error "$cell: the next state of $bit names $name, which a Liberty reader does not know yet"
            }
        }
        foreach levels [char::combinations [concat [dict get $description inputs] [dict keys $bits]]] {
            set shown [dict map {output function} $outputs {char::value $function $levels}]
            if {[char::value $form [dict merge $levels $shown]] != [char::value $next $levels]} {
                error "$cell: the written next state of $bit, $form, is not $next at {$levels}"
            }
        }
        lappend known $bit
        dict set result $bit $form
    }
    return $result
}
