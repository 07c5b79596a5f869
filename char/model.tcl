# Logic model and arc scenarios

namespace eval char {}

# Tcl form of a Liberty expression over the names in array state
proc char::Tcl {expression} {
    set out [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {$state(&)}]
    set out [string map {& && | ||} $out]
    return $out
}

# Value of a Liberty expression for a dict of names and levels
proc char::value {expression levels} {
    array set state $levels
    if {[catch {expr [char::Tcl $expression]} result]} {
        error "expression \"$expression\" cannot be evaluated for {$levels}: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Description of one cell
proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no description of cell $name in char/cells.tcl"
    }
    return [dict get $cells $name]
}

# Middle point of a cell's tables, {slew load}, at which screens pick their side states
proc char::middle_point {cell} {
    variable slews
    set loads [dict get [char::cell $cell] loads]
    return [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
}

# Points at which a flip-flop's screens pick their states: the middle point of its tables and
# the slowest slew at the middle load. The slowest state of burail_phasegen_1's clear changes
# between the two: with a slow RESET_B edge the states with CLK high are the slower.
proc char::screen_points {cell} {
    variable slews
    lassign [char::middle_point $cell] slew load
    return [list [list $slew $load] [list [lindex $slews end] $load]]
}

# Every combination of levels on some pins, as dicts, with the first pin changing fastest
proc char::combinations {pins} {
    set result {}
    for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
        set levels {}
        set bit 0
        foreach pin $pins {
            dict set levels $pin [expr {($code >> $bit) & 1}]
            incr bit
        }
        lappend result $levels
    }
    return $result
}

# Inputs that an output depends on, PRE and DIS aside
proc char::cone {cell output} {
    set description [char::cell $cell]
    set nodes [dict get $description nodes]
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $description outputs $output]]
    set pins {}
    foreach name $names {
        if {[dict exists $nodes $name]} {
            lappend pins [dict get $nodes $name]
        } elseif {$name ni {PRE DIS}} {
            lappend pins $name
        }
    }
    return [lsort -unique $pins]
}

# Node levels after the inputs have settled: a node is set while PRE is low, cleared by DIS
# or by PRE with its input, and held otherwise (x while unknown)
proc char::settle {cell inputs nodes} {
    set description [char::cell $cell]
    set pre [dict get $inputs PRE]
    set dis [dict get $inputs DIS]
    set next {}
    dict for {node input} [dict get $description nodes] {
        if {!$pre} {
            dict set next $node 1
        } elseif {$dis || [dict get $inputs $input]} {
            dict set next $node 0
        } elseif {[dict exists $nodes $node]} {
            dict set next $node [dict get $nodes $node]
        } else {
            dict set next $node x
        }
    }
    return $next
}

# Output levels, or x for an output that depends on an unknown node
proc char::levels {cell inputs nodes} {
    set description [char::cell $cell]
    set result {}
    dict for {output expression} [dict get $description outputs] {
        if {[catch {char::value $expression [dict merge $inputs $nodes]} level]} {
            set level x
        }
        dict set result $output $level
    }
    return $result
}

# Arc scenarios. Each starts in discharge, where DC sets every node, and walks the phases
# to the measured edge as a cycle does, so inner nodes carry the charge a cycle leaves them.
# The preamble is a list of phase pin edges, one at each step. Data inputs rise in
# evaluation only.
proc char::scenarios {cell} {
    set list {
        {name precharge pin PRE edge fall start {PRE 1 DIS 1} preamble {{DIS 0}}}
        {name evaluation pin PRE edge rise start {PRE 1 DIS 1} preamble {{DIS 0} {PRE 0}}}
        {name discharge pin DIS edge rise start {PRE 1 DIS 1} preamble {{DIS 0} {PRE 0} {PRE 1}}}
    }
    foreach pin [dict get [char::cell $cell] inputs] {
        if {$pin ni {PRE DIS}} {
            lappend list [list name $pin pin $pin edge rise start {PRE 1 DIS 1} \
                preamble {{DIS 0} {PRE 0} {PRE 1}}]
        }
    }
    return $list
}

# Every legal side state of a scenario, with the outputs that switch and their directions
proc char::states {cell scenario} {
    set description [char::cell $cell]
    set legal [dict get $description legal]
    set pin [dict get $scenario pin]
    set side [lmap input [dict get $description inputs] {
        if {$input in [list PRE DIS $pin]} continue
        set input
    }]
    set before [expr {[dict get $scenario edge] eq "rise" ? 0 : 1}]
    set result {}
    foreach combination [char::combinations $side] {
        set inputs [dict get $scenario start]
        if {$pin ni {PRE DIS}} {
            dict set inputs $pin $before
        }
        set inputs [dict merge $inputs $combination]

        # Start, preamble and edge, each legal, noting the preamble steps that move an output
        set nodes [char::settle $cell $inputs {}]
        if {![char::value $legal $inputs]} continue
        set old [char::levels $cell $inputs $nodes]
        set moves {}
        set ok 1
        foreach step [dict get $scenario preamble] {
            set inputs [dict merge $inputs $step]
            if {![char::value $legal $inputs]} {
                set ok 0
                break
            }
            set nodes [char::settle $cell $inputs $nodes]
            set new [char::levels $cell $inputs $nodes]
            lappend moves [expr {$new ne $old}]
            set old $new
        }
        if {!$ok} continue
        dict set inputs $pin [expr {1 - $before}]
        if {![char::value $legal $inputs]} continue
        set nodes [char::settle $cell $inputs $nodes]
        set new [char::levels $cell $inputs $nodes]

        set switching {}
        dict for {output level} $new {
            set was [dict get $old $output]
            if {$was eq "x" || $level eq "x"} {
                error "$cell [dict get $scenario name]: output $output is unknown in state {$inputs}"
            }
            if {$level != $was} {
                dict set switching $output [expr {$level ? "rise" : "fall"}]
            }
        }
        set values {}
        foreach input $side {
            dict set values $input [dict get $inputs $input]
        }
        lappend result [list side $values switching $switching moves $moves]
    }
    return $result
}

# The state of a scenario with the given side pins, each other rail of a dual-rail pair at
# the complement of its named partner, as a valid input holds it, and every other side pin low
proc char::filled {cell scenario states wanted} {
    set full $wanted
    foreach {true false} [dict get [char::cell $cell] rails] {
        foreach {pin partner} [list $true $false $false $true] {
            if {![dict exists $wanted $pin] && [dict exists $wanted $partner]} {
                dict set full $pin [expr {![dict get $wanted $partner]}]
            }
        }
    }
    foreach state $states {
        set match 1
        dict for {pin level} [dict get $state side] {
            set level_wanted [expr {[dict exists $full $pin] ? [dict get $full $pin] : 0}]
            if {$level_wanted != $level} {
                set match 0
                break
            }
        }
        if {$match} {
            return $state
        }
    }
    error "$cell [dict get $scenario name]: side state {$wanted} filled in is not legal"
}

# Copies of the cell to simulate side by side: one for each side state that differs on an
# output's cone, with the pins outside the cone filled in. Two such states share a copy only
# where each alone, and both together, switch the same outputs the same way, so no copy
# switches an output that its states would leave alone.
proc char::copies {cell scenario} {
    set description [char::cell $cell]
    set states [char::states $cell $scenario]
    set copies {}
    foreach output [dict keys [dict get $description outputs]] {
        set cone [char::cone $cell $output]
        set seen {}
        foreach state $states {
            if {![dict exists $state switching $output]} continue
            set want {}
            foreach pin $cone {
                if {[dict exists $state side $pin]} {
                    dict set want $pin [dict get $state side $pin]
                }
            }
            if {$want in $seen} continue
            lappend seen $want
            set alone [dict get [char::filled $cell $scenario $states $want] switching]

            # Join the first copy that agrees on every pin both name and switches alike
            set placed 0
            for {set index 0} {$index < [llength $copies]} {incr index} {
                set copy [lindex $copies $index]
                set agrees 1
                dict for {pin level} $want {
                    if {[dict exists $copy $pin] && [dict get $copy $pin] != $level} {
                        set agrees 0
                        break
                    }
                }
                if {!$agrees} continue
                set merged [dict merge $copy $want]
                set own [dict get [char::filled $cell $scenario $states $copy] switching]
                set both [dict get [char::filled $cell $scenario $states $merged] switching]
                if {$own eq $alone && $both eq $alone} {
                    lset copies $index $merged
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend copies $want
            }
        }
    }
    return [lmap copy $copies {char::filled $cell $scenario $states $copy}]
}

# For each preamble step of a scenario, 1 if an output of some copy changes in it, else 0
proc char::moving {cell scenario} {
    set result [lrepeat [llength [dict get $scenario preamble]] 0]
    foreach copy [char::copies $cell $scenario] {
        set result [lmap any $result moves [dict get $copy moves] {expr {$any || $moves}}]
    }
    return $result
}
