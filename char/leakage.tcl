# Leakage

namespace eval char {
    # Least conductance that ngspice puts across each junction and from each node in a
    # leakage deck, in S. The default of 1e-12 S draws some 1.8 pA at a node at 1.8 V, which
    # is as much as an off device leaks at tt_025C_1v80 and does not change with temperature.
    variable leakage_gmin 1e-18

    # Most current in A that a holding source may deliver either way. An off device leaks
    # pA, while a source that fights an on device drives some 100 uA, so a net stored at the
    # wrong level shows at once.
    variable leakage_fight 1e-8
}

# Leakage states of a cell: every legal input state of a precharged cell, and every state of
# the inputs and bits of a flip-flop
proc char::leakage_all {cell} {
    if {[char::flop $cell]} {
        return [char::flop_states $cell]
    }
    return [char::leakage_states $cell]
}

# Liberty condition of a leakage state
proc char::leakage_when {cell levels} {
    if {[char::flop $cell]} {
        return [char::flop_when $cell $levels]
    }
    return [char::When $levels]
}

# Nets that a cell stores in a state, each {net level}. A stored net is held at its level by
# an ideal source, because at an operating point with nothing to hold it a stored node finds
# the level at which its own leakage balances, and a static latch either level.
proc char::held {cell levels} {
    set description [char::cell $cell]
    if {![dict exists $description stored]} {
        error "$cell: char/cells.tcl names no stored nets of the cell"
    }
    set result {}
    foreach {net when level} [dict get $description stored] {
        if {[char::value $when $levels]} {
            lappend result [list $net [char::value $level $levels]]
        }
    }
    return $result
}

# Output levels of a leakage state, a DNOR node in evaluation as precharge left it
proc char::leakage_levels {cell levels} {
    if {[char::flop $cell]} {
        return [char::shown $cell $levels $levels]
    }
    set precharged [dict map {node input} [dict get [char::cell $cell] nodes] {string cat 1}]
    return [char::levels $cell $levels [char::settle $cell $levels $precharged]]
}

# Nets of a subcircuit, each in lower case: its ports and every node of its elements
proc char::nets {netlist cell} {
    set text [regsub -all {\n\+} [char::Read $netlist $cell netlist extract] " "]
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $cell}]
            if {$inside} {
                lappend nets {*}[lrange $line 2 end]
            }
            continue
        }
        if {!$inside} continue
        if {$word eq ".ends"} break
        set nodes [lmap item [lrange $line 1 end] {expr {[string match *=* $item] ? [continue] : $item}}]
        switch -glob -- $word {
            x* {lappend nets {*}[lrange $nodes 0 end-1]}
            [rcl]* - [vi]* - d* {lappend nets {*}[lrange $nodes 0 1]}
            m* - q* {lappend nets {*}[lrange $nodes 0 end-1]}
        }
    }
    if {[llength $nets] == 0} {
        error "$cell: netlist $netlist holds no .subckt $cell"
    }
    return [lsort -unique [string tolower $nets]]
}

# Deck for the leakage of some states, numbered from first. Each copy has its own source on
# VPWR, on every input and on every net that it stores, and the operating point gives the
# current that each delivers and the voltage of each output. Returns the deck text and a list
# of measures, each {name levels sources outputs}, where sources lists each source's current
# vector, its level in V and whether it holds a stored net, and outputs each output's voltage
# vector, name and level.
proc char::leakage_deck {cell corner netlist states first} {
    variable leakage_gmin
    set vdd [dict get [char::corner $corner] vdd]
    set ports [char::ports $netlist $cell]
    set nets [char::nets $netlist $cell]
    set inputs [dict get [char::cell $cell] inputs]
    foreach levels $states {
        foreach entry [char::held $cell $levels] {
            if {[string tolower [lindex $entry 0]] ni $nets} {
                error "$cell: stored net [lindex $entry 0] is not in netlist $netlist"
            }
        }
    }

    set lines [char::Header "$cell, leakage, $corner" $cell $corner $netlist]
    lappend lines ".option gmin=$leakage_gmin"
    set measures {}
    set prints {}
    set index $first
    foreach levels $states {
        set sources [list [list vp$index $vdd 0]]
        lappend lines "vp$index vp$index 0 {vdd}"

        # Inputs
        set nodes {}
        foreach pin $inputs {
            set node [string tolower l${index}_$pin]
            dict set nodes $pin $node
            set level [dict get $levels $pin]
            lappend lines "v$node $node 0 [char::Level $level]"
            lappend sources [list v$node [expr {$level * $vdd}] 0]
        }
        lappend lines [char::Instance $cell $ports $index $nodes]

        # Stored nets, a port at the instance's own node
        foreach entry [char::held $cell $levels] {
            lassign $entry net level
            set port [lsearch -exact -nocase $ports $net]
            if {$port >= 0} {
                set node [string tolower o${index}_[lindex $ports $port]]
            } else {
                set node [string tolower x$index.$net]
            }
            set name [string tolower vh${index}_$net]
            lappend lines "$name $node 0 [char::Level $level]"
            lappend sources [list $name [expr {$level * $vdd}] 1]
        }

        set sources [lmap source $sources {lreplace $source 0 0 "i([lindex $source 0])"}]
        set outputs [lmap {output level} [char::leakage_levels $cell $levels] {
            list [string tolower v(o${index}_$output)] $output $level
        }]
        lappend prints "print [join [lmap source $sources {lindex $source 0}]]" \
            "print [join [lmap output $outputs {lindex $output 0}]]"
        lappend measures [list l_$index $levels $sources $outputs]
        incr index
    }
    lappend lines ".control" "set num_threads=1" "echo @point leakage" "op" {*}$prints \
        "echo @end leakage" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $measures]
}

# Leakage decks of a cell at one corner, a few states to a deck, in folders leakage0 and on.
# Returns the batch jobs and the plan entries that leakage_figures reads back.
proc char::leakage_plan {cell corner netlist folder} {
    variable leakage_copies
    set jobs {}
    set plan {}
    set states [char::leakage_all $cell]
    set part 0
    for {set at 0} {$at < [llength $states]} {incr at $leakage_copies} {
        set chunk [lrange $states $at [expr {$at + $leakage_copies - 1}]]
        lassign [char::leakage_deck $cell $corner $netlist $chunk $at] text measures
        set deck [file join $folder leakage$part deck.sp]
        char::Write $deck $text
        lappend jobs [list "$cell leakage$part $corner" [file dirname $deck] $deck]
        dict set plan leakage$part $measures
        incr part
    }
    dict set plan leakage_parts $part
    return [list $jobs $plan]
}

# Power of one state in nW, each source's level times the current it delivers, summed. A
# holding source that delivers more than leakage_fight, or an output more than a tenth of vdd
# from its level, means a stored net described at the wrong level or not at all, and fails.
proc char::leakage_power {cell corner levels sources outputs values} {
    variable leakage_fight
    set vdd [dict get [char::corner $corner] vdd]
    set what "$cell leakage at $corner in state {$levels}"
    foreach output $outputs {
        lassign $output vector name level
        set volts [dict get $values $vector]
        if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
            error "$what: output $name stands at $volts V, not at $level"
        }
    }
    set power 0.0
    foreach source $sources {
        lassign $source current volts holds
        set delivered [expr {-[dict get $values $current]}]
        if {$holds && abs($delivered) > $leakage_fight} {
            error "$what: [string range $current 2 end-1] delivers $delivered A to hold its net"
        }
        set power [expr {$power + $volts * $delivered}]
    }
    return [expr {$power * 1e9}]
}

# Leakage in each state of one cell at one corner, from the leakage decks of its plan, as a
# list of levels and power in nW
proc char::leakage_figures {cell corner plan outputs} {
    set leakage {}
    for {set part 0} {$part < [dict get $plan leakage_parts]} {incr part} {
        set measures [dict get $plan leakage$part]
        set names {}
        foreach measure $measures {
            foreach item [concat [lindex $measure 2] [lindex $measure 3]] {
                lappend names [lindex $item 0]
            }
        }
        set values [char::point_results [dict get $outputs "$cell leakage$part $corner"] \
            $names $cell "leakage at $corner"]
        foreach measure $measures {
            lassign $measure name levels sources shown
            lappend leakage $levels [char::leakage_power $cell $corner $levels $sources $shown $values]
        }
    }
    return $leakage
}

# Mean, least and greatest power of a list of states and power
proc char::leakage_summary {leakage} {
    set values [dict values $leakage]
    if {[llength $values] == 0} {
        error "no leakage state"
    }
    return [list [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Leakage decks alone, for -only leakage. Each corner gets a Liberty file that holds only the
# area and leakage groups of each cell, named NAME_leakage__CORNER.lib so that it never stands
# in for the full library, and each cell's mean, least and greatest state are printed.
proc char::leakage_run {cells corners options} {
    set queue {}
    set plan {}
    foreach corner $corners {
        foreach cell $cells {
            set netlist [file join [dict get $options -extracted] $cell.spice]
            set folder [file join [dict get $options -work] $corner $cell]
            lassign [char::leakage_plan $cell $corner $netlist $folder] decks entries
            lappend queue {*}$decks
            dict set plan $corner $cell $entries
        }
    }
    puts "char: [llength $queue] leakage decks for [join $cells {, }] at [join $corners {, }],\
        [dict get $options -jobs] workers"
    flush stdout
    set outputs [char::Outputs $queue $options]

    # Liberty of each corner, and the figures of each cell
    file mkdir [dict get $options -out]
    set name [dict get $options -name]
    set name [expr {$name eq "" ? "burail_leakage" : "${name}_leakage"}]
    set written {}
    set rows {}
    foreach corner $corners {
        set texts {}
        set flops 0
        foreach cell $cells {
            set leakage [char::leakage_figures $cell $corner [dict get $plan $corner $cell] $outputs]
            set lef [dict get $options -lef]
            if {[file isdirectory $lef]} {
                set lef [file join $lef $cell.lef]
            }
            set when [expr {[char::flop $cell] ? [list char::flop_when $cell] : "char::When"}]
            lappend texts [join [concat [char::Head $cell [char::area $lef $cell] $leakage $when] "    \}"] \n]
            lappend rows [list $cell $corner {*}[char::leakage_summary $leakage]]
        }
        set file [file join [dict get $options -out] ${name}__$corner.lib]
        set out [open $file w]
        puts -nonewline $out [char::library $corner $texts ${name}__$corner 0]
        close $out
        puts "wrote $file"
        lappend written $file
    }
    puts [format "%-24s %-14s %12s %12s %12s" cell corner "mean nW" "least nW" "greatest nW"]
    foreach row $rows {
        puts [format "%-24s %-14s %12.5g %12.5g %12.5g" {*}$row]
    }
    puts [char::spent_table [char::spent $char::records] $cells $corners]
    return $written
}
