# Setup, hold and pulse width searches

namespace eval char {
    variable searching
}

# Searches of a flip-flop, grouped by session: one session for each data pin, check and
# data edge, holding the 3 by 3 points, and one for the clock pulses. A session is a dict
# of name and searches; a search is a dict of check (setup, hold, high or low), pin, edge,
# level (the level that the clock rise captures), clock and data slews, and outputs.
proc char::sessions_of {cell} {
    variable constraint_slews
    set description [char::cell $cell]
    set clock [dict get $description clock]
    set sessions {}
    foreach check {setup hold} {
        foreach pin [char::data_pins $cell] {
            foreach edge {rise fall} {
                set level [expr {($edge eq "rise") == ($check eq "setup")}]
                set searches {}
                foreach clock_slew $constraint_slews {
                    foreach data_slew $constraint_slews {
                        lappend searches [dict create check $check pin $pin edge $edge level $level \
                            clock_slew $clock_slew data_slew $data_slew outputs [char::followers $cell $pin]]
                    }
                }
                lappend sessions [dict create name "$pin $check $edge" searches $searches]
            }
        }
    }

    # Pulses at the sharpest clock, each capturing either level of the first data pin
    set pin [lindex [char::data_pins $cell] 0]
    set slew [lindex $constraint_slews 0]
    set searches {}
    foreach check {high low} {
        foreach level {1 0} {
            lappend searches [dict create check $check pin $pin edge [expr {$level ? "rise" : "fall"}] \
                level $level clock_slew $slew data_slew $slew outputs [char::followers $cell $pin]]
        }
    }
    lappend sessions [dict create name "$clock pulse" searches $searches]
    return $sessions
}

# Point of a search, as error messages name it
proc char::Where {search} {
    if {[dict get $search check] in {high low}} {
        return "[dict get $search check] pulse capturing [dict get $search level]"
    }
    return "clock slew [dict get $search clock_slew] ns, data slew [dict get $search data_slew] ns"
}

# Search range of a check at a corner, in ns
proc char::range {check corner} {
    variable reach
    set far [expr {$reach * [dict get [char::corner $corner] slowness]}]
    return [expr {$check in {high low} ? [list 0 $far] : [list -$far $far]}]
}

# Edge times of one step of a search session in ns: the clock falls, rises at rise to
# capture the complement and falls at fall, a hold search's data takes its captured level at
# early, the measured clock rise crosses half its swing at t0, and the transient ends at end.
# The edges of every copy's candidate fit between early and end, and so do the checks, a
# share degrade past each copy's reference delay, or reach ns while the delays are unknown.
proc char::search_times {corner searches values {references {}}} {
    variable preamble_at
    variable flop_step
    variable reach
    variable degrade
    variable candidates
    set slowness [dict get [char::corner $corner] slowness]
    set step [expr {$flop_step * $slowness}]
    set rise [expr {$preamble_at + $step}]
    set fall [expr {$rise + 2 * $step}]
    set lead 0
    set tail 0
    set copy 0
    foreach search $searches {
        set clock_ramp [expr {[dict get $search clock_slew] / 0.6}]
        set data_ramp [expr {[dict get $search data_slew] / 0.6}]
        for {set i 0} {$i < $candidates} {incr i} {
            set x [lindex $values $copy]
            switch -- [dict get $search check] {
                setup {set edges [list [expr {$x + $data_ramp / 2}] [expr {-$x + $data_ramp / 2}]]}
                hold {set edges [list [expr {-$x + $data_ramp / 2}] [expr {$x + $data_ramp / 2}]]}
                high {set edges [list 0 [expr {$x + $clock_ramp / 2}]]}
                low {set edges [list [expr {$x + $clock_ramp / 2}] 0]}
            }
            set lead [expr {max($lead, [lindex $edges 0], $clock_ramp / 2)}]
            set tail [expr {max($tail, [lindex $edges 1], $clock_ramp / 2)}]
            set check [expr {$reach * $slowness}]
            foreach {name delay} $references {
                if {[regexp "^d_${copy}_" $name]} {
                    set check [expr {(1 + $degrade) * $delay * 1e9}]
                }
            }
            set tail [expr {max($tail, $check)}]
            incr copy
        }
    }
    set t0 [expr {$fall + 2 * $step + $lead}]
    return [list rise $rise fall $fall early [expr {$fall + $step}] t0 $t0 \
        end [expr {$t0 + $tail + 2 * $step}]]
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

# Clock and data corners of one search at a candidate value x, in ns and shares of vdd
proc char::search_waves {times search x} {
    variable preamble_at
    variable edge
    dict with times {}
    set level [dict get $search level]
    set other [expr {!$level}]
    set clock_ramp [expr {[dict get $search clock_slew] / 0.6}]
    set data_ramp [expr {[dict get $search data_slew] / 0.6}]
    set preamble [list 0 1 $preamble_at 1 [expr {$preamble_at + $edge}] 0 $rise 0 [expr {$rise + $edge}] 1]
    set captured [list 0 $other $early $other [expr {$early + $edge}] $level]
    switch -- [dict get $search check] {
        setup {
            set clock [concat $preamble $fall 1 [expr {$fall + $edge}] 0 \
                [expr {$t0 - $clock_ramp / 2}] 0 [expr {$t0 + $clock_ramp / 2}] 1]
            set data [list 0 $other [expr {$t0 - $x - $data_ramp / 2}] $other \
                [expr {$t0 - $x + $data_ramp / 2}] $level]
        }
        hold {
            set clock [concat $preamble $fall 1 [expr {$fall + $edge}] 0 \
                [expr {$t0 - $clock_ramp / 2}] 0 [expr {$t0 + $clock_ramp / 2}] 1]
            set data [concat $captured [expr {$t0 + $x - $data_ramp / 2}] $level \
                [expr {$t0 + $x + $data_ramp / 2}] $other]
        }
        high {
            set clock [concat $preamble $fall 1 [expr {$fall + $edge}] 0 \
                [char::Pulse $t0 [expr {$t0 + $x}] $clock_ramp 0]]
            set data $captured
        }
        low {
            set clock [concat $preamble [char::Pulse [expr {$t0 - $x}] $t0 $clock_ramp 1] \
                [expr {$end - 0.01}] 1]
            set data $captured
        }
    }
    return [list clock $clock data $data]
}

# True when a capture works: the output is past half its swing toward the captured level at
# the check time and stays there to the end, where it is within 10% of the rail
proc char::works {level vdd at least last} {
    if {$level} {
        return [expr {$at > 0.5 * $vdd && $least > 0.5 * $vdd && $last > 0.9 * $vdd}]
    }
    return [expr {$at < 0.5 * $vdd && $least < 0.5 * $vdd && $last < 0.1 * $vdd}]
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

# Deck of a search session: the netlist and one copy for each candidate of each search, every
# source at its first candidate. The session then alters the sources for each step.
proc char::search_deck {cell corner netlist session} {
    variable candidates
    set description [char::cell $cell]
    set clock [dict get $description clock]
    set ports [char::ports $netlist $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set load [lindex [dict get $description loads] 0]
    set lines [char::Header "$cell, [dict get $session name], $corner" $cell $corner $netlist]
    set values {}
    foreach search [dict get $session searches] {
        lappend values {*}[lrepeat $candidates [lindex [char::range [dict get $search check] $corner] 1]]
    }
    set times [char::search_times $corner [dict get $session searches] $values]
    set copy 0
    foreach search [dict get $session searches] {
        set waves [char::search_waves $times $search [lindex $values $copy]]
        for {set i 0} {$i < $candidates} {incr i} {
            set nodes [dict create $clock clock$copy [dict get $search pin] data$copy]
            dict for {pin level} [char::others $cell [dict get $search pin] [dict get $search level]] {
                dict set nodes $pin [expr {$level ? "hi" : "0"}]
            }
            lappend lines "vclock$copy clock$copy 0 pwl([char::Points $vdd [dict get $waves clock]])" \
                "vdata$copy data$copy 0 pwl([char::Points $vdd [dict get $waves data]])" \
                "vp$copy vp$copy 0 {vdd}" [char::Instance $cell $ports $copy $nodes]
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
# measured; at later steps its output at the check time, its extreme after it and its end.
proc char::step_commands {cell corner session values references step} {
    variable candidates
    variable degrade
    set vdd [dict get [char::corner $corner] vdd]
    set times [char::search_times $corner [dict get $session searches] $values $references]
    set end [dict get $times end]
    set after [format %.6gn [expr {[dict get $times fall] + 0.1}]]
    set lines {}
    set names {}
    set copy 0
    foreach search [dict get $session searches] {
        for {set i 0} {$i < $candidates} {incr i} {
            set waves [char::search_waves $times $search [lindex $values $copy]]
            foreach source {clock data} {
                lappend lines "alter @v$source$copy\[pwl\] = \[ [char::Points $vdd [dict get $waves $source]] \]"
            }
            incr copy
        }
    }
    lappend lines "tran 1p [format %.6g $end]n 0 [set char::step]n"
    set copy 0
    foreach search [dict get $session searches] {
        set direction [expr {[dict get $search level] ? "rise" : "fall"}]
        set extreme [expr {[dict get $search level] ? "min" : "max"}]
        for {set i 0} {$i < $candidates} {incr i} {
            foreach output [dict get $search outputs] {
                set node [string tolower o${copy}_$output]
                set tag [string tolower ${copy}_$output]
                if {$step eq "reference"} {
                    lappend lines "meas tran d_$tag trig v(clock$copy) val=[expr {$vdd / 2}] td=$after rise=1\
                        targ v($node) val=[expr {$vdd / 2}] td=$after $direction=1"
                    lappend names d_$tag
                } else {
                    set check [format %.6gn [expr {[dict get $times t0] \
                        + (1 + $degrade) * [dict get $references d_$tag] * 1e9}]]
                    lappend lines "meas tran v_$tag find v($node) at=$check" \
                        "meas tran x_$tag $extreme v($node) from=$check to=[format %.6g $end]n"
                    lappend names v_$tag x_$tag
                }
                lappend lines "meas tran e_$tag find v($node) at=[format %.6g [expr {$end - 0.001}]]n"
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
                set pass 1
                foreach pin [dict get $search outputs] {
                    set tag [string tolower ${copy}_$pin]
                    set last [dict get $results e_$tag]
                    if {$step eq "reference"} {
                        dict set references d_$tag [dict get $results d_$tag]
                        set pass [expr {$pass && [char::works [dict get $search level] $vdd $last $last $last]}]
                    } else {
                        set pass [expr {$pass && [char::works [dict get $search level] $vdd \
                            [dict get $results v_$tag] [dict get $results x_$tag] $last]}]
                    }
                }
                lappend passes $pass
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
# works and whether Q ends at the captured level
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
                set level [dict get $search level]
                set works 1
                set ends 1
                foreach pin [dict get $search outputs] {
                    set tag [string tolower ${copy}_$pin]
                    set last [dict get $results e_$tag]
                    set works [expr {$works && [char::works $level $vdd [dict get $results v_$tag] \
                        [dict get $results x_$tag] $last]}]
                    set ends [expr {$ends && abs($last - $level * $vdd) < 0.5 * $vdd}]
                }
                lappend row [list $works $ends]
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

# Least high and low clock widths: for each, the greatest width that either captured level
# needs
proc char::pulse_widths {searches values} {
    set result {}
    foreach search $searches value $values {
        set check [dict get $search check]
        if {![dict exists $result $check] || $value > [dict get $result $check]} {
            dict set result $check $value
        }
    }
    foreach check {high low} {
        if {![dict exists $result $check]} {
            error "no $check pulse search"
        }
    }
    return $result
}
