# Setup, hold and pulse width searches

namespace eval char {
    variable searching

    # Spread of a search's first estimate in ns at the typical corner, by how it was made: from
    # the three neighbours of a table point, along a row or column of its table, or from one
    # neighbour, and the first probe above a pulse width that an earlier state set
    variable spreads {plane 0.008 line 0.064 neighbour 0.128 pulse 0.064}

    # Steps of one search beyond which it stops as a failure
    variable step_limit 40
}

# Searches of a flip-flop, grouped by session: one session for each data pin, check and
# edge and for each clear pin's recovery and removal, holding the 3 by 3 points, and one for
# the pulses of the clock and of each clear pin. A session is a dict of name and searches; a
# search is a dict of check (setup, hold, recovery, removal, high or low), pin, edge, level
# (the pin's level at the clock rise, or for a pulse the level it pulses to), clock and data
# slews, bits (the state that a walk sets before the measured edges), final (the side pins'
# levels after the walk), outputs (those watched), expect (the level that each must reach or
# keep) and moves (whether they switch). A pulse also has opens (whether it starts at the
# edge that switches the outputs) and clock_level (the clock's level under a side pin's pulse).
proc char::sessions_of {cell} {
    variable constraint_slews
    set clock [dict get [char::cell $cell] clock]
    set sessions {}

    # Setup and hold of each data pin, and recovery and removal of each clear pin
    set kinds {}
    foreach check {setup hold} {
        foreach pin [char::data_pins $cell] {
            foreach edge {rise fall} {
                lappend kinds $check $pin $edge
            }
        }
    }
    foreach check {recovery removal} {
        foreach pin [char::clear_pins $cell] {
            lappend kinds $check $pin [char::release $cell $pin]
        }
    }
    foreach {check pin edge} $kinds {
        set race [char::race $cell $check $pin $edge]
        set searches {}
        foreach clock_slew $constraint_slews {
            foreach data_slew $constraint_slews {
                lappend searches [dict merge $race [dict create clock_slew $clock_slew data_slew $data_slew]]
            }
        }
        lappend sessions [dict create name "$pin $check $edge" searches $searches]
    }

    # Pulses at the sharpest edges: the clock high and low from each state in which its rise
    # switches an output, and each clear pin at its active level from each state it clears
    set slew [lindex $constraint_slews 0]
    foreach pin [concat [list $clock] [char::clear_pins $cell]] {
        set edge [expr {$pin eq $clock ? "rise" : [char::release $cell $pin] eq "rise" ? "fall" : "rise"}]
        set checks [expr {$pin eq $clock ? {high low} : $edge eq "rise" ? "high" : "low"}]
        set searches {}
        foreach check $checks {
            foreach copy [char::flop_copies $cell $pin $edge] {
                set levels [dict get $copy levels]
                set expect [dict map {output direction} [dict get $copy switching] {expr {$direction eq "rise"}}]
                lappend searches [dict create check $check pin $pin \
                    edge [expr {$check eq "high" ? "rise" : "fall"}] level [expr {$check eq "high"}] \
                    clock_slew $slew data_slew $slew bits [dict get $copy bits] \
                    final [dict remove $levels $clock] clock_level [dict get $levels $clock] \
                    outputs [dict keys $expect] expect $expect moves 1 \
                    opens [expr {$pin ne $clock || $check eq "high"}]]
            }
        }
        lappend sessions [dict create name "$pin pulse" searches $searches]
    }
    return $sessions
}

# Edge of a clear pin that releases the clear, with the other side pins at their first levels
proc char::release {cell pin} {
    set clear [dict get [char::cell $cell] clear]
    foreach vector [char::vectors $cell] {
        foreach edge {rise fall} {
            set before [dict replace $vector $pin [expr {$edge eq "fall"}]]
            set after [dict replace $vector $pin [expr {$edge eq "rise"}]]
            if {[char::Known $clear $before] eq "1" && [char::Known $clear $after] eq "0"} {
                return $edge
            }
        }
    }
    error "$cell: no edge of $pin releases the clear"
}

# The race of a setup, hold, recovery or removal search, in which the pin moves alone and the
# other side pins hold the levels of char::others. The state before the clock rise is the one
# that a capture of the pin's other level leaves, once the final levels are set with the clock
# low: the pin's other level for a setup or recovery, its own for a hold or removal. The
# outputs watched are those to which the clock rise gives one level with the pin at its level
# and another with the pin at the other.
proc char::race {cell check pin edge} {
    set clock [dict get [char::cell $cell] clock]
    set where "$cell $pin $check $edge"
    set level [expr {($edge eq "rise") == ($check in {setup recovery})}]
    set others [char::others $cell $pin $level]
    set at [dict merge $others [list $pin $level]]
    set other [dict merge $others [list $pin [expr {!$level}]]]
    set final [expr {$check in {setup recovery} ? $other : $at}]

    # The state at the clock rise
    set low [dict merge $final [list $clock 0]]
    set bits [char::Capture $cell [char::Unknown $cell] $other]
    set bits [char::flop_step $cell $bits $low $low]
    if {"x" in [dict values $bits] || ![dict exists [char::walks $cell] $bits]} {
        error "$where: no walk sets the state before the clock rise, {$bits}"
    }

    # Outputs that the order of the two edges decides
    set before [char::shown $cell $bits $low]
    set outcomes {}
    foreach levels [list $at $other] {
        set low [dict merge $levels [list $clock 0]]
        set high [dict merge $levels [list $clock 1]]
        lappend outcomes [char::shown $cell [char::flop_step $cell $bits $low $high] $high]
    }
    lassign $outcomes wins loses
    set expect [dict filter $wins script {output value} {expr {$value != [dict get $loses $output]}}]
    if {[dict size $expect] == 0} {
        error "$where: no output tells which edge came first"
    }
    set moves [lsort -unique [lmap {output value} $expect {expr {$value != [dict get $before $output]}}]]
    if {[llength $moves] != 1} {
        error "$where: some outputs that tell the order switch and some stand"
    }
    return [dict create check $check pin $pin edge $edge level $level bits $bits final $final \
        outputs [dict keys $expect] expect $expect moves $moves]
}

# Point of a search, as error messages name it
proc char::Where {search} {
    if {[dict get $search check] in {high low}} {
        set state [join [lmap {bit level} [dict get $search bits] {string cat $bit = $level}]]
        return "[dict get $search check] pulse of [dict get $search pin] from $state"
    }
    return "clock slew [dict get $search clock_slew] ns, data slew [dict get $search data_slew] ns"
}

# Search range of a check at a corner, in ns
proc char::range {check corner} {
    variable reach
    set far [expr {$reach * [dict get [char::corner $corner] slowness]}]
    return [expr {$check in {high low} ? [list 0 $far] : [list -$far $far]}]
}

# Longest walk of some searches
proc char::Depth {cell searches} {
    return [tcl::mathfunc::max {*}[lmap search $searches {
        llength [dict get [char::walks $cell] [dict get $search bits]]
    }]]
}

# Edge times of one step of a search in ns: the walk's clock rises, after the last of which
# the clock falls at fall, the side pins take their final levels at early, the measured edges
# cross half their swing at t0, and the transient ends at end. The edges of the candidate x
# fit between start and end, and so does the check, a share degrade past the reference delay,
# or reach ns while the delay is unknown. The walk's state is taken at restart, an edge before
# start, and every later step starts from it.
proc char::search_times {cell corner search x {references {}}} {
    variable flop_step
    variable reach
    variable degrade
    variable edge
    set slowness [dict get [char::corner $corner] slowness]
    set step [expr {$flop_step * $slowness}]
    set times [char::walk_times [char::Depth $cell [list $search]] $step [expr {2 * $step}]]
    set fall [dict get $times fall]
    set clock_ramp [expr {[dict get $search clock_slew] / 0.6}]
    set data_ramp [expr {[dict get $search data_slew] / 0.6}]
    switch -- [dict get $search check] {
        setup - recovery {set edges [list [expr {$x + $data_ramp / 2}] [expr {-$x + $data_ramp / 2}]]}
        hold - removal {set edges [list [expr {-$x + $data_ramp / 2}] [expr {$x + $data_ramp / 2}]]}
        high - low {
            set ramp [expr {[dict get $search pin] eq [dict get [char::cell $cell] clock] ? $clock_ramp : $data_ramp}]
            set edges [expr {[dict get $search opens] ? [list 0 [expr {$x + $ramp / 2}]] : [list [expr {$x + $ramp / 2}] 0]}]
        }
    }
    set lead [expr {max([lindex $edges 0], $clock_ramp / 2)}]
    set check [expr {$reach * $slowness}]
    set delays [dict values [dict filter $references key d_*]]
    if {[llength $delays] > 0} {
        set check [expr {(1 + $degrade) * [tcl::mathfunc::max {*}$delays] * 1e9}]
    }
    set tail [expr {max([lindex $edges 1], $clock_ramp / 2, $check)}]
    set t0 [expr {$fall + 2 * $step + $lead}]
    set start [expr {$t0 - $lead}]
    return [dict merge $times [list step $step early [expr {$fall + $step}] start $start \
        restart [expr {$start - $edge}] t0 $t0 end [expr {$t0 + $tail + 2 * $step}]]]
}

# Corners of a pulse whose edges cross half the swing at from and to, each edge a ramp of
# the given length. A pulse shorter than its ramp is a triangle that stops short of the rail.
proc char::Pulse {from to ramp base} {
    set peak [expr {1 - $base}]
    if {$to - $from >= $ramp} {
        return [list [expr {$from - $ramp / 2}] $base [expr {$from + $ramp / 2}] $peak \
            [expr {$to - $ramp / 2}] $peak [expr {$to + $ramp / 2}] $base]
    }
    set height [expr {0.5 + ($to - $from) / (2 * $ramp)}]
    return [list [expr {$from - $ramp / 2}] $base [expr {($from + $to) / 2}] \
        [expr {$base ? 1 - $height : $height}] [expr {$to + $ramp / 2}] $base]
}

# Corners of every input of one search at a candidate value x, in ns and shares of vdd: the
# walk to its bits, the clock falling at fall, the side pins at their final levels from
# early, and the measured edges about t0
proc char::search_waves {cell times search x depth} {
    variable edge
    dict with times {}
    set clock [dict get [char::cell $cell] clock]
    set pin [dict get $search pin]
    set level [dict get $search level]
    set clock_ramp [expr {[dict get $search clock_slew] / 0.6}]
    set data_ramp [expr {[dict get $search data_slew] / 0.6}]
    set corners [char::Walked $cell [char::walk_to $cell [dict get $search bits] $depth] $times $step]
    set check [dict get $search check]
    if {$check eq "low" && $pin eq $clock} {
        dict lappend corners $clock {*}[char::Pulse [expr {$t0 - $x}] $t0 $clock_ramp 1] [expr {$end - 0.01}] 1
    } elseif {$check in {high low}} {
        set corners [char::Move $corners $clock $fall [expr {$pin eq $clock ? 0 : [dict get $search clock_level]}] $edge]
        if {$pin eq $clock} {
            dict lappend corners $clock {*}[char::Pulse $t0 [expr {$t0 + $x}] $clock_ramp 0]
        }
    } else {
        set corners [char::Move $corners $clock $fall 0 $edge]
        dict lappend corners $clock [expr {$t0 - $clock_ramp / 2}] 0 [expr {$t0 + $clock_ramp / 2}] 1
    }
    dict for {side final} [dict get $search final] {
        set corners [char::Move $corners $side $early $final $edge]
    }
    switch -- $check {
        setup - recovery {
            dict lappend corners $pin [expr {$t0 - $x - $data_ramp / 2}] [expr {!$level}] \
                [expr {$t0 - $x + $data_ramp / 2}] $level
        }
        hold - removal {
            dict lappend corners $pin [expr {$t0 + $x - $data_ramp / 2}] $level \
                [expr {$t0 + $x + $data_ramp / 2}] [expr {!$level}]
        }
        default {
            if {$pin ne $clock} {
                dict lappend corners $pin {*}[char::Pulse $t0 [expr {$t0 + $x}] $data_ramp \
                    [dict get $search final $pin]]
            }
        }
    }
    return $corners
}

# True when a capture works: the output is past half its swing toward the captured level at
# the check time and stays there to the end, where it is within 10% of the rail
proc char::works {level vdd at least last} {
    if {$level} {
        return [expr {$at > 0.5 * $vdd && $least > 0.5 * $vdd && $last > 0.9 * $vdd}]
    }
    return [expr {$at < 0.5 * $vdd && $least < 0.5 * $vdd && $last < 0.1 * $vdd}]
}

# True when an output that must keep its level does: from the first measured edge to the end
# it strays less than a share degrade of the swing from its rail, and it ends within 10% of it
proc char::stands {level vdd most last} {
    variable degrade
    if {$level} {
        return [expr {$most > (1 - $degrade) * $vdd && $last > 0.9 * $vdd}]
    }
    return [expr {$most < $degrade * $vdd && $last < 0.1 * $vdd}]
}

# True when every output of one copy of a search does what it must, from the measures of a
# step; at the reference step an output that moves is judged at the end alone
proc char::passes {search copy results vdd step} {
    set pass 1
    foreach output [dict get $search outputs] {
        set tag [string tolower ${copy}_$output]
        set level [dict get $search expect $output]
        set last [dict get $results e_$tag]
        if {![dict get $search moves]} {
            set pass [expr {$pass && [char::stands $level $vdd [dict get $results x_$tag] $last]}]
        } elseif {$step eq "reference"} {
            set pass [expr {$pass && [char::works $level $vdd $last $last $last]}]
        } else {
            set pass [expr {$pass && [char::works $level $vdd [dict get $results v_$tag] \
                [dict get $results x_$tag] $last]}]
        }
    }
    return $pass
}

# New bracket from candidates and whether each worked, in any order: the greatest failing
# value and the least working one. A failing value above a working one is an error, because
# the search assumes that a longer setup, hold or pulse never breaks a working capture.
proc char::bracket {low high values passes} {
    if {[llength $values] != [llength $passes] || [llength $values] == 0} {
        error "[llength $values] candidates and [llength $passes] outcomes"
    }
    set pairs [lsort -real -index 0 [lmap value $values pass $passes {list $value $pass}]]
    foreach pair $pairs {
        lassign $pair value pass
        if {$value <= $low || $value >= $high} {
            error "candidate $value lies outside the bracket $low to $high"
        }
        if {$pass} {
            set high $value
            break
        }
        set low $value
    }
    foreach pair $pairs {
        lassign $pair value pass
        if {$value > $high && !$pass} {
            error "fails at $value but works at $high"
        }
    }
    return [list $low $high]
}

# Nodes of a cell's subcircuit that are no port, as the netlist names them
proc char::internal_nodes {netlist cell} {
    set text [regsub -all {\n\+} [char::Read $netlist $cell netlist extract] " "]
    set ports [char::ports $netlist $cell]
    set inside 0
    set nodes {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside || [llength $words] == 0 || [string index $first 0] eq "*"} continue
        if {$first eq ".ends"} break

        # Terminals by element kind: a subcircuit's run up to its name and parameters
        switch -- [string index $first 0] {
            x {
                set terminals {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} break
                    lappend terminals $word
                }
                set terminals [lrange $terminals 0 end-1]
            }
            m {set terminals [lrange $words 1 4]}
            c - r - d {set terminals [lrange $words 1 2]}
            default {error "$cell: cannot read the terminals of \"$line\" in $netlist"}
        }
        foreach node $terminals {
            if {$node ni $ports && $node ni $nodes && $node ne "0"} {
                lappend nodes $node
            }
        }
    }
    if {!$inside} {
        error "$cell: netlist $netlist holds no .subckt $cell"
    }
    return $nodes
}

# Nodes of one copy of a cell in a deck that a step holds at the walk's state: those inside
# the cell and its loaded outputs, named as char::Instance names them
proc char::held_nodes {cell netlist {copy 0}} {
    set nodes [lmap node [char::internal_nodes $netlist $cell] {string tolower x$copy.$node}]
    foreach output [dict keys [dict get [char::cell $cell] outputs]] {
        lappend nodes [string tolower o${copy}_$output]
    }
    return $nodes
}

# Holding sources of some nodes, each a conductance of 1 kS to its node while hold is at 1
proc char::hold_lines {nodes {prefix ""}} {
    set lines {}
    set index 0
    foreach node $nodes {
        set name $prefix$index
        lappend lines "vh$name h$name 0 0" "bh$name $node 0 i=v(hold)*1e3*(v($node)-v(h$name))"
        incr index
    }
    return $lines
}

# Deck of a search session: one copy of the cell on its own sources, every output loaded, and
# a source behind each held node. A step holds every node at the walk's state for the
# operating point alone, so its transient starts where the walk ended.
proc char::search_deck {cell corner netlist title} {
    set description [char::cell $cell]
    set ports [char::ports $netlist $cell]
    set load [lindex [dict get $description loads] 0]
    set lines [char::Header "$cell, $title, $corner" $cell $corner $netlist]
    set nodes {}
    foreach pin [dict get $description inputs] {
        set node [string tolower s0_$pin]
        dict set nodes $pin $node
        lappend lines "v$node $node 0 pwl(0 0)"
    }
    lappend lines "vp0 vp0 0 {vdd}" [char::Instance $cell $ports 0 $nodes]
    foreach output [dict keys [dict get $description outputs]] {
        set node [string tolower o0_$output]
        lappend lines "c$node $node 0 ${load}p"
    }

    lappend lines "vhold hold 0 pwl(0 0)" {*}[char::hold_lines [char::held_nodes $cell $netlist]] ".end"
    return [join $lines \n]\n
}

# Corners of one input up to a time, as the walk sets them; no edge may cross that time
proc char::Prefix {corners at} {
    set kept {}
    foreach {time level} $corners {
        if {$time > $at} {
            if {[llength $kept] > 0 && $level != [lindex $kept end]} {
                error "an edge at [format %.4g $time] ns crosses the walk's end at [format %.4g $at] ns"
            }
            break
        }
        lappend kept $time $level
    }
    return $kept
}

# Corners of one input after a time, moved to start at 0 from the level held at that time
proc char::Shifted {corners at} {
    set shifted [list 0 [lindex [char::Prefix $corners $at] end]]
    foreach {time level} $corners {
        if {$time > $at} {
            lappend shifted [expr {$time - $at}] $level
        }
    }
    return $shifted
}

# First estimate of a setup, hold, recovery or removal search as {value spread} in ns, or
# empty: the bracket found for the same point of an earlier pin's table of the same check and
# edge, else a plane, a line or a neighbour through the points of its own table found so far
proc char::Estimate {state at} {
    variable constraint_slews
    variable spreads
    set sessions [dict get $state sessions]
    set brackets [dict get $state brackets]
    lassign $at index item
    set search [lindex [dict get [lindex $sessions $index] searches] $item]
    set slowness [dict get [char::corner [dict get $state corner]] slowness]

    # The same point of an earlier pin
    set same {check edge clock_slew data_slew}
    for {set earlier 0} {$earlier < $index} {incr earlier} {
        set other [lindex [dict get [lindex $sessions $earlier] searches] $item]
        if {$other eq "" || ![dict exists $brackets [list $earlier $item]]} continue
        if {[lmap key $same {dict get $other $key}] eq [lmap key $same {dict get $search $key}]} {
            lassign [dict get $brackets [list $earlier $item]] low high
            return [list [expr {($low + $high) / 2.0}] [expr {($high - $low) / 2.0}]]
        }
    }

    # Points of the table found so far, by row (clock slew) and column (data slew)
    set count [llength $constraint_slews]
    set row [expr {$item / $count}]
    set column [expr {$item % $count}]
    set found {}
    for {set other 0} {$other < $item} {incr other} {
        if {![dict exists $brackets [list $index $other]]} continue
        lassign [dict get $brackets [list $index $other]] low high
        dict set found [list [expr {$other / $count}] [expr {$other % $count}]] [expr {($low + $high) / 2.0}]
    }
    set left [list $row [expr {$column - 1}]]
    set up [list [expr {$row - 1}] $column]
    set corner [list [expr {$row - 1}] [expr {$column - 1}]]
    if {[dict exists $found $left] && [dict exists $found $up] && [dict exists $found $corner]} {
        set value [expr {[dict get $found $left] + [dict get $found $up] - [dict get $found $corner]}]
        return [list $value [expr {[dict get $spreads plane] * $slowness}]]
    }
    foreach {near far place} [list $left [list $row [expr {$column - 2}]] $column \
            $up [list [expr {$row - 2}] $column] $row] {
        if {[dict exists $found $near] && [dict exists $found $far]} {
            set slews [lrange $constraint_slews [expr {$place - 2}] $place]
            lassign $slews first second third
            set a [dict get $found $far]
            set b [dict get $found $near]
            set value [expr {$b + ($b - $a) * ($third - $second) / ($second - $first)}]
            return [list $value [expr {[dict get $spreads line] * $slowness}]]
        }
    }
    foreach near [list $left $up] {
        if {[dict exists $found $near]} {
            return [list [dict get $found $near] [expr {[dict get $spreads neighbour] * $slowness}]]
        }
    }
    return {}
}

# Start the searches of some sessions, run one after another on the one copy of the deck that
# char::search_deck writes: state kept in char::searching under key
proc char::search_start {key cell corner netlist sessions} {
    variable searching
    set order {}
    set index 0
    foreach session $sessions {
        for {set item 0} {$item < [llength [dict get $session searches]]} {incr item} {
            lappend order [list $index $item]
        }
        incr index
    }
    set searching($key) [dict create cell $cell corner $corner sessions $sessions \
        nodes [char::held_nodes $cell $netlist] order $order at -1 current {} last {} \
        brackets {} outcomes {} checks {} walks {} loaded {} step search]
}

# Start a second look at the values found for one session: for each search a reference step,
# then one step at its value and one 30% short of it
proc char::recheck_start {key cell corner netlist session values} {
    variable searching
    char::search_start $key $cell $corner $netlist [list $session]
    set checks {}
    set item 0
    foreach value $values {
        dict set checks [list 0 $item] [list $value [expr {$value - 0.3 * abs($value)}]]
        incr item
    }
    dict set searching($key) checks $checks
    dict set searching($key) step recheck
}

# Search state of one search as it begins. A pulse of a level that an earlier state of its
# session already needs is bound by the greatest such width, because the Liberty takes the
# greatest over the states alone.
proc char::Begin {state at} {
    variable spreads
    lassign $at index item
    set searches [dict get [lindex [dict get $state sessions] $index] searches]
    set search [lindex $searches $item]
    lassign [char::range [dict get $search check] [dict get $state corner]] low high
    set current [dict create at $at search $search low $low high $high known 0 phase reference \
        references {} estimate {} below 0 above 0 bound {} count 0 outcomes {}]
    if {[dict get $state step] eq "recheck"} {
        dict set current checks [dict get $state checks $at]
    } elseif {[dict get $search check] in {high low}} {
        set slowness [dict get [char::corner [dict get $state corner]] slowness]
        dict set current above [expr {[dict get $spreads pulse] * $slowness}]
        for {set earlier 0} {$earlier < $item} {incr earlier} {
            if {[dict get [lindex $searches $earlier] check] ne [dict get $search check]} continue
            set width [lindex [dict get $state brackets [list $index $earlier]] 1]
            if {[dict get $current bound] eq "" || $width > [dict get $current bound]} {
                dict set current bound $width
            }
        }
    } else {
        set estimate [char::Estimate $state $at]
        if {[llength $estimate] == 2} {
            lassign $estimate value spread
            set value [expr {min(max($value, $low), $high)}]
            dict set current estimate $value
            dict set current below $spread
            dict set current above $spread
        }
    }
    return $current
}

# Phase and candidate of a search's next step, or phase done. A search with an estimate probes
# below it until a capture fails, widening the probe fourfold each time it works, then above it
# until one works, and then halves the bracket; one without starts with the far end. A bound
# pulse is tried at its bound first, and ends there if it works.
proc char::Plan {current} {
    variable resolution
    dict with current {}
    if {[info exists checks]} {
        set left [lrange $checks [llength $outcomes] end]
        if {$phase eq "reference"} {
            return [list reference $high]
        }
        if {[llength $left] == 0} {
            return done
        }
        return [list check [lindex $left 0]]
    }
    if {$phase eq "reference"} {
        return [list reference $high]
    }
    if {$phase eq "bound"} {
        return [list bound $bound]
    }
    if {$phase eq "done" || ($known && $high - $low <= $resolution)} {
        return done
    }
    if {$phase eq "below"} {
        set x [expr {$estimate - $below}]
        if {$x > $low} {
            return [list below $x]
        }
        set phase far
    }
    if {$phase eq "far"} {
        return [list far $low]
    }
    if {$phase eq "above"} {
        set x [expr {$estimate + $above}]
        if {$x > $low && $x < $high} {
            return [list above $x]
        }
    }
    return [list bisect [expr {($low + $high) / 2.0}]]
}

# Search state after a step at candidate x, where the capture worked or not. A reference that
# fails or a far end that works stops the run, as does a failure above a working value.
proc char::Judge {current step x pass where} {
    variable resolution
    variable step_limit
    dict incr current count
    if {[dict get $current count] > $step_limit} {
        error "$where: no bracket of $resolution ns after $step_limit steps"
    }
    set low [dict get $current low]
    set high [dict get $current high]
    switch -- $step {
        reference {
            if {!$pass} {
                error "$where: the capture fails even at the end of the search range, $high ns"
            }
            set next [expr {[dict get $current bound] ne "" ? "bound" \
                : [dict get $current estimate] eq "" ? "far" : "below"}]
            return [dict replace $current phase $next]
        }
        far {
            if {$pass} {
                error "$where: the capture works even at the far end of the search range, $low ns"
            }
            return [dict replace $current phase bisect known 1]
        }
    }
    if {[catch {char::bracket $low $high [list $x] [list $pass]} bracket]} {
        error "$where: $bracket"
    }
    lassign $bracket low high
    set current [dict replace $current low $low high $high]
    switch -- $step {
        bound {
            if {$pass} {
                return [dict replace $current phase done]
            }
            return [dict replace $current known 1 phase above estimate $x]
        }
        below {
            if {$pass} {
                return [dict replace $current below [expr {4 * [dict get $current below]}]]
            }
            return [dict replace $current known 1 phase above]
        }
        above {
            if {$pass} {
                return [dict replace $current phase bisect]
            }
            return [dict replace $current above [expr {4 * [dict get $current above]}]]
        }
    }
    return $current
}

# Commands and measure names of the walk to a search's state: the inputs up to the restart
# time, and every held node's level there
proc char::walk_commands {state walk restart} {
    set commands {}
    dict for {pin corners} $walk {
        lappend commands "alter @v[string tolower s0_$pin]\[pwl\] = \[ [char::Points [dict get \
            [char::corner [dict get $state corner]] vdd] $corners] \]"
    }
    lappend commands "alter @vhold\[pwl\] = \[ 0 0 \]" \
        "tran [set char::step]n [format %.6gn [expr {$restart + 0.01}]] 0 [set char::step]n"
    set names {}
    set index 0
    foreach node [dict get $state nodes] {
        lappend commands "meas tran w$index find v($node) at=[format %.6gn $restart]"
        lappend names w$index
        incr index
    }
    lappend commands "destroy all"
    return [list $commands $names]
}

# Commands and measure names of one step of a search at candidate x, from the walk's state at
# the restart time. At the reference step the delay is measured from the edge that switches
# the outputs; at later steps each output at the check time, its extreme after it and its end.
# An output that must stand gives its extreme from the first measured edge on, and its end,
# at every step.
proc char::step_commands {cell corner search x references phase times} {
    variable degrade
    set clock [dict get [char::cell $cell] clock]
    set vdd [dict get [char::corner $corner] vdd]
    set restart [dict get $times restart]
    set end [expr {[dict get $times end] - $restart}]
    set half [expr {$vdd / 2}]
    set lines {}
    dict for {pin corners} [char::search_waves $cell $times $search $x [char::Depth $cell [list $search]]] {
        lappend lines "alter @v[string tolower s0_$pin]\[pwl\] = \[ [char::Points $vdd [char::Shifted $corners $restart]] \]"
    }
    lappend lines "alter @vhold\[pwl\] = \[ 0 1 1e-15 0 \]" "tran [set char::step]n [format %.6gn $end] 0 [set char::step]n"

    set pin [dict get $search pin]
    set trigger [expr {$pin eq $clock || [dict get $search check] ni {high low} ? "$clock rise" \
        : [list $pin [expr {[dict get $search level] ? "rise" : "fall"}]]}]
    set source [string tolower s0_[lindex $trigger 0]]
    set names {}
    foreach output [dict get $search outputs] {
        set node [string tolower o0_$output]
        set tag [string tolower 0_$output]
        set level [dict get $search expect $output]
        set extreme [expr {$level ? "min" : "max"}]
        if {![dict get $search moves]} {
            lappend lines "meas tran x_$tag $extreme v($node)\
                from=[format %.6gn [expr {[dict get $times start] - $restart}]] to=[format %.6gn $end]"
            lappend names x_$tag
        } elseif {$phase eq "reference"} {
            lappend lines "meas tran d_$tag trig v($source) val=$half [lindex $trigger 1]=1\
                targ v($node) val=$half [expr {$level ? "rise" : "fall"}]=1"
            lappend names d_$tag
        } else {
            set check [format %.6gn [expr {[dict get $times t0] - $restart \
                + (1 + $degrade) * [dict get $references d_$tag] * 1e9}]]
            lappend lines "meas tran v_$tag find v($node) at=$check" \
                "meas tran x_$tag $extreme v($node) from=$check to=[format %.6gn $end]"
            lappend names v_$tag x_$tag
        }
        lappend lines "meas tran e_$tag find v($node) at=[format %.6gn [expr {$end - 0.001}]]"
        lappend names e_$tag
    }

    # Drop the step's vectors, because a session that keeps every plot slows at each step
    lappend lines "destroy all"
    return [list $lines $names]
}

# The next commands of a search session, after reading the output of the last ones; empty
# when every search has ended. Each search walks once to its state, unless an earlier one
# left the same, and each later step starts from that state.
proc char::search_next {key output} {
    variable searching
    set state $searching($key)
    set cell [dict get $state cell]
    set corner [dict get $state corner]
    set vdd [dict get [char::corner $corner] vdd]
    set current [dict get $state current]
    set last [dict get $state last]

    # Read the last step
    if {[dict size $last] > 0} {
        set session [lindex [dict get $state sessions] [lindex [dict get $current at] 0]]
        set names [dict get $last names]
        set points {}
        foreach name $names {
            dict set points $name [dict get $last where]
        }
        set results [char::step_results $output $names $cell "[dict get $session name] at $corner" $points]
        set search [dict get $current search]
        set phase [dict get $last phase]
        if {$phase eq "walk"} {
            dict set state walks [dict get $last walk] [lmap name $names {dict get $results $name}]
        } elseif {[dict exists $current checks]} {
            if {$phase eq "reference"} {
                dict set current references [dict filter $results key d_*]
            } else {
                set ends 1
                foreach name [dict get $search outputs] {
                    set final [dict get $results e_[string tolower 0_$name]]
                    set ends [expr {$ends && abs($final - [dict get $search expect $name] * $vdd) < 0.5 * $vdd}]
                }
                dict lappend current outcomes [list [char::passes $search 0 $results $vdd check] $ends]
            }
            dict set current phase check
        } else {
            if {$phase eq "reference"} {
                dict set current references [dict filter $results key d_*]
            }
            set pass [char::passes $search 0 $results $vdd [expr {$phase eq "reference" ? "reference" : "check"}]]
            set current [char::Judge $current $phase [dict get $last x] $pass \
                "$cell [dict get $session name] at $corner, [char::Where $search]"]
        }
    }

    # Next step, moving on to the next search where this one has ended
    while {1} {
        if {[dict size $current] > 0} {
            set plan [char::Plan $current]
            if {[lindex $plan 0] ne "done"} break
            set at [dict get $current at]
            if {[dict exists $current checks]} {
                dict set state outcomes $at [dict get $current outcomes]
            } else {
                dict set state brackets $at [list [dict get $current low] [dict get $current high]]
            }
        }
        dict incr state at
        if {[dict get $state at] >= [llength [dict get $state order]]} {
            set searching($key) [dict replace $state current {} last {} step done]
            return {}
        }
        set current [char::Begin $state [lindex [dict get $state order] [dict get $state at]]]
    }
    lassign $plan phase x
    set search [dict get $current search]
    set times [char::search_times $cell $corner $search $x [dict get $current references]]
    set restart [dict get $times restart]
    set walk [dict map {pin corners} [char::search_waves $cell $times $search $x \
        [char::Depth $cell [list $search]]] {char::Prefix $corners $restart}]
    set where [char::Where $search]

    # Walk first where no earlier search left this state
    if {![dict exists $state walks $walk]} {
        lassign [char::walk_commands $state $walk $restart] commands names
        set searching($key) [dict replace $state current $current last [dict create phase walk \
            walk $walk names $names where "the walk to the state of $where"]]
        return $commands
    }

    # Step from the walk's state
    set commands {}
    if {[dict get $state loaded] ne $walk} {
        set index 0
        foreach value [dict get $state walks $walk] {
            lappend commands "alter vh$index dc = $value"
            incr index
        }
        dict set state loaded $walk
    }
    lassign [char::step_commands $cell $corner $search $x [dict get $current references] $phase $times] lines names
    lappend commands {*}$lines
    set searching($key) [dict replace $state current $current last [dict create phase $phase \
        x $x names $names where $where]]
    return $commands
}

# Values of an ended search session, by table: for each search the working end of its
# bracket and the guard
proc char::search_values {key} {
    variable searching
    variable guard
    set state $searching($key)
    if {[dict get $state step] ne "done"} {
        error "[dict get $state cell] [join [lmap session [dict get $state sessions] {dict get $session name}] {, }]: the search has not ended"
    }
    set values {}
    set index 0
    foreach session [dict get $state sessions] {
        set list {}
        for {set item 0} {$item < [llength [dict get $session searches]]} {incr item} {
            lappend list [expr {[lindex [dict get $state brackets [list $index $item]] 1] + $guard}]
        }
        dict set values [dict get $session name] $list
        incr index
    }
    return $values
}

# Outcomes of an ended second look: a row at the values and one 30% short of them, each with
# whether every search's capture works and whether its outputs end at the levels they must reach
proc char::recheck_outcomes {key} {
    variable searching
    set state $searching($key)
    if {[dict get $state step] ne "done"} {
        error "[dict get $state cell]: the second look has not ended"
    }
    set session [lindex [dict get $state sessions] 0]
    set rows {}
    foreach column {0 1} {
        set row {}
        for {set item 0} {$item < [llength [dict get $session searches]]} {incr item} {
            lappend row [lindex [dict get $state outcomes [list 0 $item]] $column]
        }
        lappend rows $row
    }
    return $rows
}

# Measures of one step of a session, by name; each must be there once as a number, and an
# ngspice error names the cell, arc and the point of the measure it mentions
proc char::step_results {text names cell arc points} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|failed|abort|singular|timestep too small} $line]} {
            set where ""
            foreach name $names {
                if {[regexp "\\m$name\\M" $line]} {
                    set where " at [dict get $points $name]"
                    break
                }
            }
            error "$cell $arc$where: ngspice: [string trim $line]"
        }
        set word [lindex [split [string trim $line]] 0]
        if {$word in $names} {
            if {![regexp {^\s*(\S+)\s*=\s*(\S+)(\s+\S+=\s*\S+)*\s*$} $line -> name value] \
                    || ![string is double -strict $value]} {
                error "$cell $arc at [dict get $points $word]: cannot read \"[string trim $line]\""
            }
            if {[dict exists $values $name]} {
                error "$cell $arc at [dict get $points $name]: $name is given twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$cell $arc at [dict get $points $name]: measure $name is missing"
        }
    }
    return $values
}

# Least pulse widths of a pin: for each check, the greatest width that any of its searches
# needs. Each of checks must have a search.
proc char::pulse_widths {searches values {checks {high low}}} {
    set result {}
    foreach search $searches value $values {
        set check [dict get $search check]
        if {![dict exists $result $check] || $value > [dict get $result $check]} {
            dict set result $check $value
        }
    }
    foreach check $checks {
        if {![dict exists $result $check]} {
            error "no $check pulse search"
        }
    }
    return $result
}
