# Flip-flops

namespace eval char {
    # Transitions of the setup, hold, recovery, removal and pulse width searches in ns, the
    # same for the clock (index_1) and the constrained pin (index_2)
    variable constraint_slews {0.01 0.5 1.5}

    # Setup, hold, recovery and removal are searched from -reach to +reach ns, pulse widths
    # from 0 to reach, each times the corner's slowness, down to a bracket of resolution ns
    variable reach 1.25
    variable resolution 0.002

    # Added to the working end of each search in ns, because a capture at the working end
    # itself failed once when simulated again with other edge times
    variable guard 0.002

    # A capture works while CLK-to-Q stays within this share of its delay with settled data,
    # and an output that must stand works while it stays within this share of the swing
    variable degrade 0.1

    # Least time in ns, at the typical corner, for a latch to settle between preamble edges
    variable flop_step 0.3

    # Most clock rises of a walk to a state
    variable walk_limit 8

    # Walks of each cell, once found
    variable walked
}

# True for a cell described as a flip-flop
proc char::flop {cell} {
    set description [char::cell $cell]
    return [expr {[dict exists $description kind] && [dict get $description kind] eq "flop"}]
}

# Names in an expression
proc char::Names {expression} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]]
}

# Inputs of a flip-flop other than its clock
proc char::side_pins {cell} {
    set description [char::cell $cell]
    set clock [dict get $description clock]
    return [lmap pin [dict get $description inputs] {expr {$pin eq $clock ? [continue] : $pin}}]
}

# Pins that the clear names
proc char::clear_pins {cell} {
    set description [char::cell $cell]
    if {![dict exists $description clear]} {
        return {}
    }
    set names [char::Names [dict get $description clear]]
    return [lmap pin [char::side_pins $cell] {expr {$pin in $names ? $pin : [continue]}}]
}

# Data pins of a flip-flop: the side pins that a next state names, in the order of the inputs
proc char::data_pins {cell} {
    set named {}
    foreach expression [dict values [dict get [char::cell $cell] bits]] {
        lappend named {*}[char::Names $expression]
    }
    set clear [char::clear_pins $cell]
    return [lmap pin [char::side_pins $cell] {expr {$pin in $named && $pin ni $clear ? $pin : [continue]}}]
}

# Check the names in a flip-flop's expressions: next states and output functions name inputs
# and bits, and the clear names side pins
proc char::flop_check {cell} {
    set description [char::cell $cell]
    set bits [dict keys [dict get $description bits]]
    set inputs [dict get $description inputs]
    set groups [list bit [dict get $description bits] output [dict get $description outputs]]
    if {[dict exists $description clear]} {
        lappend groups clear [list clear [dict get $description clear]]
    }
    foreach {kind entries} $groups {
        set known [expr {$kind eq "clear" ? [char::side_pins $cell] : [concat $inputs $bits]}]
        dict for {name expression} $entries {
            foreach word [char::Names $expression] {
                if {$word ni $known} {
                    set what [expr {$kind eq "clear" ? "the clear" : "$kind $name"}]
                    error "$cell: $what names $word, which is no [expr {$kind eq "clear" ? "side pin" : "bit or input"}] of the cell"
                }
            }
        }
    }
}

# Outputs of a flip-flop whose function names a bit that a data pin writes
proc char::followers {cell pin} {
    char::flop_check $cell
    set description [char::cell $cell]
    set result {}
    dict for {output expression} [dict get $description outputs] {
        foreach bit [char::Names $expression] {
            if {[dict exists $description bits $bit]
                    && $pin in [char::Names [dict get $description bits $bit]]} {
                lappend result $output
                break
            }
        }
    }
    return $result
}

# Every combination of levels of some pins that keeps each dual-rail pair complementary
proc char::valid {cell pins} {
    set rails [expr {[dict exists [char::cell $cell] rails] ? [dict get [char::cell $cell] rails] : {}}]
    return [lmap levels [char::combinations $pins] {
        set ok 1
        foreach {true false} $rails {
            if {[dict exists $levels $true] && [dict exists $levels $false]
                    && [dict get $levels $true] == [dict get $levels $false]} {
                set ok 0
            }
        }
        if {!$ok} continue
        set levels
    }]
}

# Levels of the side pins, the first pin most significant and low first; with valid set, only
# those that keep each dual-rail pair complementary
proc char::vectors {cell {valid 1}} {
    set pins [char::side_pins $cell]
    set order [lreverse $pins]
    set all [expr {$valid ? [char::valid $cell $order] : [char::combinations $order]}]
    return [lmap levels $all {
        set vector {}
        foreach pin $pins {
            dict set vector $pin [dict get $levels $pin]
        }
        set vector
    }]
}

# Levels of the other side pins while one pin is measured: a rail partner at the complement
# of the pin's level, and every other pin low
proc char::others {cell pin level} {
    set rails [expr {[dict exists [char::cell $cell] rails] ? [dict get [char::cell $cell] rails] : {}}]
    set partner [lsearch -exact $rails $pin]
    set partner [expr {$partner < 0 ? "" : [lindex $rails [expr {$partner ^ 1}]]}]
    set result {}
    foreach other [char::side_pins $cell] {
        if {$other eq $pin} continue
        dict set result $other [expr {$other eq $partner ? !$level : 0}]
    }
    return $result
}

# Value of an expression where some levels may be x: 0 or 1 where every choice of the
# unknown levels agrees, else x
proc char::Known {expression levels} {
    set unknown {}
    foreach name [char::Names $expression] {
        if {![dict exists $levels $name]} {
            error "expression \"$expression\" names $name, which has no level"
        }
        if {[dict get $levels $name] ni {0 1}} {
            lappend unknown $name
        }
    }
    set results [lsort -unique [lmap guess [char::combinations $unknown] {
        char::value $expression [dict merge $levels $guess]
    }]]
    return [expr {[llength $results] == 1 ? $results : "x"}]
}

# Bits of a flip-flop after its inputs move from one set of levels to another: a clock rise
# loads each bit's next state from the levels before it, and a clear that holds at the new
# levels puts every bit at 0
proc char::flop_step {cell bits before after} {
    set description [char::cell $cell]
    set clock [dict get $description clock]
    set next $bits
    if {[dict get $before $clock] == 0 && [dict get $after $clock] == 1} {
        set levels [dict merge $before $bits]
        dict for {bit expression} [dict get $description bits] {
            dict set next $bit [char::Known $expression $levels]
        }
    }
    if {[dict exists $description clear]} {
        set clear [char::Known [dict get $description clear] $after]
        if {$clear eq "x"} {
            error "$cell: the clear is unknown at {$after}"
        }
        if {$clear} {
            set next [dict map {bit level} $next {expr {0}}]
        }
    }
    return $next
}

# Bits after a vector of the side pins is set with the clock low, and the clock then rises
proc char::Capture {cell bits vector} {
    set clock [dict get [char::cell $cell] clock]
    set low [dict merge $vector [list $clock 0]]
    set bits [char::flop_step $cell $bits $low $low]
    return [char::flop_step $cell $bits $low [dict merge $vector [list $clock 1]]]
}

# Bits of a flip-flop, each unknown
proc char::Unknown {cell} {
    return [dict map {bit expression} [dict get [char::cell $cell] bits] {string cat x}]
}

# Output levels at some bits and input levels, x where an unknown bit decides
proc char::shown {cell bits levels} {
    set result {}
    dict for {output expression} [dict get [char::cell $cell] outputs] {
        dict set result $output [char::Known $expression [dict merge $levels $bits]]
    }
    return $result
}

# Shortest walk to every state that one reaches from unknown bits: a dict of bits to its
# list of side-pin vectors, each set with the clock low and held while the clock rises, the
# first from the operating point on. Vectors that keep each dual-rail pair complementary are
# tried first.
proc char::walks {cell} {
    variable walked
    variable walk_limit
    set key [list $cell [char::cell $cell]]
    if {[info exists walked($key)]} {
        return $walked($key)
    }
    char::flop_check $cell
    set vectors [char::vectors $cell]
    foreach vector [char::vectors $cell 0] {
        if {$vector ni $vectors} {
            lappend vectors $vector
        }
    }
    set start [char::Unknown $cell]
    set queue [list [list $start {}]]
    set seen [list $start]
    set result {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue item]
        lassign $item bits walk
        if {[llength $walk] >= $walk_limit} continue
        foreach vector $vectors {
            set next [char::Capture $cell $bits $vector]
            if {$next in $seen} continue
            lappend seen $next
            set path [concat $walk [list $vector]]
            if {"x" ni [dict values $next]} {
                dict set result $next $path
            }
            lappend queue [list $next $path]
        }
    }
    set walked($key) $result
    return $result
}

# States of a flip-flop that are characterised: those that a walk reaches with the bits of
# each dual-rail pair complementary, the first bit changing fastest
proc char::flop_bits {cell} {
    set description [char::cell $cell]
    set pairs {}
    if {[dict exists $description rails]} {
        foreach {true false} [dict get $description rails] {
            lappend pairs [char::Bit $cell $true] [char::Bit $cell $false]
        }
    }
    set walks [char::walks $cell]
    return [lmap bits [char::combinations [dict keys [dict get $description bits]]] {
        if {![dict exists $walks $bits]} continue
        set ok 1
        foreach {true false} $pairs {
            if {[dict get $bits $true] == [dict get $bits $false]} {set ok 0}
        }
        if {!$ok} continue
        set bits
    }]
}

# Walk to some bits, stretched to count vectors by repeating its first one
proc char::walk_to {cell bits count} {
    set walks [char::walks $cell]
    if {![dict exists $walks $bits]} {
        error "$cell: no walk of at most $char::walk_limit clock rises reaches {$bits}"
    }
    set walk [dict get $walks $bits]
    if {[llength $walk] > $count} {
        error "$cell: the walk to {$bits} takes [llength $walk] clock rises, not $count"
    }
    set walk [concat [lrepeat [expr {$count - [llength $walk]}] [lindex $walk 0]] $walk]
    set reached [char::Unknown $cell]
    foreach vector $walk {
        set reached [char::Capture $cell $reached $vector]
    }
    if {$reached ne $bits} {
        error "$cell: the walk to {$bits}, stretched to $count clock rises, reaches {$reached}"
    }
    return $walk
}

# Copies of an arc deck for an edge of a pin: each state and each level of the other inputs
# in which the edge switches an output, the other inputs in the order of char::vectors and
# the clock low first. Each copy is a dict of bits (the state before the edge), levels (every
# input just before it) and switching (output to rise or fall).
proc char::flop_copies {cell pin edge} {
    set clock [dict get [char::cell $cell] clock]
    set rising [expr {$edge eq "rise"}]
    set copies {}
    foreach vector [char::vectors $cell] {
        foreach level {0 1} {
            set levels [dict merge $vector [list $clock $level]]
            if {[dict get $levels $pin] == $rising} continue
            set after [dict replace $levels $pin $rising]
            foreach bits [char::flop_bits $cell] {
                if {[char::flop_step $cell $bits $levels $levels] ne $bits} continue
                set old [char::shown $cell $bits $levels]
                set new [char::shown $cell [char::flop_step $cell $bits $levels $after] $after]
                set switching {}
                dict for {output level_new} $new {
                    set level_old [dict get $old $output]
                    if {"x" in [list $level_old $level_new]} {
                        error "$cell: output $output is unknown as $pin makes a $edge from {$bits}"
                    }
                    if {$level_new != $level_old} {
                        dict set switching $output [expr {$level_new ? "rise" : "fall"}]
                    }
                }
                if {[dict size $switching] > 0} {
                    lappend copies [dict create bits $bits levels $levels switching $switching]
                }
            }
        }
    }
    return $copies
}

# Arcs of a flip-flop: every input and edge that switches an output, as a list of pin and edge
proc char::flop_arcs {cell} {
    set arcs {}
    foreach pin [dict get [char::cell $cell] inputs] {
        foreach edge {rise fall} {
            if {[llength [char::flop_copies $cell $pin $edge]] > 0} {
                lappend arcs $pin $edge
            }
        }
    }
    return $arcs
}

# Piecewise-linear points in seconds and volts through a list of {time level} corners in ns,
# each level a share of vdd
proc char::Points {vdd corners} {
    set points {}
    foreach {time level} $corners {
        lappend points [format %.6g [expr {$time * 1e-9}]] [expr {$level * $vdd}]
    }
    return $points
}

# Edge times of a walk of count clock rises in ns: the clock falls at preamble_at and rises a
# step later, and for each later rise falls two steps after the last one, takes its vector a
# step after that (at sets) and rises a step later. After the last rise it stays high for
# last ns, to fall. A latch of burail_phasegen_1 needs more than one step of either level.
proc char::walk_times {count step last} {
    variable preamble_at
    set rise [expr {$preamble_at + $step}]
    set rises [list $rise]
    set sets {}
    for {set i 1} {$i < $count} {incr i} {
        lappend sets [expr {$rise + 3 * $step}]
        set rise [expr {$rise + 4 * $step}]
        lappend rises $rise
    }
    return [list rises $rises sets $sets fall [expr {$rise + $last}]]
}

# Corners of every input along a walk, a dict of pin to {time level} pairs in ns and shares
# of vdd: the clock starts high, and each side pin takes each vector at its time
proc char::Walked {cell walk times step} {
    variable preamble_at
    variable edge
    set clock [dict get [char::cell $cell] clock]
    set corners [dict create $clock [list 0 1 $preamble_at 1 [expr {$preamble_at + $edge}] 0]]
    set rises [dict get $times rises]
    foreach rise $rises at [concat [dict get $times sets] [list ""]] {
        dict lappend corners $clock $rise 0 [expr {$rise + $edge}] 1
        if {$at ne ""} {
            dict lappend corners $clock [expr {$rise + 2 * $step}] 1 [expr {$rise + 2 * $step + $edge}] 0
        }
    }
    foreach pin [char::side_pins $cell] {
        dict set corners $pin [list 0 [dict get [lindex $walk 0] $pin]]
        foreach vector [lrange $walk 1 end] at [dict get $times sets] {
            set corners [char::Move $corners $pin $at [dict get $vector $pin] $edge]
        }
    }
    return $corners
}

# Corners with a pin moved to a level at a time over a ramp, where it is not there already
proc char::Move {corners pin at level ramp} {
    set now [lindex [dict get $corners $pin] end]
    if {$now != $level} {
        dict lappend corners $pin $at $now [expr {$at + $ramp}] $level
    }
    return $corners
}

# Chains of an arc's copies, as lists of copy indices: a copy follows another in one instance
# of the cell where it starts at the bits that the other leaves, and the clock and then the
# side pins can take its levels without changing them, so the instance makes both edges in
# turn and needs no walk of its own. A deck marks the edges of a chain T0 to T9, so a longer
# chain fails.
proc char::chains {cell pin edge copies} {
    set clock [dict get [char::cell $cell] clock]
    set rising [expr {$edge eq "rise"}]
    set left {}
    for {set index 0} {$index < [llength $copies]} {incr index} {
        lappend left $index
    }
    set chains {}
    while {[llength $left] > 0} {
        set left [lassign $left index]
        set chain [list $index]
        while {1} {
            set copy [lindex $copies [lindex $chain end]]
            set after [dict replace [dict get $copy levels] $pin $rising]
            set end [char::flop_step $cell [dict get $copy bits] [dict get $copy levels] $after]
            set next ""
            foreach candidate $left {
                set levels [dict get [lindex $copies $candidate] levels]
                set middle [dict replace $after $clock [dict get $levels $clock]]
                if {[dict get [lindex $copies $candidate] bits] eq $end
                        && [char::flop_step $cell $end $after $middle] eq $end
                        && [char::flop_step $cell $end $middle $levels] eq $end} {
                    set next $candidate
                    break
                }
            }
            if {$next eq ""} break
            lappend chain $next
            set left [lsearch -all -inline -not -exact $left $next]
        }
        if {[llength $chain] > 10} {
            error "$cell $pin arc: a chain of [llength $chain] copies is longer than 10"
        }
        lappend chains $chain
    }
    return $chains
}

# Time in ns from an arc's measured edge to the end of its window, in which the outputs and
# the supply current settle
proc char::arc_window {cell corner slew load} {
    set slowness [dict get [char::corner $corner] slowness]
    return [expr {$slew / 0.6 + 0.7 * $slowness + [char::settle_time $cell $corner $load]}]
}

# Edge times of an arc deck at one point, in ns: the walk, with its last clock high phase long
# enough for the outputs to settle, and then for each edge of a chain, the clock at its level
# at fall, the side pins at theirs at data, the measured edge at t0 and the end of its window
# at end. A dict of walk times, step, and edges, a list of dicts of fall, data, t0 and end.
proc char::arc_times {cell corner depth count slew load} {
    variable flop_step
    set step [expr {$flop_step * [dict get [char::corner $corner] slowness]}]
    set times [char::walk_times $depth $step [expr {max(2 * $step, [char::settle_time $cell $corner $load])}]]
    set window [char::arc_window $cell $corner $slew $load]
    set fall [dict get $times fall]
    set edges {}
    for {set at 0} {$at < $count} {incr at} {
        set t0 [expr {$fall + 2 * $step}]
        lappend edges [dict create fall $fall data [expr {$fall + $step}] t0 $t0 end [expr {$t0 + $window}]]
        set fall [expr {$t0 + $window}]
    }
    return [dict merge $times [list step $step edges $edges]]
}

# Corners of every input of a chain at one point of an arc deck: the walk to the first copy's
# bits, then for each copy the clock at its level from fall, the side pins at theirs from data,
# and the edge of pin from t0 over the slew
proc char::arc_waves {cell corner chain walk pin direction slew load} {
    variable edge
    set clock [dict get [char::cell $cell] clock]
    set times [char::arc_times $cell $corner [llength $walk] [llength $chain] $slew $load]
    set corners [char::Walked $cell $walk $times [dict get $times step]]
    foreach copy $chain at [dict get $times edges] {
        set levels [dict get $copy levels]
        set corners [char::Move $corners $clock [dict get $at fall] [dict get $levels $clock] $edge]
        foreach side [char::side_pins $cell] {
            set corners [char::Move $corners $side [dict get $at data] [dict get $levels $side] $edge]
        }
        set corners [char::Move $corners $pin [dict get $at t0] [expr {$direction eq "rise"}] [expr {$slew / 0.6}]]
    }
    return $corners
}

# Deck that sweeps the tables of one input edge over its slew and the load, as table_deck does
# for precharged cells, or only at the given points. Each chain of copies, every chain of
# char::chains or only those given, is one instance of the cell on its own sources and supply,
# which walks to the first copy's bits; measures name each copy by its index in copies. The
# loads are altered in place, so the models are bound once. Where a load has more than one
# point, one walk at that load runs up to an edge before the clock leaves its last level, and
# each point starts from the state it leaves, held on every node for the operating point as a
# search step is. Returns the deck text, its measures (delay, slew and charge, and each
# output's level as its copy's edge starts) and the deck's shape, a dict of chains and depth.
proc char::arc_deck {cell corner netlist pin edge copies {step ""} {points ""} {chains ""}} {
    variable slews
    if {$step eq ""} {
        set step $char::step
    }
    set description [char::cell $cell]
    set loads [dict get $description loads]
    if {$points eq ""} {
        foreach load $loads {
            foreach slew $slews {
                lappend points [list $slew $load]
            }
        }
    }
    set vdd [dict get [char::corner $corner] vdd]
    set ports [char::ports $netlist $cell]
    if {[llength $copies] == 0} {
        error "$cell: a $edge of $pin switches no output"
    }
    if {$chains eq ""} {
        set chains [char::chains $cell $pin $edge $copies]
    }
    set longest [tcl::mathfunc::max {*}[lmap chain $chains {llength $chain}]]
    set depth [tcl::mathfunc::max {*}[lmap chain $chains {
        llength [dict get [char::walks $cell] [dict get [lindex $copies [lindex $chain 0]] bits]]
    }]]
    set walks [lmap chain $chains {
        char::walk_to $cell [dict get [lindex $copies [lindex $chain 0]] bits] $depth
    }]
    set outputs [dict keys [dict get $description outputs]]

    # Instances, one for each chain, each on its own supply and sources, every output loaded
    lassign [lindex $points 0] slew load
    set lines [char::Header "$cell, $pin arc ($pin $edge), $corner" $cell $corner $netlist]
    set measures {}
    set index 0
    foreach chain $chains walk $walks {
        set members [lmap copy $chain {lindex $copies $copy}]
        set nodes {}
        dict for {input corners} [char::arc_waves $cell $corner $members $walk $pin $edge $slew $load] {
            set node [string tolower i${index}_$input]
            dict set nodes $input $node
            lappend lines "v$node $node 0 pwl([char::Points $vdd $corners])"
        }
        lappend lines "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $nodes]
        foreach output $outputs {
            set node [string tolower o${index}_$output]
            lappend lines "c$node $node 0 ${load}p"
        }
        set trigger [dict get $nodes $pin]
        foreach copy $chain at [lrange {T0 T1 T2 T3 T4 T5 T6 T7 T8 T9} 0 [llength $chain]-1] {
            set ends [string map {T E} $at]
            foreach output $outputs {
                set node [string tolower o${index}_$output]
                lappend measures [list l_[string tolower ${copy}_$output] $copy $output level "find v($node) at=$at"]
            }
            lappend measures {*}[char::edge_measures $copy $index [dict get [lindex $copies $copy] switching] \
                $trigger $edge $at $ends]
        }
        incr index
    }

    # Holding sources on every instance where a load has more than one point
    set held [expr {[llength $points] > [llength [lsort -unique [lmap point $points {lindex $point 1}]]]}]
    if {$held} {
        lappend lines "vhold hold 0 pwl(0 0)"
        for {set index 0} {$index < [llength $chains]} {incr index} {
            lappend lines {*}[char::hold_lines [char::held_nodes $cell $netlist $index] ${index}_]
        }
    }

    # One transient for each point, after the walk of each load where the points start from it
    set levels [list HALF [expr {$vdd / 2}] LOW [expr {0.2 * $vdd}] HIGH [expr {0.8 * $vdd}]]
    lappend lines ".control" "set num_threads=1"
    set last ""
    foreach point $points {
        lassign $point slew load
        set edges [dict get [char::arc_times $cell $corner $depth $longest $slew $load] edges]
        set restart [expr {$held ? [dict get [lindex $edges 0] fall] - $char::edge : 0}]
        if {$load ne $last} {
            set index 0
            foreach chain $chains {
                foreach output $outputs {
                    lappend lines "alter c[string tolower o${index}_$output] = ${load}p"
                }
                incr index
            }
            set last $load
            if {$held} {
                lappend lines {*}[char::arc_walk $cell $corner $netlist $pin $edge $copies $chains $walks \
                    $slew $load $restart $step]
            }
        }
        set index 0
        foreach chain $chains walk $walks {
            set members [lmap copy $chain {lindex $copies $copy}]
            dict for {input corners} [char::arc_waves $cell $corner $members $walk $pin $edge $slew $load] {
                if {$held} {
                    set corners [char::Shifted $corners $restart]
                }
                lappend lines "alter @v[string tolower i${index}_$input]\[pwl\] = \[ [char::Points $vdd $corners] \]"
            }
            incr index
        }
        set marks $levels
        set at 0
        foreach times $edges {
            lappend marks T$at [format %.6gn [expr {[dict get $times t0] - $restart}]] \
                E$at [format %.6gn [expr {[dict get $times end] - $restart}]]
            incr at
        }
        lappend lines "echo @point $slew $load" \
            "tran ${step}n [format %.6gn [expr {[dict get [lindex $edges end] end] - $restart}]] 0 ${step}n"
        foreach measure $measures {
            lassign $measure label copy output what text
            lappend lines "meas tran $label [string map $marks $text]"
        }
        lappend lines "echo @end $slew $load" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n [lmap measure $measures {lrange $measure 0 3}] \
        [dict create chains $chains depth $depth]]
}

# Commands of the walk of an arc deck at one load: every instance's inputs up to the restart
# time, and each held node's level there set on its holding source, which then holds from
# the next transient on
proc char::arc_walk {cell corner netlist pin edge copies chains walks slew load restart step} {
    set vdd [dict get [char::corner $corner] vdd]
    set lines {}
    set index 0
    foreach chain $chains walk $walks {
        set members [lmap copy $chain {lindex $copies $copy}]
        dict for {input corners} [char::arc_waves $cell $corner $members $walk $pin $edge $slew $load] {
            set points [char::Points $vdd [char::Prefix $corners $restart]]
            lappend lines "alter @v[string tolower i${index}_$input]\[pwl\] = \[ $points \]"
        }
        incr index
    }
    lappend lines "alter @vhold\[pwl\] = \[ 0 0 \]" "tran ${step}n [format %.6gn [expr {$restart + 0.01}]] 0 ${step}n"
    for {set index 0} {$index < [llength $chains]} {incr index} {
        set count 0
        foreach node [char::held_nodes $cell $netlist $index] {
            set name ${index}_$count
            lappend lines "meas tran hw$name find v($node) at=[format %.6gn $restart]" \
                "alter vh$name dc = \$&hw$name"
            incr count
        }
    }
    lappend lines "alter @vhold\[pwl\] = \[ 0 1 1e-15 0 \]" "destroy all"
    return $lines
}

# Copies of an arc that run the whole table: every copy, where each output edge has one, or
# else for each output and direction the slowest of its copies at each point of a screen,
# by default the middle slew and load, and the fastest as well where groups names it. Equal
# delays keep the first.
proc char::screened {cell copies measures text corner pin {groups slowest} {points ""}} {
    if {$points eq ""} {
        set points [list [char::middle_point $cell]]
    }
    set results [char::table_results $text $measures $cell "$pin screen at $corner" $points]
    set kept {}
    foreach point $points {
        set values [dict get $results $point]
        dict for {arc list} [char::switchers $copies] {
            set tag [string tolower [lindex $arc 0]]
            set delays [lmap copy $list {dict get $values d_${copy}_$tag}]
            foreach group $groups {
                lappend kept [lindex $list [char::pick $delays $group]]
            }
        }
    }
    return [lmap index [lsort -integer -unique $kept] {lindex $copies $index}]
}

# True when some output edge of an arc has more than one copy, so a screen picks the slowest
proc char::contested {copies} {
    set seen {}
    foreach copy $copies {
        dict for {output direction} [dict get $copy switching] {
            if {[list $output $direction] in $seen} {
                return 1
            }
            lappend seen [list $output $direction]
        }
    }
    return 0
}

# Tables of one input edge: a dict of {output direction} to delay, slew and energy tables over
# the edge's slew and the load, in ns and pJ, each at the slowest copy that switches the
# output that way, and the sense of the arc. Every output must stand at the level that its
# copy's walk or chain gives it when the edge starts, within a tenth of the swing.
proc char::flop_tables {cell corner pin edge copies results leakage} {
    variable slews
    set loads [dict get [char::cell $cell] loads]
    set vdd [dict get [char::corner $corner] vdd]
    set index 0
    foreach copy $copies {
        set shown [char::shown $cell [dict get $copy bits] [dict get $copy levels]]
        foreach input $slews {
            foreach load $loads {
                dict for {output level} $shown {
                    set volts [dict get $results [list $input $load] l_[string tolower ${index}_$output]]
                    if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
                        error "$cell $pin arc at $corner, slew $input ns, load $load pF: output $output of\
                            copy $index is at $volts V as its edge starts, not at $level from\
                            {[dict get $copy bits]}"
                    }
                }
            }
        }
        incr index
    }
    set tables {}
    dict for {arc candidates} [char::switchers $copies] {
        lassign $arc output direction
        set tag [string tolower $output]
        set delay {}
        set slew {}
        set energy {}
        foreach input $slews {
            set delay_row {}
            set slew_row {}
            set energy_row {}
            foreach load $loads {
                set values [dict get $results [list $input $load]]
                set delays [lmap copy $candidates {dict get $values d_${copy}_$tag}]
                set copy [lindex $candidates [char::pick $delays slowest]]
                lappend delay_row [expr {[dict get $values d_${copy}_$tag] * 1e9}]
                lappend slew_row [expr {[dict get $values s_${copy}_$tag] * 1e9}]

                # Energy from the supply, less the loads it charged and the mean leakage
                set switching [dict get [lindex $copies $copy] switching]
                set rising [llength [lsearch -all -exact [dict values $switching] rise]]
                set window [expr {[char::arc_window $cell $corner $input $load] * 1e-9}]
                set supplied [expr {-$vdd * [dict get $values q_$copy]}]
                set leaked [expr {$leakage * 1e-9 * $window}]
                set charged [expr {$rising * $load * 1e-12 * $vdd * $vdd}]
                lappend energy_row [expr {($supplied - $charged - $leaked) * 1e12}]
            }
            lappend delay $delay_row
            lappend slew $slew_row
            lappend energy $energy_row
        }
        set sense [expr {$direction eq $edge ? "positive_unate" : "negative_unate"}]
        dict set tables [list $output $direction] [list delay $delay slew $slew energy $energy sense $sense]
    }
    return $tables
}

# Levels of the side pins at which a capture from unknown bits gives known bits that the next
# capture keeps and no output moves, the first such in the order of char::vectors
proc char::quiet {cell} {
    foreach vector [char::vectors $cell] {
        set once [char::Capture $cell [char::Unknown $cell] $vector]
        if {"x" in [dict values $once]} continue
        if {[char::Capture $cell $once $vector] eq $once} {
            return $vector
        }
    }
    error "$cell: no levels of [join [char::side_pins $cell] {, }] hold the state through a clock rise"
}

# Deck for pin capacitance and the energy of pins that switch no output. The clock's copy
# captures the levels of char::quiet first, as a walk does, and then rises two steps after
# its fall and falls two slownesses later. Each side pin's copy holds the clock low and moves
# at the same times, from low, with the state that its levels set at the operating point,
# which the moves must leave alone. Each edge's window lasts a slowness from just before it.
proc char::flop_pins_deck {cell corner netlist} {
    variable pin_slew
    variable flop_step
    variable edge
    set description [char::cell $cell]
    set clock [dict get $description clock]
    set ports [char::ports $netlist $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set slowness [dict get [char::corner $corner] slowness]
    set step [expr {$flop_step * $slowness}]
    set ramp [expr {$pin_slew / 0.6}]
    set times [char::walk_times 1 $step [expr {2 * $step}]]
    set start [expr {[dict get $times fall] + 2 * $step}]
    set stop [expr {$start + 2 * $slowness}]
    set windows [list a [expr {$start - 0.05}] [expr {$start + 0.95 * $slowness}] \
        b [expr {$stop - 0.05}] [expr {$stop + 0.95 * $slowness}]]
    set lines [char::Header "$cell, pin capacitance, $corner" $cell $corner $netlist]
    lappend lines "vlow low 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)"

    set measures {}
    set index 0
    foreach pin [dict get $description inputs] {
        set node [string tolower p${index}_$pin]
        if {$pin eq $clock} {
            set nodes [char::quiet $cell]
            set corners [char::Walked $cell [list $nodes] $times $step]
            set corners [char::Move $corners $clock [dict get $times fall] 0 $edge]
            set points [char::Points $vdd [concat [dict get $corners $clock] \
                [list $start 0 [expr {$start + $ramp}] 1 $stop 1 [expr {$stop + $ramp}] 0]]]
        } else {
            set levels [dict merge [char::others $cell $pin 0] [list $pin 0 $clock 0]]
            set bits [char::flop_step $cell [char::Unknown $cell] $levels $levels]
            set up [dict replace $levels $pin 1]
            set raised [char::flop_step $cell $bits $levels $up]
            if {$raised ne $bits || [char::flop_step $cell $raised $up $levels] ne $bits} {
                error "$cell: $pin moves the state with the clock low, from {$bits}"
            }
            set nodes [dict merge [char::others $cell $pin 0] [dict create $clock low]]
            set points [char::Points $vdd [list 0 0 $start 0 [expr {$start + $ramp}] 1 $stop 1 [expr {$stop + $ramp}] 0]]
        }
        set nodes [dict map {name level} $nodes {
            expr {$level in {0 1} ? ($level ? "hi" : "0") : $level}
        }]
        dict set nodes $pin $node
        lappend lines "v$node $node 0 pwl($points)" "vp$index vp$index 0 {vdd}" \
            [char::Instance $cell $ports $index $nodes]
        foreach {window from to} $windows {
            set range "from=[format %.6gn $from] to=[format %.6gn $to]"
            lappend lines ".meas tran ${window}_$node integ i(v$node) $range" \
                ".meas tran ${window}_supply$index integ i(vp$index) $range"
        }
        lappend measures [list a_$node $pin rise] [list b_$node $pin fall]
        foreach output [dict keys [dict get $description outputs]] {
            set load [string tolower o${index}_$output]
            lappend lines "c$load $load 0 0.5f"
        }
        incr index
    }
    lappend lines ".control" "set num_threads=1" "echo @point pins" \
        "tran [set char::step]n [format %.6gn [expr {$stop + $slowness}]] 0 [set char::step]n" \
        "echo @end pins" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $measures]
}

# Every leakage state of a flip-flop: the inputs and the characterised bits, as dicts of pin
# or bit to level, except bits that a clear at those inputs would not leave
proc char::flop_states {cell} {
    set states {}
    foreach bits [char::flop_bits $cell] {
        foreach inputs [char::combinations [dict get [char::cell $cell] inputs]] {
            if {[char::flop_step $cell $bits $inputs $inputs] ne $bits} continue
            lappend states [dict merge $inputs $bits]
        }
    }
    return $states
}

# The bit whose next state is a data pin
proc char::Bit {cell pin} {
    dict for {bit data} [dict get [char::cell $cell] bits] {
        if {$data eq $pin} {
            return $bit
        }
    }
    error "$cell: $pin writes no bit"
}

# Liberty condition of a leakage state, each bit named by the first output whose function is
# that bit alone, or by itself where no output is
proc char::flop_when {cell levels} {
    set description [char::cell $cell]
    set named {}
    dict for {pin level} $levels {
        if {[dict exists $description bits $pin]} {
            set name $pin
            dict for {output function} [dict get $description outputs] {
                if {$function eq $pin} {
                    set name $output
                    break
                }
            }
            dict set named $name $level
        } else {
            dict set named $pin $level
        }
    }
    return [char::When $named]
}
