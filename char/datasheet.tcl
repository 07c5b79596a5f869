# Cell datasheets

set here [file dirname [file normalize [info script]]]
source [file join $here specify.tcl]

namespace eval datasheet {
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # Units that the column headings assume
    variable units {
        time_unit 1ns
        voltage_unit 1V
        leakage_power_unit 1nW
        capacitive_load_unit {1 pf}
    }

    # Names of timing checks, and the pulse level that each constraint of a width check bounds
    variable checks {
        setup_rising setup hold_rising hold recovery_rising recovery removal_rising removal
        setup_falling setup hold_falling hold recovery_falling recovery removal_falling removal
        min_pulse_width width
    }
}

# Number with three significant digits, written without an exponent
proc datasheet::number {value} {
    if {![string is double -strict $value]} {
        error "\"$value\" is not a number"
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    set text [format %.${digits}f $value]
    if {$text == 0} {
        return 0
    }
    return $text
}

# Library group of a Liberty file, with its units checked: a dict of body and templates
proc datasheet::library {file} {
    variable units
    set body [specify::Library [specify::parse [specify::Read $file "Liberty file"] $file] $file]
    dict for {name wanted} $units {
        set found [concat {*}[lmap node $body {
            expr {[dict get $node name] eq $name ? [dict get $node args] : [continue]}
        }]]
        if {[string tolower $found] ne [string tolower $wanted]} {
            error "$file: $name is \"$found\", not \"$wanted\""
        }
    }
    set templates {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [specify::Children $body group $kind] {
            set name [lindex [dict get $group args] 0]
            foreach key {index_1 index_2} {
                set found [specify::Children [dict get $group body] complex $key]
                if {[llength $found]} {
                    dict set templates $name $key [specify::Items {*}[dict get [lindex $found 0] args]]
                }
            }
        }
    }
    return [dict create body $body templates $templates]
}

# Body of one cell group of a parsed library
proc datasheet::cell_body {library cell file} {
    foreach group [specify::Children [dict get $library body] group cell] {
        if {[string trim [lindex [dict get $group args] 0] \"] eq $cell} {
            return [dict get $group body]
        }
    }
    error "$file holds no cell $cell"
}

# One table group, its indices and values checked: a dict of index_1, index_2 and values,
# where a scalar has neither index
proc datasheet::Table {group templates where} {
    set template [lindex [dict get $group args] 0]
    if {$template eq "scalar"} {
        set found [specify::Children [dict get $group body] complex values]
        if {[llength $found] == 0} {
            error "$where: no values"
        }
        set items [specify::Items {*}[dict get [lindex $found 0] args]]
        if {[llength $items] != 1} {
            error "$where: a scalar table has [llength $items] values"
        }
        specify::Number [lindex $items 0] "$where values"
        return [dict create values [list $items]]
    }
    if {[catch {specify::Table $group $templates} table]} {
        error "$where: $table"
    }
    if {[catch {specify::middle $table} message]} {
        error "$where: $message"
    }
    return $table
}

# Value of a table at an input transition and a load, on a straight line between the
# neighbouring points; a point outside the table is an error
proc datasheet::at {table slew load} {
    set values [dict get $table values]
    if {![dict exists $table index_1]} {
        return [lindex $values 0 0]
    }
    lassign [datasheet::Locate [dict get $table index_1] $slew] r1 r2 rs
    if {![dict exists $table index_2]} {
        set row [expr {[llength $values] == 1 ? [lindex $values 0] : [lmap row $values {lindex $row 0}]}]
        return [expr {[lindex $row $r1] + $rs * ([lindex $row $r2] - [lindex $row $r1])}]
    }
    lassign [datasheet::Locate [dict get $table index_2] $load] c1 c2 cs
    set a [expr {[lindex $values $r1 $c1] + $cs * ([lindex $values $r1 $c2] - [lindex $values $r1 $c1])}]
    set b [expr {[lindex $values $r2 $c1] + $cs * ([lindex $values $r2 $c2] - [lindex $values $r2 $c1])}]
    return [expr {$a + $rs * ($b - $a)}]
}

# Neighbouring points of a value along an index and the share of the way between them
proc datasheet::Locate {items wanted} {
    set index 0
    foreach item $items {
        if {abs($item - $wanted) <= 1e-6 * max(abs($wanted), 1e-9)} {
            return [list $index $index 0.0]
        }
        incr index
    }
    for {set index 1} {$index < [llength $items]} {incr index} {
        set low [lindex $items [expr {$index - 1}]]
        set high [lindex $items $index]
        if {$wanted > $low && $wanted < $high} {
            return [list [expr {$index - 1}] $index [expr {($wanted - $low) / ($high - $low)}]]
        }
    }
    error "$wanted lies outside the index [join $items {, }]"
}

# Least and greatest leakage of a list of {value when}, each as {value when}; the first
# of equal values is kept
proc datasheet::leakage_range {states} {
    if {[llength $states] == 0} {
        error "no leakage states"
    }
    set least [lindex $states 0]
    set greatest [lindex $states 0]
    foreach state [lrange $states 1 end] {
        if {[lindex $state 0] < [lindex $least 0]} {
            set least $state
        }
        if {[lindex $state 0] > [lindex $greatest 0]} {
            set greatest $state
        }
    }
    return [list $least $greatest]
}

# Figures of one cell group: area, leakage, pins, arcs, energies, checks and stored bits
proc datasheet::figures {library cell file} {
    variable checks
    set body [datasheet::cell_body $library $cell $file]
    set templates [dict get $library templates]
    set where "$file, cell $cell"

    # Area and leakage
    set area [specify::Attribute $body area]
    if {![string is double -strict $area] || $area <= 0} {
        error "$where: no area"
    }
    set total [specify::Attribute $body cell_leakage_power]
    if {![string is double -strict $total]} {
        error "$where: no cell_leakage_power"
    }
    set states {}
    foreach group [specify::Children $body group leakage_power] {
        set value [specify::Attribute [dict get $group body] value]
        if {![string is double -strict $value]} {
            error "$where: a leakage_power group has no value"
        }
        lappend states [list $value [string trim [specify::Attribute [dict get $group body] when] \"]]
    }
    if {[llength $states] == 0} {
        error "$where: no leakage_power group"
    }
    set figures [dict create area $area leakage $total states $states pins {} arcs {} \
        energies {} checks {} supplies {} bits {} nodes {}]

    foreach group [specify::Children $body group pg_pin] {
        set name [string trim [lindex [dict get $group args] 0] \"]
        dict set figures supplies $name [string trim [specify::Attribute [dict get $group body] pg_type] \"]
    }

    # Pins
    foreach group [specify::Children $body group pin] {
        set name [string trim [lindex [dict get $group args] 0] \"]
        set pin_body [dict get $group body]
        set direction [string trim [specify::Attribute $pin_body direction] \"]
        if {$direction ni {input output inout}} {
            error "$where, pin $name: no direction"
        }
        set pin [dict create name $name direction $direction]
        if {$direction eq "input"} {
            set capacitance [specify::Attribute $pin_body capacitance]
            if {![string is double -strict $capacitance]} {
                error "$where, pin $name: no capacitance"
            }
            dict set pin capacitance $capacitance
        } else {
            set function [specify::Attribute $pin_body function]
            if {$function eq ""} {
                set function [specify::Attribute $pin_body state_function]
            }
            dict set pin function [string trim $function \"]
            dict set pin max_capacitance [specify::Attribute $pin_body max_capacitance]
        }
        dict lappend figures pins $pin

        # Delay arcs and timing checks
        foreach timing [specify::Children $pin_body group timing] {
            set timing_body [dict get $timing body]
            set related [string trim [specify::Attribute $timing_body related_pin] \"]
            if {$related eq ""} {
                error "$where, pin $name: a timing group has no related_pin"
            }
            set type [string trim [specify::Attribute $timing_body timing_type] \"]
            if {$type eq ""} {
                set type combinational
            }
            set when [string trim [specify::Attribute $timing_body when] \"]
            set label "$where, timing of $name from $related"
            if {[dict exists $checks $type]} {
                set found 0
                foreach {kind edge} {rise_constraint rise fall_constraint fall} {
                    foreach table [specify::Children $timing_body group $kind] {
                        dict lappend figures checks [dict create check [dict get $checks $type] pin $name \
                            related $related type $type edge $edge when $when \
                            table [datasheet::Table $table $templates "$label, $kind"]]
                        incr found
                    }
                }
                if {$found == 0} {
                    error "$label ($type): no rise_constraint or fall_constraint"
                }
                continue
            }
            set found 0
            foreach {kind transition edge} {cell_rise rise_transition rise cell_fall fall_transition fall} {
                set delays [specify::Children $timing_body group $kind]
                if {[llength $delays] == 0} continue
                set slews [specify::Children $timing_body group $transition]
                if {[llength $slews] == 0} {
                    error "$label ($type): $kind has no $transition"
                }
                dict lappend figures arcs [dict create pin $name related $related type $type \
                    sense [string trim [specify::Attribute $timing_body timing_sense] \"] when $when edge $edge \
                    delay [datasheet::Table [lindex $delays 0] $templates "$label, $kind"] \
                    slew [datasheet::Table [lindex $slews 0] $templates "$label, $transition"]]
                incr found
            }
            if {$found == 0} {
                error "$label ($type): no cell_rise or cell_fall"
            }
        }

        # Internal energy, of the output where related to a pin, else of the pin itself
        foreach power [specify::Children $pin_body group internal_power] {
            set power_body [dict get $power body]
            set related [string trim [specify::Attribute $power_body related_pin] \"]
            set when [string trim [specify::Attribute $power_body when] \"]
            set found 0
            foreach {kind edge} {rise_power rise fall_power fall} {
                foreach table [specify::Children $power_body group $kind] {
                    dict lappend figures energies [dict create pin $name related $related when $when edge $edge \
                        table [datasheet::Table $table $templates "$where, internal_power of $name, $kind"]]
                    incr found
                }
            }
            if {$found == 0} {
                error "$where, internal_power of $name: no rise_power or fall_power"
            }
        }
    }
    if {[llength [dict get $figures pins]] == 0} {
        error "$where: no pin group"
    }

    # Stored bits and nodes
    foreach ff [specify::Children $body group ff] {
        set ff_body [dict get $ff body]
        set bit [string trim [lindex [dict get $ff args] 0] \"]
        set next [string trim [specify::Attribute $ff_body next_state] \"]
        if {$next eq ""} {
            error "$where, ff $bit: no next_state"
        }
        dict lappend figures bits [list $bit [string trim [specify::Attribute $ff_body clocked_on] \"] $next \
            [string trim [specify::Attribute $ff_body clear] \"]]
    }
    foreach table [specify::Children $body group statetable] {
        lassign [dict get $table args] inputs nodes
        dict lappend figures nodes [list [string trim $inputs \"] [string trim $nodes \"]]
    }
    return $figures
}

# Size, site and pins of a cell from its LEF, and the width of its site from the site LEF
proc datasheet::lef {file cell sites} {
    set text [specify::Read $file "LEF file"]
    if {![regexp -lineanchor "^\\s*MACRO\\s+$cell\\s*\$(.*?)^\\s*END\\s+$cell\\s*\$" $text -> macro]} {
        error "$file: no MACRO $cell ... END $cell"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
        error "$file: MACRO $cell has no SIZE width BY height"
    }
    if {![regexp {\n\s*SITE\s+(\S+)\s*;} $macro -> site]} {
        error "$file: MACRO $cell has no SITE"
    }
    set pins {}
    foreach {all name pin_text} [regexp -all -inline -lineanchor {^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$} $macro] {
        set use SIGNAL
        regexp {USE\s+(\S+)\s*;} $pin_text -> use
        if {![regexp {DIRECTION\s+(\S+)\s*;} $pin_text -> direction]} {
            error "$file: PIN $name of $cell has no DIRECTION"
        }
        lappend pins [list $name [string tolower $direction] [string tolower $use]]
    }
    if {[llength $pins] == 0} {
        error "$file: MACRO $cell has no PIN"
    }

    # Site width
    set pitch ""
    foreach site_file $sites {
        set site_text [specify::Read $site_file "LEF file"]
        if {[regexp -lineanchor "^\\s*SITE\\s+$site\\s*\$(.*?)^\\s*END\\s+$site\\s*\$" $site_text -> body]
                && [regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> pitch]} {
            break
        }
    }
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "$file: site $site of $cell is defined in none of [join $sites {, }]"
    }
    set count [expr {$width / $pitch}]
    if {abs($count - round($count)) > 1e-6} {
        error "$file: the width $width of $cell is not a whole number of $pitch um sites"
    }
    return [dict create width $width height $height site $site pitch $pitch sites [expr {round($count)}] pins $pins]
}

# One cell's section of the README: its first paragraph, the function of each port from the
# port table, and the tables whose first heading is Phase or State
proc datasheet::readme {file cell} {
    set lines [split [specify::Read $file README] \n]
    set start [lsearch -exact $lines "### $cell"]
    if {$start < 0} {
        error "$file has no section ### $cell"
    }
    set section {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^#{1,3} } $line]} break
        lappend section $line
    }

    # Paragraphs and tables
    set blocks {}
    set block {}
    foreach line [concat $section {""}] {
        if {[string trim $line] eq ""} {
            if {[llength $block]} {
                lappend blocks $block
            }
            set block {}
        } else {
            lappend block $line
        }
    }
    set description ""
    set functions {}
    set tables {}
    foreach block $blocks {
        if {[string index [lindex $block 0] 0] ne "|"} {
            if {$description eq ""} {
                set description [join $block " "]
            }
            continue
        }
        set rows [lmap line $block {
            if {[regexp {^\|[-| :]+\|$} $line]} continue
            datasheet::Cells $line
        }]
        set header [lindex $rows 0]
        switch -glob -- [lindex $header 0] {
            Port {
                set column [lsearch -exact $header Function]
                if {$column < 0} {
                    error "$file, section $cell: the port table has no Function column"
                }
                foreach row [lrange $rows 1 end] {
                    foreach port [split [lindex $row 0] ,] {
                        dict set functions [string trim $port] [lindex $row $column]
                    }
                }
            }
            Phase - State* {
                lappend tables $rows
            }
        }
    }
    if {$description eq ""} {
        error "$file, section $cell: no description"
    }
    if {[dict size $functions] == 0} {
        error "$file, section $cell: no port table"
    }
    return [dict create description $description functions $functions tables $tables]
}

# Cells of a Markdown table row, with escaped bars kept
proc datasheet::Cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    set cells [split [string range $line 1 end-1] |]
    return [lmap cell $cells {string map {\x01 |} [string trim $cell]}]
}

# Markdown text as reStructuredText: code in double backquotes, bars and stars escaped
proc datasheet::Text {text} {
    set out ""
    foreach {plain code} [split $text `] {
        append out [string map {| \\| * \\*} $plain]
        if {$code ne ""} {
            append out ``$code``
        }
    }
    return $out
}

# A list-table
proc datasheet::Grid {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set lead "   * - "
        foreach entry $row {
            if {$entry eq ""} {
                set entry "\\"
            }
            lappend lines $lead$entry
            set lead "     - "
        }
    }
    return [concat $lines {""}]
}

# A heading
proc datasheet::Heading {text {mark -}} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# Input transition and load of a point, as a heading
proc datasheet::Point {slew load} {
    return "[format %g $slew] ns, [format %g [expr {$load * 1e3}]] fF"
}

# The first, middle and last point of a table's indices
proc datasheet::points {table} {
    set first [dict get $table index_1]
    set second [expr {[dict exists $table index_2] ? [dict get $table index_2] : {0}}]
    set points {}
    foreach at {0 middle end} {
        set i [expr {$at eq "middle" ? [llength $first] / 2 : $at}]
        set j [expr {$at eq "middle" ? [llength $second] / 2 : $at}]
        lappend points [list [lindex $first $i] [lindex $second $j]]
    }
    return $points
}

# Key of a figure that matches it between corners
proc datasheet::Key {figure names} {
    return [lmap name $names {dict get $figure $name}]
}

# Input edge of a delay arc
proc datasheet::Cause {arc} {
    set related [dict get $arc related]
    switch -- [dict get $arc type] {
        rising_edge {return "$related rise"}
        falling_edge {return "$related fall"}
        clear {return "$related (clear)"}
        preset {return "$related (preset)"}
    }
    set edge [dict get $arc edge]
    switch -- [dict get $arc sense] {
        positive_unate {return "$related $edge"}
        negative_unate {return "$related [expr {$edge eq "rise" ? "fall" : "rise"}]"}
    }
    return "$related either"
}

# Datasheet text of one cell, from its figures at each corner, its LEF and its README section
proc datasheet::text {cell corners figures lef readme} {
    set first [lindex $corners 0]
    set lines [list ".. Written by char/datasheet.tcl from the burail Liberty of each corner, the cell's LEF" \
        "   and its README section. make writes it under build/doc/cells, and make views copies it" \
        "   to doc/cells." ""]
    lappend lines {*}[datasheet::Heading $cell =] [datasheet::Text [dict get $readme description]] ""

    # Function
    lappend lines {*}[datasheet::Heading Function]
    set rows {}
    foreach pin [dict get $figures $first pins] {
        if {[dict get $pin direction] ne "input" && [dict get $pin function] ne ""} {
            lappend rows [list [dict get $pin name] ``[dict get $pin function]``]
        }
    }
    if {[llength $rows]} {
        lappend lines "The Liberty gives each output as a function of the inputs and the stored state." ""
        lappend lines {*}[datasheet::Grid {Output Function} $rows]
    }
    set bits [dict get $figures $first bits]
    if {[llength $bits]} {
        lappend lines "Each stored bit takes its next state at the rising edge of its clock." ""
        set rows [lmap bit $bits {
            lassign $bit name clock next clear
            list $name ``$clock`` ``$next`` [expr {$clear eq "" ? "none" : "``$clear``"}]
        }]
        lappend lines {*}[datasheet::Grid {Bit Clock {Next state} Clear} $rows]
    }
    foreach table [dict get $figures $first nodes] {
        lassign $table inputs nodes
        lappend lines "The nodes [join [split $nodes] {, }] are stored in a Liberty statetable over\
            [join [split $inputs] {, }]." ""
    }
    foreach table [dict get $readme tables] {
        lappend lines {*}[datasheet::Grid [lmap entry [lindex $table 0] {datasheet::Text $entry}] \
            [lmap row [lrange $table 1 end] {lmap entry $row {datasheet::Text $entry}}]]
    }

    # Ports
    lappend lines {*}[datasheet::Heading Ports]
    lappend lines "Input capacitance and the greatest load of each output are given at each corner." ""
    set header [list Port Direction]
    foreach corner $corners {
        lappend header "Capacitance, $corner (fF)"
    }
    lappend header Function
    set rows {}
    foreach lef_pin [dict get $lef pins] {
        lassign $lef_pin name direction use
        if {![dict exists [dict get $readme functions] $name]} {
            error "README section of $cell gives no function for port $name"
        }
        set row [list $name]
        set pin ""
        foreach candidate [dict get $figures $first pins] {
            if {[dict get $candidate name] eq $name} {
                set pin $candidate
            }
        }
        if {$pin eq ""} {
            if {![dict exists $figures $first supplies $name]} {
                error "LEF pin $name of $cell is not in its Liberty"
            }
            lappend row [string map {primary_power power primary_ground ground nwell body pwell body} \
                [dict get $figures $first supplies $name]]
            foreach corner $corners {
                lappend row ""
            }
        } else {
            if {[dict get $pin direction] ne $direction} {
                error "pin $name of $cell is [dict get $pin direction] in its Liberty and $direction in its LEF"
            }
            lappend row $direction
            foreach corner $corners {
                set match [lmap candidate [dict get $figures $corner pins] {
                    expr {[dict get $candidate name] eq $name ? $candidate : [continue]}
                }]
                if {[llength $match] != 1} {
                    error "pin $name of $cell is not in its Liberty at $corner"
                }
                set match [lindex $match 0]
                if {$direction eq "input"} {
                    lappend row [datasheet::number [expr {[dict get $match capacitance] * 1e3}]]
                } elseif {[string is double -strict [dict get $match max_capacitance]]} {
                    lappend row "load up to [datasheet::number [expr {[dict get $match max_capacitance] * 1e3}]]"
                } else {
                    lappend row ""
                }
            }
        }
        lappend row [datasheet::Text [dict get $readme functions $name]]
        lappend rows $row
    }
    foreach pin [dict get $figures $first pins] {
        if {[dict get $pin name] ni [lmap item [dict get $lef pins] {lindex $item 0}]} {
            error "Liberty pin [dict get $pin name] of $cell is not in its LEF"
        }
    }
    lappend lines {*}[datasheet::Grid $header $rows]

    # Size and layout
    lappend lines {*}[datasheet::Heading Size]
    set rows [list [list "Area (Liberty)" "[format %.3f [dict get $figures $first area]] um2"] \
        [list Width "[format %.3f [dict get $lef width]] um, [dict get $lef sites] sites of\
            [dict get $lef site] ([format %.3f [dict get $lef pitch]] um)"] \
        [list Height "[format %.3f [dict get $lef height]] um"]]
    lappend lines {*}[datasheet::Grid {Item Value} $rows]
    lappend lines "``make pictures`` draws the layout, build/doc/cells/$cell.png, from build/gds/$cell.gds" \
        "with KLayout." ""

    # Delays
    foreach corner $corners {
        set arcs [dict get $figures $corner arcs]
        if {[llength $arcs] == 0} continue
        lappend lines {*}[datasheet::Heading "Delay at $corner"]
        set points [datasheet::points [dict get [lindex $arcs 0] delay]]
        lassign [lindex $points 1] middle_slew middle_load
        lappend lines "Delay is from 50% of the input to 50% of the output, and transition is 20% to 80% of\
            the output, at an input transition (ns) and an output load (fF) of each column heading." ""
        set header [list From Output Condition]
        foreach point $points {
            lappend header "Delay (ns), [datasheet::Point {*}$point]"
        }
        lappend header "Transition (ns), [datasheet::Point $middle_slew $middle_load]"
        set rows {}
        foreach arc $arcs {
            set row [list [datasheet::Cause $arc] "[dict get $arc pin] [dict get $arc edge]" \
                [expr {[dict get $arc when] eq "" ? "any" : "``[dict get $arc when]``"}]]
            foreach point $points {
                lappend row [datasheet::Value [dict get $arc delay] {*}$point "$cell $corner [datasheet::Cause $arc]"]
            }
            lappend row [datasheet::Value [dict get $arc slew] $middle_slew $middle_load "$cell $corner [datasheet::Cause $arc]"]
            lappend rows $row
        }
        lappend lines {*}[datasheet::Grid $header $rows]
    }

    # Energy per event, both corners side by side
    set energies [dict get $figures $first energies]
    if {[llength $energies]} {
        lappend lines {*}[datasheet::Heading "Energy per event"]
        set table [lindex [lmap energy $energies {
            expr {[dict exists $energy table index_1] ? [dict get $energy table] : [continue]}
        }] 0]
        set point ""
        if {$table ne ""} {
            set point [lindex [datasheet::points $table] 1]
            lappend lines "Each figure is the cell's internal energy in fJ, without the charge of the load.\
                An output event is read at [datasheet::Point {*}$point], and an input event\
                that switches no output is a single value." ""
        }
        set header [list Event Condition]
        foreach corner $corners {
            lappend header "$corner (fJ)"
        }
        set rows {}
        foreach energy $energies {
            set key [datasheet::Key $energy {pin related when edge}]
            if {[dict get $energy related] eq ""} {
                set event "[dict get $energy pin] [dict get $energy edge]"
            } else {
                set event "[dict get $energy related] to [dict get $energy pin] [dict get $energy edge]"
            }
            set row [list $event [expr {[dict get $energy when] eq "" ? "any" : "``[dict get $energy when]``"}]]
            foreach corner $corners {
                set match [lmap other [dict get $figures $corner energies] {
                    expr {[datasheet::Key $other {pin related when edge}] eq $key ? $other : [continue]}
                }]
                if {[llength $match] != 1} {
                    error "$cell: the energy of $event is not in its Liberty at $corner"
                }
                lassign [expr {$point eq "" ? {0 0} : $point}] slew load
                lappend row [datasheet::number [expr {1e3 * [datasheet::Value [dict get [lindex $match 0] table] \
                    $slew $load "$cell $corner energy of $event"]}]]
            }
            lappend rows $row
        }
        lappend lines {*}[datasheet::Grid $header $rows]
    }

    # Leakage
    lappend lines {*}[datasheet::Heading Leakage]
    lappend lines "The range covers every state that the Liberty lists, and cell_leakage_power is its figure for the whole cell." ""
    set rows {}
    foreach corner $corners {
        lassign [datasheet::leakage_range [dict get $figures $corner states]] least greatest
        lappend rows [list $corner [datasheet::number [lindex $least 0]] ``[lindex $least 1]`` \
            [datasheet::number [lindex $greatest 0]] ``[lindex $greatest 1]`` \
            [datasheet::number [dict get $figures $corner leakage]]]
    }
    lappend lines {*}[datasheet::Grid {Corner {Least (nW)} State {Greatest (nW)} State {cell_leakage_power (nW)}} $rows]

    # Timing checks
    foreach corner $corners {
        set checks [dict get $figures $corner checks]
        if {[llength $checks] == 0} continue
        lappend lines {*}[datasheet::Heading "Timing checks at $corner"]
        set table [lindex [lmap check $checks {
            expr {[dict exists $check table index_1] ? [dict get $check table] : [continue]}
        }] 0]
        set header [list Check Pin Edge Related]
        set points {}
        if {$table ne ""} {
            set points [lrange [datasheet::points $table] 0 1]
            lappend lines "A setup, hold, recovery or removal time is read at a related pin transition and a\
                constrained pin transition (ns) of each column heading. A pulse width is a single value." ""
            foreach point $points {
                lappend header "Value (ns), [format %g [lindex $point 0]] and [format %g [lindex $point 1]] ns"
            }
        } else {
            lappend header "Value (ns)"
        }
        set rows {}
        foreach check $checks {
            set edge [dict get $check edge]
            if {[dict get $check check] eq "width"} {
                set edge [expr {$edge eq "rise" ? "high" : "low"}]
            }
            set row [list [dict get $check check] [dict get $check pin] $edge [dict get $check related]]
            set label "$cell $corner [dict get $check check] of [dict get $check pin]"
            if {![dict exists $check table index_1]} {
                lappend row [datasheet::number [datasheet::at [dict get $check table] 0 0]]
                for {set i 1} {$i < [llength $points]} {incr i} {
                    lappend row ""
                }
            } else {
                foreach point $points {
                    lappend row [datasheet::Value [dict get $check table] {*}$point $label]
                }
            }
            lappend rows $row
        }
        lappend lines {*}[datasheet::Grid $header $rows]
    }
    while {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return [join $lines \n]\n
}

# A table's value at a point, written with three significant digits
proc datasheet::Value {table slew load label} {
    if {[catch {datasheet::at $table $slew $load} value]} {
        error "$label: $value"
    }
    return [datasheet::number $value]
}

# Write the datasheet of each cell named after the options
proc datasheet::main {arguments} {
    variable corners
    set options {}
    while {[string match -* [lindex $arguments 0]]} {
        lappend options {*}[lrange $arguments 0 1]
        set arguments [lrange $arguments 2 end]
    }
    set options [burail::Options datasheet.tcl [list -out "" -lib build/lib -lef build/lef \
        -readme README.md -corners $corners] $options {-out}]
    if {[llength $arguments] == 0} {
        error "name at least one cell after the options"
    }
    set sites [glob -nocomplain -directory [dict get $options -lef] *.lef]

    # Read each corner's Liberty once
    set libraries {}
    foreach corner [dict get $options -corners] {
        dict set libraries $corner [datasheet::library [file join [dict get $options -lib] burail__$corner.lib]]
    }

    file mkdir [dict get $options -out]
    set written {}
    foreach cell $arguments {
        set figures {}
        foreach corner [dict get $options -corners] {
            dict set figures $corner [datasheet::figures [dict get $libraries $corner] $cell \
                [file join [dict get $options -lib] burail__$corner.lib]]
        }
        set lef [datasheet::lef [file join [dict get $options -lef] $cell.lef] $cell $sites]
        set readme [datasheet::readme [dict get $options -readme] $cell]
        set text [datasheet::text $cell [dict get $options -corners] $figures $lef $readme]
        set file [file join [dict get $options -out] $cell.rst]
        set out [open $file w]
        puts -nonewline $out $text
        close $out
        puts "wrote $file"
        lappend written $file
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
