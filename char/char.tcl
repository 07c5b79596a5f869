# burail characteriser

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require burail
foreach part {cells model deck run liberty} {
    source [file join $here $part.tcl]
}

# Pin capacitance and select energy from the pins deck
proc char::pin_figures {cell corner measures values} {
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
    if {[dict exists $description pairs]} {
        foreach measure $measures {
            lassign $measure name pin edge
            if {$pin ni [dict get $description pairs]} continue
            set index [regsub {^[ab]_p([0-9]+)_.*$} $name {\1}]
            set window [string index $name 0]
            set energy [expr {-$vdd * [dict get $values ${window}_supply$index] * 1e12}]
            dict set pins $pin energy_$edge $energy
        }
        foreach pin [dict get $description pairs] {
            dict set pins $pin energy [list [dict get $pins $pin energy_rise] [dict get $pins $pin energy_fall]]
        }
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

# Characterise cells at corners and write one Liberty file for each corner
proc char::main {arguments} {
    set defaults [list -jobs [char::cores] -corners {} -cells {} -extracted build/extracted \
        -lef build/lef -out build/lib -work build/char -step $char::step -simulate 1 -reuse {}]
    set options [burail::Options char.tcl $defaults $arguments]
    set corners [dict get $options -corners]
    if {$corners eq ""} {
        set corners [dict keys $char::corners]
    }
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells [dict keys $char::cells]
    }
    foreach cell $cells {
        char::check_indices $cell $char::slews [dict get [char::cell $cell] loads] $char::max_transition
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs \"$jobs\" is not a count of at least 1"
    }
    set step [dict get $options -step]

    # Decks
    set queue {}
    set plan {}
    foreach corner $corners {
        char::corner $corner
        foreach cell $cells {
            set netlist [file join [dict get $options -extracted] $cell.spice]
            set folder [file join [dict get $options -work] $corner $cell]
            foreach scenario [char::scenarios $cell] {
                set copies [char::copies $cell $scenario]
                if {[llength $copies] == 0} continue
                set name [dict get $scenario name]
                lassign [char::table_deck $cell $corner $scenario $netlist $step] text measures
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

            # Leakage in decks of a few copies: ngspice's set-up time grows faster than the
            # number of devices, and took 250 s for all 96 states of the multiplexer at once
            set part 0
            set first 0
            foreach held {0 1} {
                set states [lmap levels [char::leakage_states $cell] {
                    expr {[char::settled $cell $levels] != $held ? $levels : [continue]}
                }]
                for {set at 0} {$at < [llength $states]} {incr at $char::leakage_copies} {
                    set chunk [lrange $states $at [expr {$at + $char::leakage_copies - 1}]]
                    lassign [char::leakage_deck $cell $corner $netlist $chunk $first] text measures
                    set deck [file join $folder leakage$part deck.sp]
                    char::Write $deck $text
                    lappend queue [list "$cell leakage$part $corner" [file dirname $deck] $deck]
                    dict set plan $corner $cell leakage$part $measures
                    incr part
                    incr first [llength $chunk]
                }
            }
            dict set plan $corner $cell leakage_parts $part
        }
    }
    puts "char: [llength $queue] decks for [join $cells {, }] at [join $corners {, }], $jobs workers"
    flush stdout
    # Decks of cells named by -reuse, or every deck without -simulate, are read from the
    # outputs that an earlier run left in their folders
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
    set outputs [dict merge [char::outputs $kept] [char::pool $run $jobs]]

    # Tables and Liberty
    file mkdir [dict get $options -out]
    set written {}
    foreach corner $corners {
        set texts {}
        foreach cell $cells {
            set measures [dict get $plan $corner $cell pins]
            set values [char::point_results [dict get $outputs "$cell pins $corner"] \
                [char::pin_names $measures] $cell "pins at $corner"]
            set pins [char::pin_figures $cell $corner $measures $values]

            set vdd [dict get [char::corner $corner] vdd]
            set leakage {}
            for {set part 0} {$part < [dict get $plan $corner $cell leakage_parts]} {incr part} {
                set states [dict get $plan $corner $cell leakage$part]
                set values [char::point_results [dict get $outputs "$cell leakage$part $corner"] \
                    [lmap state $states {lindex $state 0}] $cell "leakage at $corner"]
                foreach state $states {
                    lassign $state name levels
                    lappend leakage $levels [expr {-$vdd * [dict get $values $name] * 1e9}]
                }
            }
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
        set file [file join [dict get $options -out] burail__$corner.lib]
        set out [open $file w]
        puts -nonewline $out [char::library $corner $texts]
        close $out
        puts "wrote $file"
        lappend written $file
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
