# Setup, hold and pulse width searches

namespace eval char {
    variable searching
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

# Longest walk of the searches of a session
proc char::Depth {cell searches} {
    return [tcl::mathfunc::max {*}[lmap search $searches {
        llength [dict get [char::walks $cell] [dict get $search bits]]
    }]]
}

# Edge times of one step of a search session in ns: the walk's clock rises, after the last of
# which the clock falls at fall, the side pins take their final levels at early, the measured
# edges cross half their swing at t0, and the transient ends at end. The edges of every copy's
# candidate fit between start and end, and so do the checks, a share degrade past each copy's
# reference delay, or reach ns while the delays are unknown.
proc char::search_times {cell corner searches values {references {}}} {
    variable flop_step
    variable reach
    variable degrade
    variable candidates
    set slowness [dict get [char::corner $corner] slowness]
    set step [expr {$flop_step * $slowness}]
    set times [char::walk_times [char::Depth $cell $searches] $step [expr {2 * $step}]]
    set fall [dict get $times fall]
    set lead 0
    set tail 0
    set copy 0
    foreach search $searches {
        set clock_ramp [expr {[dict get $search clock_slew] / 0.6}]
        set data_ramp [expr {[dict get $search data_slew] / 0.6}]
        for {set i 0} {$i < $candidates} {incr i} {
            set x [lindex $values $copy]
            switch -- [dict get $search check] {
                setup - recovery {set edges [list [expr {$x + $data_ramp / 2}] [expr {-$x + $data_ramp / 2}]]}
                hold - removal {set edges [list [expr {-$x + $data_ramp / 2}] [expr {$x + $data_ramp / 2}]]}
                high - low {
                    set ramp [expr {[dict get $search pin] eq [dict get [char::cell $cell] clock] ? $clock_ramp : $data_ramp}]
                    set edges [expr {[dict get $search opens] ? [list 0 [expr {$x + $ramp / 2}]] : [list [expr {$x + $ramp / 2}] 0]}]
                }
            }
            set lead [expr {max($lead, [lindex $edges 0], $clock_ramp / 2)}]
            set tail [expr {max($tail, [lindex $edges 1], $clock_ramp / 2)}]
            set check [expr {$reach * $slowness}]
            set delays [dict values [dict filter $references key d_${copy}_*]]
            if {[llength $delays] > 0} {
                set check [expr {(1 + $degrade) * [tcl::mathfunc::max {*}$delays] * 1e9}]
            }
            set tail [expr {max($tail, $check)}]
            incr copy
        }
    }
    set t0 [expr {$fall + 2 * $step + $lead}]
    return [dict merge $times [list step $step early [expr {$fall + $step}] start [expr {$t0 - $lead}] \
        t0 $t0 end [expr {$t0 + $tail + 2 * $step}]]]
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

# Evenly spaced candidates strictly inside a bracket
proc char::candidates {low high count} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result [expr {$low + double($high - $low) * $i / ($count + 1)}]
    }
    return $result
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

# Steps of a search after its two ends, by count
proc char::step_count {low high} {
    variable resolution
    variable candidates
    set width [expr {double($high - $low)}]
    set count 0
    while {$width > $resolution} {
        set width [expr {$width / ($candidates + 1)}]
        incr count
    }
    return $count
}

# Deck of a search session: the netlist and one copy for each candidate of each search, each
# input on its own source at its first candidate. The session then alters the sources for
# each step.
proc char::search_deck {cell corner netlist session} {
    variable candidates
    set description [char::cell $cell]
    set ports [char::ports $netlist $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set load [lindex [dict get $description loads] 0]
    set searches [dict get $session searches]
    set lines [char::Header "$cell, [dict get $session name], $corner" $cell $corner $netlist]
    set values {}
    foreach search $searches {
        lappend values {*}[lrepeat $candidates [lindex [char::range [dict get $search check] $corner] 1]]
    }
    set times [char::search_times $cell $corner $searches $values]
    set depth [char::Depth $cell $searches]
    set copy 0
    foreach search $searches {
        for {set i 0} {$i < $candidates} {incr i} {
            set nodes {}
            dict for {pin corners} [char::search_waves $cell $times $search [lindex $values $copy] $depth] {
                set node [string tolower s${copy}_$pin]
                dict set nodes $pin $node
                lappend lines "v$node $node 0 pwl([char::Points $vdd $corners])"
            }
            lappend lines "vp$copy vp$copy 0 {vdd}" [char::Instance $cell $ports $copy $nodes]
            foreach output [dict keys [dict get $description outputs]] {
                set node [string tolower o${copy}_$output]
                lappend lines "c$node $node 0 ${load}p"
            }
            incr copy
        }
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# Commands of one step: each copy's sources at its candidate, the transient and the measures.
# values holds one candidate for each copy. At the reference step each copy's delay is
# measured from the edge that switches its outputs; at later steps its output at the check
# time, its extreme after it and its end. An output that must stand gives its extreme from the
# first measured edge on, and its end, at every step.
proc char::step_commands {cell corner session values references step} {
    variable candidates
    variable degrade
    set clock [dict get [char::cell $cell] clock]
    set vdd [dict get [char::corner $corner] vdd]
    set searches [dict get $session searches]
    set times [char::search_times $cell $corner $searches $values $references]
    set depth [char::Depth $cell $searches]
    set end [format %.6gn [dict get $times end]]
    set after [format %.6gn [expr {[dict get $times fall] + 0.1}]]
    set half [expr {$vdd / 2}]
    set lines {}
    set names {}
    set copy 0
    foreach search $searches {
        for {set i 0} {$i < $candidates} {incr i} {
            dict for {pin corners} [char::search_waves $cell $times $search [lindex $values $copy] $depth] {
                lappend lines "alter @v[string tolower s${copy}_$pin]\[pwl\] = \[ [char::Points $vdd $corners] \]"
            }
            incr copy
        }
    }
    lappend lines "tran [set char::step]n $end 0 [set char::step]n"
    set copy 0
    foreach search $searches {
        set pin [dict get $search pin]
        set trigger [expr {$pin eq $clock || [dict get $search check] ni {high low} ? "$clock rise" \
            : [list $pin [expr {[dict get $search level] ? "rise" : "fall"}]]}]
        set source [string tolower s${copy}_[lindex $trigger 0]]
        for {set i 0} {$i < $candidates} {incr i} {
            foreach output [dict get $search outputs] {
                set node [string tolower o${copy}_$output]
                set tag [string tolower ${copy}_$output]
                set level [dict get $search expect $output]
                set extreme [expr {$level ? "min" : "max"}]
                if {![dict get $search moves]} {
                    lappend lines "meas tran x_$tag $extreme v($node) from=[format %.6gn [dict get $times start]] to=$end"
                    lappend names x_$tag
                } elseif {$step eq "reference"} {
                    lappend lines "meas tran d_$tag trig v($source) val=$half td=$after [lindex $trigger 1]=1\
                        targ v($node) val=$half td=$after [expr {$level ? "rise" : "fall"}]=1"
                    lappend names d_$tag
                } else {
                    set check [format %.6gn [expr {[dict get $times t0] \
                        + (1 + $degrade) * [dict get $references d_$tag] * 1e9}]]
                    lappend lines "meas tran v_$tag find v($node) at=$check" \
                        "meas tran x_$tag $extreme v($node) from=$check to=$end"
                    lappend names v_$tag x_$tag
                }
                lappend lines "meas tran e_$tag find v($node) at=[format %.6g [expr {[dict get $times end] - 0.001}]]n"
                lappend names e_$tag
            }
            incr copy
        }
    }
    return [list $lines $names]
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

# Start a session's search: its state, kept in char::searching under key
proc char::search_start {key cell corner session} {
    variable searching
    variable candidates
    set brackets {}
    set points {}
    set copy 0
    foreach search [dict get $session searches] {
        lappend brackets [char::range [dict get $search check] $corner]
        for {set i 0} {$i < $candidates} {incr i} {
            foreach output [dict get $search outputs] {
                set tag [string tolower ${copy}_$output]
                foreach prefix {d v x e} {
                    dict set points ${prefix}_$tag [char::Where $search]
                }
            }
            incr copy
        }
    }
    set steps [char::step_count {*}[lindex $brackets 0]]
    set searching($key) [dict create cell $cell corner $corner session $session brackets $brackets \
        points $points references {} step reference names {} values {} left $steps]
}

# The next step's commands of a session, after reading the output of the last one; empty when
# the search has ended. Every search's reference must work and its far end must fail.
proc char::search_next {key output} {
    variable searching
    variable candidates
    set state $searching($key)
    dict with state {}
    set arc [dict get $session name]
    set vdd [dict get [char::corner $corner] vdd]
    set searches [dict get $session searches]

    # Read the last step
    if {$names ne ""} {
        set results [char::step_results $output $names $cell "$arc at $corner" $points]
        set copy 0
        set index 0
        foreach search $searches {
            set passes {}
            for {set i 0} {$i < $candidates} {incr i} {
                if {$step eq "reference"} {
                    set references [dict merge $references [dict filter $results key d_${copy}_*]]
                }
                lappend passes [char::passes $search $copy $results $vdd $step]
                incr copy
            }
            lassign [lindex $brackets $index] low high
            set where "$cell $arc at $corner, [char::Where $search]"
            switch -- $step {
                reference {
                    if {"0" in $passes} {
                        error "$where: the capture fails even at the end of the search range, $high ns"
                    }
                }
                far {
                    if {"1" in $passes} {
                        error "$where: the capture works even at the far end of the search range, $low ns"
                    }
                }
                default {
                    if {[catch {char::bracket $low $high [lrange $values \
                            [expr {$index * $candidates}] [expr {($index + 1) * $candidates - 1}]] $passes} new]} {
                        error "$where: $new"
                    }
                    lset brackets $index $new
                }
            }
            incr index
        }
        if {$step ni {reference far}} {
            incr left -1
        }
        set step [expr {$step eq "reference" ? "far" : "bisect"}]
    }

    # Write the next step, or end
    if {$step eq "bisect" && $left <= 0} {
        set searching($key) [dict replace $state brackets $brackets references $references \
            step done names {}]
        return {}
    }
    set values {}
    foreach bracket $brackets {
        lassign $bracket low high
        switch -- $step {
            reference {set chosen [lrepeat $candidates $high]}
            far {set chosen [lrepeat $candidates $low]}
            default {set chosen [char::candidates $low $high $candidates]}
        }
        lappend values {*}$chosen
    }
    lassign [char::step_commands $cell $corner $session $values $references $step] commands names
    set searching($key) [dict replace $state brackets $brackets references $references \
        step $step names $names values $values left $left]
    return $commands
}

# Results of an ended session: for each search, its value in ns, the working end of its
# bracket and the guard
proc char::search_values {key} {
    variable searching
    variable guard
    if {[dict get $searching($key) step] ne "done"} {
        error "[dict get $searching($key) cell] [dict get $searching($key) session name]: the search has not ended"
    }
    return [lmap bracket [dict get $searching($key) brackets] {expr {[lindex $bracket 1] + $guard}}]
}

# Start a second look at found values: a reference step, then one step at the values and one
# at the values 30% short of them
proc char::recheck_start {key cell corner session values} {
    variable searching
    set shorter [lmap value $values {expr {$value - 0.3 * abs($value)}}]
    char::search_start $key $cell $corner $session
    dict set searching($key) checks [list $values $shorter]
    dict set searching($key) outcomes {}
}

# The next step of a second look; each outcome is, for every search, whether the capture
# works and whether the outputs end at the levels they must reach
proc char::recheck_next {key output} {
    variable searching
    variable candidates
    set state $searching($key)
    dict with state {}
    set vdd [dict get [char::corner $corner] vdd]
    set searches [dict get $session searches]
    if {$candidates != 1} {
        error "a second look takes one candidate for each search"
    }
    if {$names ne ""} {
        set results [char::step_results $output $names $cell "[dict get $session name] at $corner" $points]
        if {$step eq "reference"} {
            set references [dict filter $results key d_*]
        } else {
            set row {}
            set copy 0
            foreach search $searches {
                set ends 1
                foreach output [dict get $search outputs] {
                    set last [dict get $results e_[string tolower ${copy}_$output]]
                    set level [dict get $search expect $output]
                    set ends [expr {$ends && abs($last - $level * $vdd) < 0.5 * $vdd}]
                }
                lappend row [list [char::passes $search $copy $results $vdd $step] $ends]
                incr copy
            }
            lappend outcomes $row
        }
    }
    set index [llength $outcomes]
    if {$names ne "" && $index >= [llength $checks]} {
        set searching($key) [dict replace $state outcomes $outcomes step done names {}]
        return {}
    }
    if {$names eq ""} {
        set step reference
        set values [lmap search $searches {lindex [char::range [dict get $search check] $corner] 1}]
    } else {
        set step check
        set values [lindex $checks $index]
    }
    lassign [char::step_commands $cell $corner $session $values $references $step] commands names
    set searching($key) [dict replace $state step $step names $names values $values \
        references $references outcomes $outcomes]
    return $commands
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
