# Specify blocks from Liberty

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require burail

namespace eval specify {
    variable first "// Specify block from char/specify.tcl"
    variable last "// End of the specify block from char/specify.tcl"
}

# Read a whole file; what names it in the error
proc specify::Read {file what} {
    if {[catch {open $file r} channel]} {
        error "$what: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Liberty text as tokens {kind text line column}, where kind is word, string or the
# punctuation character itself. A backslash-newline is dropped in and out of strings.
proc specify::tokens {text file} {
    set tokens {}
    set at 0
    set line 1
    set line_start 0
    set length [string length $text]
    while {$at < $length} {
        set char [string index $text $at]
        set column [expr {$at - $line_start}]

        # Cut one token, or skip space and comments
        if {[regexp -start $at {\A(?:\s|\\\r?\n)+} $text piece]} {
            set token ""
        } elseif {[string range $text $at [expr {$at + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$at + 2}]]
            if {$end < 0} {
                error "$file line $line: comment is not closed"
            }
            set piece [string range $text $at [expr {$end + 1}]]
            set token ""
        } elseif {$char eq "\""} {
            if {![regexp -start $at {\A"((?:[^"\\]|\\.)*)"} $text piece body]} {
                error "$file line $line: string is not closed"
            }
            set token [list string [regsub -all {\\\r?\n} $body ""] $line $column]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            set piece $char
            set token [list $char $char $line $column]
        } else {
            regexp -start $at {\A[^\s(){}:;,"]+} $text piece
            set token [list word $piece $line $column]
        }
        if {$token ne ""} {
            lappend tokens $token
        }

        # Keep the line count
        set breaks [regexp -all -indices -inline {\n} $piece]
        if {[llength $breaks] > 0} {
            incr line [llength $breaks]
            set line_start [expr {$at + [lindex $breaks end 0] + 1}]
        }
        incr at [string length $piece]
    }
    return $tokens
}

# Name and arguments of an open group, as a Liberty reader would write them
proc specify::Label {group} {
    return "[dict get $group name] ([join [dict get $group args] {, }])"
}

# Liberty text as a tree of statements. A node is a dict of kind (group, simple or
# complex), name, args (a simple attribute's value is its one argument), body for a group,
# and line and column of its name.
proc specify::parse {text file} {
    set tokens [specify::tokens $text $file]
    set count [llength $tokens]
    set stack [list [dict create kind root name "" args {} body {} line 0 column 0]]
    set misfit ""
    set at 0
    while {$at < $count} {
        lassign [lindex $tokens $at] kind word line column
        set path [join [lmap group [lrange $stack 1 end] {specify::Label $group}] " "]
        set where [expr {$path eq "" ? "" : " in $path"}]

        # Close a group
        if {$kind eq "\}"} {
            if {[llength $stack] == 1} {
                error "$file line $line: unbalanced braces: this \} closes no group$misfit"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {$misfit eq "" && $line != [dict get $group line]
                    && $column != [dict get $group column]} {
                set misfit "; the first \} out of line with its group is at line $line,\
                    closing $path from line [dict get $group line]"
            }
            set parent [lindex $stack end]
            dict lappend parent body $group
            lset stack end $parent
            incr at
            continue
        }

        # Read a statement's name
        if {$kind ne "word"} {
            error "$file line $line: expected a name, not \"$word\"$where"
        }
        set node [dict create name $word args {} line $line column $column]
        lassign [lindex $tokens [incr at]] kind
        if {$kind eq ":"} {

            # Take a simple attribute's value
            lassign [lindex $tokens [incr at]] kind value
            if {$kind ni {word string}} {
                error "$file line $line: $word has no value$where"
            }
            dict set node kind simple
            dict set node args [list $value]
            incr at
        } elseif {$kind eq "("} {

            # Read the arguments
            set args {}
            incr at
            while {1} {
                lassign [lindex $tokens $at] kind value
                if {$kind eq ")"} break
                if {$kind ni {word string}} {
                    error "$file line $line: the arguments of $word are not closed$where"
                }
                lappend args $value
                lassign [lindex $tokens [incr at]] kind
                if {$kind eq ","} {
                    incr at
                }
            }
            dict set node args $args

            # Open a group, or end a complex attribute
            lassign [lindex $tokens [incr at]] kind
            if {$kind eq "\{"} {
                dict set node kind group
                dict set node body {}
                lappend stack $node
                incr at
                continue
            }
            dict set node kind complex
        } else {
            error "$file line $line: expected : or ( after $word$where"
        }

        # Take the optional semicolon
        if {[lindex $tokens $at 0] eq ";"} {
            incr at
        }
        set parent [lindex $stack end]
        dict lappend parent body $node
        lset stack end $parent
    }

    if {[llength $stack] > 1} {
        set group [lindex $stack 1]
        error "$file: unbalanced braces: [specify::Label $group] from line\
            [dict get $group line] is not closed$misfit"
    }
    return [dict get [lindex $stack 0] body]
}

# Statements of a group body with a given kind and name
proc specify::Children {body kind name} {
    return [lmap node $body {
        if {[dict get $node kind] ne $kind || [dict get $node name] ne $name} continue
        set node
    }]
}

# Value of a simple attribute, or empty when the group has none
proc specify::Attribute {body name} {
    set found [specify::Children $body simple $name]
    return [expr {[llength $found] ? [lindex [dict get [lindex $found 0] args] 0] : ""}]
}

# Comma-separated numbers of a complex attribute such as index_1, as a list
proc specify::Items {args} {
    return [lmap item [split [join $args ,] ,] {string trim $item}]
}

# Check one entry of a table
proc specify::Number {item where} {
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $item]} {
        error "$where: \"$item\" is not a number"
    }
}

# Value at the middle point of a table: row floor(n/2) of the n in index_1, column
# floor(m/2) of the m in index_2. A table is a dict of index_1, index_2 and values, a list
# of rows.
proc specify::middle {table} {

    # Check the indices
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "the table has no $key"
        }
    }
    foreach key {index_1 index_2} {
        if {[llength [dict get $table $key]] == 0} {
            error "$key is empty"
        }
        foreach item [dict get $table $key] {
            specify::Number $item $key
        }
    }
    set rows [llength [dict get $table index_1]]
    set columns [llength [dict get $table index_2]]
    set values [dict get $table values]

    # Check the rows
    if {[llength $values] != $rows} {
        error "values has [llength $values] rows for $rows in index_1"
    }
    set number 0
    foreach row $values {
        incr number
        if {[llength $row] != $columns} {
            error "values row $number has [llength $row] numbers for $columns in index_2"
        }
        foreach item $row {
            specify::Number $item "values row $number"
        }
    }

    # Pick the middle point
    return [lindex $values [expr {$rows / 2}] [expr {$columns / 2}]]
}

# Table of a cell_rise or cell_fall group, taking any index it lacks from its template
proc specify::Table {group templates} {
    set body [dict get $group body]
    set template [lindex [dict get $group args] 0]
    set table {}
    foreach key {index_1 index_2} {
        set found [specify::Children $body complex $key]
        if {[llength $found]} {
            dict set table $key [specify::Items {*}[dict get [lindex $found 0] args]]
        } elseif {[dict exists $templates $template $key]} {
            dict set table $key [dict get $templates $template $key]
        } else {
            error "no $key, and template \"$template\" gives none"
        }
    }
    set found [specify::Children $body complex values]
    if {[llength $found] == 0} {
        error "no values"
    }
    dict set table values [lmap row [dict get [lindex $found 0] args] {specify::Items $row}]
    return $table
}

# Data of each stored bit of a cell's ff groups: a dict from the bit, or its complement
# with a leading minus, to the next_state it takes
proc specify::States {body} {
    set states {}
    foreach ff [specify::Children $body group ff] {
        lassign [dict get $ff args] bit complement
        set data [string trim [specify::Attribute [dict get $ff body] next_state] " ()"]
        dict set states $bit "+: $data"
        if {$complement ne ""} {
            dict set states $complement "-: $data"
        }
    }
    return $states
}

# Value of a constraint group: its one value under the scalar template, else the middle point
proc specify::Constraint {group templates} {
    if {[lindex [dict get $group args] 0] ne "scalar"} {
        return [specify::middle [specify::Table $group $templates]]
    }
    set found [specify::Children [dict get $group body] complex values]
    if {[llength $found] == 0} {
        error "no values"
    }
    set items [specify::Items {*}[dict get [lindex $found 0] args]]
    if {[llength $items] != 1} {
        error "a scalar table has [llength $items] values"
    }
    specify::Number [lindex $items 0] values
    return [lindex $items 0]
}

# Timing checks of every cell: a dict from cell to its checks in Liberty order. A check is a
# dict of kind (setup, hold, recovery, removal or width), pin, related and edge, and value, the
# middle point in ns of its larger constraint table. A width check of a pulse high has edge
# posedge. A recovery or removal check also has data_edge, the edge of the pin that its one
# table constrains.
proc specify::checks {tree file} {
    set library [dict get [lindex [specify::Children $tree group library] 0] body]
    set templates {}
    foreach template [specify::Children $library group lu_table_template] {
        set name [lindex [dict get $template args] 0]
        dict set templates $name {}
        foreach key {index_1 index_2} {
            set found [specify::Children [dict get $template body] complex $key]
            if {[llength $found]} {
                dict set templates $name $key [specify::Items {*}[dict get [lindex $found 0] args]]
            }
        }
    }

    set result {}
    foreach cell [specify::Children $library group cell] {
        set cell_name [lindex [dict get $cell args] 0]
        set checks {}
        foreach pin [specify::Children [dict get $cell body] group pin] {
            set pin_body [dict get $pin body]
            if {[specify::Attribute $pin_body direction] ne "input"} continue
            foreach name [dict get $pin args] {

                # Pulse widths given as attributes of the pin
                foreach {attribute edge} {min_pulse_width_high posedge min_pulse_width_low negedge} {
                    set width [specify::Attribute $pin_body $attribute]
                    if {$width ne ""} {
                        specify::Number $width "$file: cell $cell_name, pin $name, $attribute"
                        lappend checks [dict create kind width pin $name related $name edge $edge \
                            value [format %.3f $width]]
                    }
                }

                # Constraint groups
                foreach timing [specify::Children $pin_body group timing] {
                    set body [dict get $timing body]
                    set type [specify::Attribute $body timing_type]
                    set related [specify::Attribute $body related_pin]
                    set place "$file: cell $cell_name, pin $name, $type timing from $related"
                    set tables {}
                    foreach key {rise_constraint fall_constraint} {
                        set groups [specify::Children $body group $key]
                        if {[llength $groups] == 0} continue
                        if {[catch {
                            dict set tables $key [specify::Constraint [lindex $groups 0] $templates]
                        } message]} {
                            error "$place, $key: $message"
                        }
                    }
                    switch -glob -- $type {
                        setup_* - hold_* {
                            if {[dict size $tables] == 0} {
                                error "$place: neither rise_constraint nor fall_constraint"
                            }
                            set value [tcl::mathfunc::max {*}[dict values $tables]]
                            lappend checks [dict create kind [lindex [split $type _] 0] pin $name \
                                related $related \
                                edge [expr {[string match *_rising $type] ? "posedge" : "negedge"}] \
                                value [format %.3f $value]]
                        }
                        recovery_* - removal_* {
                            if {[dict size $tables] == 0} {
                                error "$place: neither rise_constraint nor fall_constraint"
                            }
                            set data_edge ""
                            if {[dict size $tables] == 1} {
                                set data_edge [expr {[dict exists $tables rise_constraint] ? "posedge" : "negedge"}]
                            }
                            lappend checks [dict create kind [lindex [split $type _] 0] pin $name \
                                related $related data_edge $data_edge \
                                edge [expr {[string match *_rising $type] ? "posedge" : "negedge"}] \
                                value [format %.3f [tcl::mathfunc::max {*}[dict values $tables]]]]
                        }
                        min_pulse_width {
                            foreach {key edge} {rise_constraint posedge fall_constraint negedge} {
                                if {[dict exists $tables $key]} {
                                    lappend checks [dict create kind width pin $name related $name \
                                        edge $edge value [format %.3f [dict get $tables $key]]]
                                }
                            }
                        }
                    }
                }
            }
        }
        dict set result $cell_name $checks
    }
    return $result
}

# Body of the one library group of a parsed Liberty file
proc specify::Library {tree file} {
    set libraries [specify::Children $tree group library]
    if {[llength $libraries] != 1} {
        error "$file: [llength $libraries] library groups, not one"
    }
    return [dict get [lindex $libraries 0] body]
}

# Timing arcs of every cell: a dict from cell to its arcs in Liberty order. An arc is a
# dict of output, related (a list of pins), sense, when, and rise and fall, the middle
# points of cell_rise and cell_fall in ns to three decimals, empty where a table is absent.
proc specify::arcs {tree file} {

    # Check the library and its time unit
    set library [specify::Library $tree $file]
    set unit [specify::Attribute $library time_unit]
    if {$unit ni {"" 1ns}} {
        error "$file: time_unit is $unit; the specify blocks are written in ns"
    }

    # Collect the templates
    set templates {}
    foreach template [specify::Children $library group lu_table_template] {
        set name [lindex [dict get $template args] 0]
        dict set templates $name {}
        foreach key {index_1 index_2} {
            set found [specify::Children [dict get $template body] complex $key]
            if {[llength $found]} {
                set items [specify::Items {*}[dict get [lindex $found 0] args]]
                dict set templates $name $key $items
            }
        }
    }

    # Walk each output's timing groups
    set result {}
    foreach cell [specify::Children $library group cell] {
        set cell_name [lindex [dict get $cell args] 0]
        set states [specify::States [dict get $cell body]]
        set inputs {}
        foreach pin [specify::Children [dict get $cell body] group pin] {
            if {[specify::Attribute [dict get $pin body] direction] eq "input"} {
                lappend inputs {*}[dict get $pin args]
            }
        }
        set arcs {}
        foreach pin [specify::Children [dict get $cell body] group pin] {
            set pin_body [dict get $pin body]
            if {[specify::Attribute $pin_body direction] ni {output inout}} continue
            foreach output [dict get $pin args] {
                foreach timing [specify::Children $pin_body group timing] {
                    set body [dict get $timing body]
                    set pins [specify::Attribute $body related_pin]
                    set related [regexp -all -inline {\S+} $pins]
                    if {[llength $related] == 0} {
                        error "$file: cell $cell_name, pin $output, timing at line\
                            [dict get $timing line]: no related_pin"
                    }
                    set place "$file: cell $cell_name, pin $output, timing from [join $related]"
                    set arc [dict create output $output related $related \
                        sense [specify::Attribute $body timing_sense] \
                        when [specify::Attribute $body when] rise "" fall "" edge "" data ""]

                    # Name the clock edge and the data that a register's output takes: the
                    # next state of its bit where that is a function of the cell's pins, else
                    # the clock itself, for a function of bits that take each other's state
                    set type [specify::Attribute $body timing_type]
                    if {$type in {rising_edge falling_edge}} {
                        dict set arc edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                        set function [string trim [specify::Attribute $pin_body function] " ()"]
                        set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
                        if {[llength $names] == 0 || [llength [lmap name $names {
                                expr {[dict exists $states $name] ? [continue] : $name}}]] > 0} {
                            error "$place: $type arc, but the function \"$function\" is no\
                                stored bit of an ff group, nor a function of them"
                        }
                        dict set arc data ": [lindex $related 0]"
                        if {[dict exists $states $function]} {
                            set data [dict get $states $function]
                            set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [string range $data 2 end]]
                            if {[llength [lmap name $names {expr {$name in $inputs ? [continue] : $name}}]] == 0} {
                                dict set arc data $data
                            }
                        }
                    }

                    # Take the middle points
                    foreach {key name} {rise cell_rise fall cell_fall} {
                        set groups [specify::Children $body group $name]
                        if {[llength $groups] == 0} continue
                        if {[catch {
                            set table [specify::Table [lindex $groups 0] $templates]
                            set value [specify::middle $table]
                        } message]} {
                            error "$place, $name: $message"
                        }
                        set delay [format %.3f $value]
                        if {$delay < 0} {
                            error "$place, $name: the middle point $value ns is negative"
                        }

                        # Write a delay that rounds to -0.000 as 0.000
                        dict set arc $key [format %.3f [expr {abs($delay)}]]
                    }
                    if {[dict get $arc rise] eq "" && [dict get $arc fall] eq ""} {
                        error "$place: neither cell_rise nor cell_fall"
                    }

                    # A clear or preset path takes the edge of its pin that makes the one
                    # output edge it has, with the pin as its data
                    set sense [dict get $arc sense]
                    if {$type in {clear preset} && ([dict get $arc rise] eq "" || [dict get $arc fall] eq "")
                            && $sense in {positive_unate negative_unate}} {
                        set rising [expr {([dict get $arc rise] ne "") == ($sense eq "positive_unate")}]
                        dict set arc edge [expr {$rising ? "posedge" : "negedge"}]
                        dict set arc data "[expr {$sense eq "positive_unate" ? "+" : "-"}]: [lindex $related 0]"
                    }
                    lappend arcs $arc
                }
            }
        }
        dict set result $cell_name $arcs
    }
    return $result
}

# Specify block of one cell's arcs, marker lines included, indented for a module body
proc specify::block {arcs lib {checks {}}} {
    variable first
    variable last

    # Write one path per related pin
    set paths {}
    set conditional 0
    foreach arc $arcs {
        if {[dict get $arc when] ne ""} {
            incr conditional
            continue
        }
        set rise [dict get $arc rise]
        set fall [dict get $arc fall]
        if {$rise ne "" && $fall ne ""} {
            set delay "($rise, $fall)"
        } else {
            set delay $rise$fall
        }
        foreach related [dict get $arc related] {
            if {[dict get $arc edge] ne ""} {
                lappend paths "        ([dict get $arc edge] $related => ([dict get $arc output]\
                    [dict get $arc data])) = $delay;"
            } else {
                lappend paths "        ($related => [dict get $arc output]) = $delay;"
            }
        }
    }

    # Write setup and hold of one pin and edge together, recovery and removal likewise, and
    # each pulse width
    set pairs {}
    set releases {}
    foreach check $checks {
        set key [list [dict get $check pin] [dict get $check related] [dict get $check edge]]
        switch -- [dict get $check kind] {
            setup - hold {
                dict set pairs $key [dict get $check kind] [dict get $check value]
            }
            recovery - removal {
                dict set releases [linsert $key end [dict get $check data_edge]] [dict get $check kind] \
                    [dict get $check value]
            }
            width {
                lappend paths "        \$width([dict get $check edge] [dict get $check pin],\
                    [dict get $check value]);"
            }
        }
    }
    dict for {key limits} $pairs {
        lassign $key pin related edge
        if {[dict exists $limits setup] && [dict exists $limits hold]} {
            lappend paths "        \$setuphold($edge $related, $pin, [dict get $limits setup],\
                [dict get $limits hold]);"
        } elseif {[dict exists $limits setup]} {
            lappend paths "        \$setup($pin, $edge $related, [dict get $limits setup]);"
        } else {
            lappend paths "        \$hold($edge $related, $pin, [dict get $limits hold]);"
        }
    }
    dict for {key limits} $releases {
        lassign $key pin related edge data_edge
        set control [string trim "$data_edge $pin"]
        if {[dict exists $limits recovery] && [dict exists $limits removal]} {
            lappend paths "        \$recrem($control, $edge $related, [dict get $limits recovery],\
                [dict get $limits removal]);"
        } else {
            dict for {kind limit} $limits {
                lappend paths "        \$$kind\($control, $edge $related, $limit);"
            }
        }
    }

    # Wrap the paths in markers
    set lines [list "    $first" "    // From $lib"]
    if {$conditional} {
        lappend lines \
            "    // Middle point of each delay table, at the slowest side state. Arcs under a" \
            "    // when condition, the fastest side state, are left out."
    } else {
        lappend lines "    // Middle point of each delay table, at the slowest side state"
    }
    if {[llength $checks]} {
        lappend lines "    // Timing checks at the middle point of the larger constraint table"
    }
    lappend lines "    specify" {*}$paths "    endspecify" "    $last"
    return [join $lines \n]
}

# Verilog text with a specify block just before the cell's endmodule, in place of the
# block of an earlier run
proc specify::place {text cell block file} {
    variable first
    variable last
    set lines [split $text \n]

    # Drop old blocks and the blank line put in after each
    while {[set start [lsearch -exact [lmap line $lines {string trim $line}] $first]] >= 0} {
        set end [lsearch -exact -start $start [lmap line $lines {string trim $line}] $last]
        if {$end < 0} {
            error "$file: cell $cell: a written specify block from line [expr {$start + 1}]\
                has no end line \"$last\""
        }
        if {[string trim [lindex $lines $end+1]] eq ""} {
            incr end
        }
        set lines [lreplace $lines $start $end]
    }

    # Find the module and its end
    set module -1
    set index 0
    foreach line $lines {
        if {$module < 0 && [regexp {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $line -> name]
                && $name eq $cell} {
            set module $index
        } elseif {$module >= 0 && [regexp {^\s*endmodule\M} $line]} {
            break
        } elseif {$module >= 0 && [regexp {^\s*specify\s*$} $line]} {
            error "$file: cell $cell already has a specify block at line [expr {$index + 1}]\
                that char/specify.tcl did not write"
        }
        incr index
    }
    if {$module < 0} {
        error "$file: no module $cell"
    }
    if {$index >= [llength $lines]} {
        error "$file: module $cell has no endmodule"
    }
    if {![regexp {`timescale\s+1\s*ns\s*/} [join [lrange $lines 0 $module] \n]]} {
        error "$file: cell $cell has no `timescale 1ns before its module; its delays are in ns"
    }

    # Put the block in
    set lines [linsert $lines $index {*}[split $block \n] ""]
    return [join $lines \n]
}

# Write a Verilog file with a specify block for each cell of a Liberty file
proc specify::main {arguments} {

    # Read the options
    set options [burail::Options specify.tcl {-lib "" -verilog verilog -out build/verilog -cells {}} \
        $arguments {-lib}]
    set lib [dict get $options -lib]

    # Read the Liberty
    set tree [specify::parse [specify::Read $lib "Liberty file"] $lib]
    set all [specify::arcs $tree $lib]
    set limits [specify::checks $tree $lib]
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        set cells [dict keys $all]
    }

    # Make every file before writing any, so a bad cell leaves no half-written set
    set texts {}
    foreach cell $cells {
        if {![dict exists $all $cell]} {
            error "cell $cell is not in $lib"
        }
        set source [file join [dict get $options -verilog] $cell.v]
        set target [file join [dict get $options -out] $cell.v]
        if {[file normalize $source] eq [file normalize $target]} {
            error "cell $cell: -out would write over the source $source"
        }
        set text [specify::Read $source "Verilog for cell $cell"]
        set block [specify::block [dict get $all $cell] $lib [dict get $limits $cell]]
        dict set texts $target [specify::place $text $cell $block $source]
    }

    # Write the files
    file mkdir [dict get $options -out]
    dict for {target text} $texts {
        set channel [open $target w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        puts "wrote $target"
    }
    return [dict keys $texts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::main $argv} message]} {
        puts stderr "specify: $message"
        exit 1
    }
}
