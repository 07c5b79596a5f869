# burail characteriser

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require burail
foreach part {cells model deck run liberty flop search leakage} {
    source [file join $here $part.tcl]
}

# Pin capacitance from the pins deck, and the energy of each pin in energized, by default the
# select pairs
proc char::pin_figures {cell corner measures values {energized {}}} {
    set vdd [dict get [char::corner $corner] vdd]
    set pins {}
    foreach measure $measures {
        lassign $measure name pin edge
        set charge [dict get $values $name]
        set capacitance [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
        if {$capacitance <= 0} {
            error "$cell $pin: the $edge charge [format %.3g $charge] C has the wrong sign"
        }
        dict set pins $pin $edge $capacitance
    }

    # A select pair moves with no output switching; each pin takes the supply energy of the
    # window in which it made each edge. Leakage over the 1 ns window, some 0.03 fJ at most, is
    # left in.
    set description [char::cell $cell]
    if {[llength $energized] == 0 && [dict exists $description pairs]} {
        set energized [dict get $description pairs]
    }
    foreach measure $measures {
        lassign $measure name pin edge
        if {$pin ni $energized} continue
        set index [regsub {^[ab]_p([0-9]+)_.*$} $name {\1}]
        set window [string index $name 0]
        set energy [expr {-$vdd * [dict get $values ${window}_supply$index] * 1e12}]
        dict set pins $pin energy_$edge $energy
    }
    foreach pin $energized {
        dict set pins $pin energy [list [dict get $pins $pin energy_rise] [dict get $pins $pin energy_fall]]
    }
    return $pins
}

# Write a deck into its own folder
proc char::Write {deck text} {
    file mkdir [file dirname $deck]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
}

# Measure names of a pins deck: each moving pin's charge, and each copy's supply charge
proc char::pin_names {measures} {
    set names {}
    foreach measure $measures {
        set name [lindex $measure 0]
        lappend names $name
        set index [regsub {^[ab]_p([0-9]+)_.*$} $name {\1}]
        foreach window {a b} {
            if {"${window}_supply$index" ni $names} {
                lappend names ${window}_supply$index
            }
        }
    }
    return $names
}

# Screen decks of a flip-flop at one corner: for each input edge that switches some output
# edge in more than one state, every copy at each point of char::screen_points, one deck for
# each point. Returns the batch jobs and each screen by pin, a dict of its points, the labels
# of their decks in the same order, and the measures that every point's deck shares.
proc char::flop_screens {cell corner netlist folder step} {
    set jobs {}
    set screens {}
    foreach {pin edge} [char::flop_arcs $cell] {
        set copies [char::flop_copies $cell $pin $edge]
        if {![char::contested $copies]} continue
        set points [char::screen_points $cell]
        set labels {}
        set index 0
        foreach point $points {
            lassign [char::arc_deck $cell $corner $netlist $pin $edge $copies $step [list $point]] text measures
            set deck [file join $folder ${pin}_screen$index deck.sp]
            char::Write $deck $text
            lappend labels "$cell $pin screen$index $corner"
            lappend jobs [list [lindex $labels end] [file dirname $deck] $deck]
            incr index
        }
        dict set screens $pin [dict create points $points labels $labels measures $measures]
    }
    return [list $jobs $screens]
}

# Screen decks of a precharged cell at one corner: for each scenario in which some output edge
# has more than one copy, every copy at the middle slew and load. Returns the batch jobs and
# the measures of each screen by scenario.
proc char::cell_screens {cell corner netlist folder step} {
    set point [char::middle_point $cell]
    set jobs {}
    set screens {}
    foreach scenario [char::scenarios $cell] {
        set copies [char::copies $cell $scenario]
        if {![char::contested $copies]} continue
        set name [dict get $scenario name]
        lassign [char::screen_deck $cell $corner $scenario $netlist $step $copies $point] text measures
        set deck [file join $folder ${name}_screen deck.sp]
        char::Write $deck $text
        lappend jobs [list "$cell $name screen $corner" [file dirname $deck] $deck]
        dict set screens $name $measures
    }
    return [list $jobs $screens]
}

# Measures of an arc's decks, each a label and its measures, read from their outputs by label
# and joined at each point, as table_results gives them for one deck. A measure that two
# decks give fails.
proc char::arc_results {cell corner decks outputs} {
    set results {}
    foreach {label measures} $decks {
        if {![dict exists $outputs $label]} {
            error "$cell: no output of the deck \"$label\""
        }
        set arc "[lrange $label 1 end-1] arc at $corner"
        dict for {point values} [char::table_results [dict get $outputs $label] $measures $cell $arc] {
            dict for {name value} $values {
                if {[dict exists $results $point $name]} {
                    error "$cell $arc at slew [lindex $point 0] ns, load [lindex $point 1] pF:\
                        $name is given by two decks"
                }
                dict set results $point $name $value
            }
        }
    }
    return $results
}

# Decks and search sessions of a flip-flop at one corner, after its screens. Returns the batch
# jobs, the plan that flop_figures reads back, and the search sessions, each {label folder deck
# key cell corner netlist tables files}, where files hold the values found for each table.
proc char::flop_plan {cell corner netlist folder step screens outputs} {
    set jobs {}
    set plan {}

    # Tables of each input edge that switches an output, in the states that can set them: the
    # copies that some screen point keeps, where there is a screen. Each chain of copies is a
    # deck of its own, because ngspice's time grows faster than the instances in one deck.
    foreach {pin edge} [char::flop_arcs $cell] {
        set copies [char::flop_copies $cell $pin $edge]
        if {[dict exists $screens $pin]} {
            set screen [dict get $screens $pin]
            set text [join [lmap label [dict get $screen labels] {dict get $outputs $label}] ""]
            set copies [char::screened $cell $copies [dict get $screen measures] $text $corner $pin slowest \
                [dict get $screen points]]
        }
        set chains [char::chains $cell $pin $edge $copies]
        set decks {}
        set index 0
        foreach chain $chains {
            set name [expr {[llength $chains] == 1 ? $pin : "${pin}_chain$index"}]
            set label [expr {[llength $chains] == 1 ? "$cell $pin $corner" : "$cell $pin chain$index $corner"}]
            lassign [char::arc_deck $cell $corner $netlist $pin $edge $copies $step "" [list $chain]] text measures
            set deck [file join $folder $name deck.sp]
            char::Write $deck $text
            lappend jobs [list $label [file dirname $deck] $deck]
            lappend decks $label $measures
            incr index
        }
        dict set plan arcs $pin [list $edge $decks $copies]
    }

    # Pins
    lassign [char::flop_pins_deck $cell $corner $netlist] text measures
    set deck [file join $folder pins deck.sp]
    char::Write $deck $text
    lappend jobs [list "$cell pins $corner" [file dirname $deck] $deck]
    dict set plan pins $measures

    # Leakage
    lassign [char::leakage_plan $cell $corner $netlist $folder] decks leakage
    lappend jobs {*}$decks
    set plan [dict merge $plan $leakage]

    # Constraint and pulse width searches, one ngspice session for each check and edge over
    # every data pin, so that a later rail starts from the bracket of the first
    foreach session [char::sessions_of $cell] {
        dict lappend plan sessions [list "$cell $corner [dict get $session name]" $session]
    }
    set talks {}
    dict for {group sessions} [char::search_groups [char::sessions_of $cell]] {
        set name [string map {" " _} $group]
        set deck [file join $folder search_$name deck.sp]
        char::Write $deck [char::search_deck $cell $corner $netlist $group]
        set files [lmap session $sessions {
            file join $folder [string map {" " _} [dict get $session name]] values.tcl
        }]
        lappend talks [list "$cell $group $corner" [file dirname $deck] $deck "$cell $corner $group" \
            $cell $corner $netlist $sessions $files]
    }
    return [list $jobs $plan $talks]
}

# Tables of a flip-flop by the ngspice session that searches them: one for each check and
# edge over every data or clear pin, and one for each pin's pulses
proc char::search_groups {sessions} {
    set groups {}
    foreach session $sessions {
        set table [dict get $session name]
        dict lappend groups [expr {[lindex $table end] eq "pulse" ? $table : [lrange $table 1 end]}] $session
    }
    return $groups
}

# Search sessions with the most searches at the slowest corner first, so that the workers
# end together; equal ones keep their order
proc char::session_order {sessions} {
    set weighed [lmap session $sessions {
        lassign $session label folder deck key cell corner netlist group
        set count [tcl::mathop::+ {*}[lmap table $group {llength [dict get $table searches]}]]
        list [expr {$count * [dict get [char::corner $corner] slowness]}] $session
    }]
    return [lmap item [lsort -real -decreasing -index 0 $weighed] {lindex $item 1}]
}

# Values that an earlier search left in its folder
proc char::Load {file label} {
    if {![file readable $file]} {
        error "$label: no earlier search values $file"
    }
    set in [open $file]
    set values [lindex [read $in] 0]
    close $in
    return $values
}

# Liberty text of a flip-flop from the outputs of its decks and the values of its searches
proc char::flop_figures {cell corner plan outputs found area} {
    set clock [dict get [char::cell $cell] clock]
    set measures [dict get $plan pins]
    set values [char::point_results [dict get $outputs "$cell pins $corner"] \
        [char::pin_names $measures] $cell "pins at $corner"]
    set pins [char::pin_figures $cell $corner $measures $values \
        [lsort -unique [lmap measure $measures {lindex $measure 1}]]]

    set leakage [char::leakage_figures $cell $corner $plan $outputs]
    set mean [expr {[tcl::mathop::+ {*}[dict values $leakage]] / [dict size $leakage]}]

    # Tables of each input edge, by related pin, output and direction
    set arcs {}
    dict for {pin arc} [dict get $plan arcs] {
        lassign $arc edge decks copies
        set results [char::arc_results $cell $corner $decks $outputs]
        dict for {key table} [char::flop_tables $cell $corner $pin $edge $copies $results $mean] {
            dict set arcs [concat [list $pin] $key] $table
        }
    }

    # Constraint tables in rows of clock slew, and each pulse width the greatest of its states
    set constraints {}
    set pulses {}
    set count [llength $char::constraint_slews]
    foreach item [dict get $plan sessions] {
        lassign $item key session
        set values [dict get $found $key]
        set searches [dict get $session searches]
        if {[llength $values] != [llength $searches]} {
            error "$cell [dict get $session name] at $corner: [llength $values] values for [llength $searches] searches"
        }
        set first [lindex $searches 0]
        set pin [dict get $first pin]
        if {[dict get $first check] in {setup hold recovery removal}} {
            set rows {}
            for {set row 0} {$row < $count} {incr row} {
                lappend rows [lrange $values [expr {$row * $count}] [expr {($row + 1) * $count - 1}]]
            }
            dict set constraints [list $pin [dict get $first check] [dict get $first edge]] $rows
        } else {
            set checks [expr {$pin eq $clock ? {high low} \
                : [lsort -unique [lmap search $searches {dict get $search check}]]}]
            dict set pulses $pin [char::pulse_widths $searches $values $checks]
        }
    }
    return [char::flop_liberty $cell $corner $area $arcs $constraints $pulses $pins $leakage]
}

# Outputs of decks from the pool. Decks of cells named by -reuse, or every deck without
# -simulate, are read from the outputs that an earlier run left in their folders.
proc char::Outputs {queue options} {
    set run {}
    set kept {}
    foreach job $queue {
        set cell [lindex [lindex $job 0] 0]
        if {![dict get $options -simulate] || $cell in [dict get $options -reuse]} {
            lappend kept $job
        } else {
            lappend run $job
        }
    }
    return [dict merge [char::outputs $kept] [char::pool $run [dict get $options -jobs]]]
}

# Characterise cells at corners and write one Liberty file for each corner
proc char::main {arguments} {
    set defaults [list -jobs [char::cores] -corners {} -cells {} -extracted build/extracted \
        -lef build/lef -out build/lib -work build/char -step $char::step -simulate 1 -reuse {} \
        -name "" -only ""]
    set options [burail::Options char.tcl $defaults $arguments]
    if {[dict get $options -only] ni {"" leakage}} {
        error "-only \"[dict get $options -only]\" is not leakage"
    }
    set corners [dict get $options -corners]
    if {$corners eq ""} {
        set corners [dict keys $char::corners]
    }
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells $char::library_cells
    }
    foreach cell $cells {
        char::check_indices $cell $char::slews [dict get [char::cell $cell] loads] $char::max_transition
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs \"$jobs\" is not a count of at least 1"
    }
    set step [dict get $options -step]
    set char::records {}
    if {[dict get $options -only] eq "leakage"} {
        return [char::leakage_run $cells $corners $options]
    }

    # Screens of side states, ahead of the decks that they choose
    set queue {}
    set screens {}
    foreach corner $corners {
        char::corner $corner
        foreach cell $cells {
            set screen [expr {[char::flop $cell] ? "char::flop_screens" : "char::cell_screens"}]
            lassign [$screen $cell $corner [file join [dict get $options -extracted] $cell.spice] \
                [file join [dict get $options -work] $corner $cell] $step] decks measures
            lappend queue {*}$decks
            dict set screens $corner $cell $measures
        }
    }
    if {[llength $queue] > 0} {
        puts "char: [llength $queue] screens of side states, $jobs workers"
        flush stdout
    }
    set screened [char::Outputs $queue $options]

    # Decks
    set queue {}
    set sessions {}
    set plan {}
    foreach corner $corners {
        foreach cell $cells {
            set netlist [file join [dict get $options -extracted] $cell.spice]
            set folder [file join [dict get $options -work] $corner $cell]
            if {[char::flop $cell]} {
                lassign [char::flop_plan $cell $corner $netlist $folder $step \
                    [dict get $screens $corner $cell] $screened] decks cell_plan talks
                lappend queue {*}$decks
                lappend sessions {*}$talks
                dict set plan $corner $cell $cell_plan
                continue
            }
            foreach scenario [char::scenarios $cell] {
                set copies [char::copies $cell $scenario]
                if {[llength $copies] == 0} continue
                set name [dict get $scenario name]
                if {[dict exists $screens $corner $cell $name]} {
                    set copies [char::screened $cell $copies [dict get $screens $corner $cell $name] \
                        [dict get $screened "$cell $name screen $corner"] $corner $name [char::groups $scenario]]
                }
                lassign [char::table_deck $cell $corner $scenario $netlist $step $copies] text measures
                set deck [file join $folder $name deck.sp]
                char::Write $deck $text
                lappend queue [list "$cell $name $corner" [file dirname $deck] $deck]
                dict set plan $corner $cell arcs $name [list $scenario $copies $measures]
            }
            lassign [char::pins_deck $cell $corner $netlist] text measures
            set deck [file join $folder pins deck.sp]
            char::Write $deck $text
            lappend queue [list "$cell pins $corner" [file dirname $deck] $deck]
            dict set plan $corner $cell pins $measures

            lassign [char::leakage_plan $cell $corner $netlist $folder] decks leakage
            lappend queue {*}$decks
            dict for {key value} $leakage {
                dict set plan $corner $cell $key $value
            }
        }
    }
    puts "char: [llength $queue] decks for [join $cells {, }] at [join $corners {, }], $jobs workers"
    flush stdout
    set outputs [char::Outputs $queue $options]

    # Searches of setup, hold and pulse width, each step one transient of an ngspice session
    set sessions [char::session_order $sessions]
    set found {}
    set talks {}
    foreach session $sessions {
        lassign $session label folder deck key cell corner netlist group files
        if {![dict get $options -simulate] || $cell in [dict get $options -reuse]} {
            foreach table $group file $files {
                dict set found "$cell $corner [dict get $table name]" [char::Load $file $label]
            }
        } else {
            char::search_start $key $cell $corner $netlist $group
            lappend talks [list $label $folder $deck [list char::search_next $key]]
        }
    }
    if {[llength $talks] > 0} {
        puts "char: [llength $talks] search sessions"
        flush stdout
    }
    char::converse $talks $jobs
    foreach session $sessions {
        lassign $session label folder deck key cell corner netlist group files
        if {![dict get $options -simulate] || $cell in [dict get $options -reuse]} continue
        set values [char::search_values $key]
        foreach table $group file $files {
            set name [dict get $table name]
            dict set found "$cell $corner $name" [dict get $values $name]
            char::Write $file "[list [dict get $values $name]]\n"
        }
    }

    # Tables and Liberty
    file mkdir [dict get $options -out]
    set written {}
    foreach corner $corners {
        set texts {}
        foreach cell $cells {
            if {[char::flop $cell]} {
                set lef [dict get $options -lef]
                if {[file isdirectory $lef]} {
                    set lef [file join $lef $cell.lef]
                }
                lappend texts [char::flop_figures $cell $corner [dict get $plan $corner $cell] \
                    $outputs $found [char::area $lef $cell]]
                continue
            }
            set measures [dict get $plan $corner $cell pins]
            set values [char::point_results [dict get $outputs "$cell pins $corner"] \
                [char::pin_names $measures] $cell "pins at $corner"]
            set pins [char::pin_figures $cell $corner $measures $values]

            set vdd [dict get [char::corner $corner] vdd]
            set leakage [char::leakage_figures $cell $corner [dict get $plan $corner $cell] $outputs]
            set mean [expr {[tcl::mathop::+ {*}[dict values $leakage]] / [dict size $leakage]}]

            set tables {}
            dict for {name arc} [dict get $plan $corner $cell arcs] {
                lassign $arc scenario copies measures
                set results [char::table_results [dict get $outputs "$cell $name $corner"] \
                    $measures $cell "$name arc at $corner"]
                dict for {key table} [char::arc_tables $cell $corner $scenario $copies $results $mean] {
                    dict set tables [concat [dict get $scenario pin] $key] $table
                }
            }

            set lef [file join [dict get $options -lef] $cell.lef]
            lappend texts [char::cell_liberty $cell $corner [char::area $lef $cell] $tables $pins $leakage]
        }
        set name [dict get $options -name]
        set flops [llength [lmap cell $cells {expr {[char::flop $cell] ? $cell : [continue]}}]]
        set text [char::library $corner $texts [expr {$name eq "" ? "" : "${name}__$corner"}] $flops]
        set file [file join [dict get $options -out] [expr {$name eq "" ? "burail" : $name}]__$corner.lib]
        set out [open $file w]
        puts -nonewline $out $text
        close $out
        puts "wrote $file"
        lappend written $file
    }

    # Print the ngspice time of each cell and corner
    puts [char::spent_table [char::spent $char::records] $cells $corners]
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
