# NSD analysis

namespace eval nsd {
    variable cells {nsddl mux2i}
    variable phases {precharge evaluation discharge gap}
    variable cycles 64

    # Cycle timing in ns, and the input change after DIS rises
    variable period 10.0
    variable dis_rise 5.0
    variable clock_to_q 0.3
    variable edge 0.06
}

# Return the 64 states of a de Bruijn order over the eight (A, B, S) states, so the
# cyclic sequence holds every ordered pair exactly once
proc nsd::states {} {
    set order {}
    set word [lrepeat 3 0]
    nsd::Lyndon 1 1 word order
    return $order
}

proc nsd::Lyndon {t p wordName orderName} {
    upvar 1 $wordName word $orderName order
    if {$t > 2} {
        if {2 % $p == 0} {
            lappend order {*}[lrange $word 1 $p]
        }
        return
    }
    lset word $t [lindex $word [expr {$t - $p}]]
    nsd::Lyndon [expr {$t + 1}] $p word order
    for {set symbol [expr {[lindex $word [expr {$t - $p}]] + 1}]} {$symbol < 8} {incr symbol} {
        lset word $t $symbol
        nsd::Lyndon [expr {$t + 1}] $t word order
    }
}

# Split a state into its A, B and S bits
proc nsd::bits {state} {
    return [list [expr {($state >> 2) & 1}] [expr {($state >> 1) & 1}] [expr {$state & 1}]]
}

# Return the mux output Y = S ? B : A of a state
proc nsd::output {state} {
    lassign [nsd::bits $state] a b s
    return [expr {$s ? $b : $a}]
}

# Return the state evaluated in cycle k; cycles 0 to 65 wrap round the 64 states
proc nsd::state {cycle} {
    variable cycles
    return [lindex [nsd::states] [expr {$cycle % $cycles}]]
}

# Write the PWL sources of the six input rails, in ngspice syntax
proc nsd::stimulus {} {
    variable cycles
    variable period
    variable dis_rise
    variable clock_to_q
    variable edge

    set lines {}
    foreach {name bit sense} {a_t 0 1 a_f 0 0 b_t 1 1 b_f 1 0 s_t 2 1 s_f 2 0} {
        set level [expr {[lindex [nsd::bits [nsd::state 0]] $bit] == $sense}]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]

        # Change the state in each cycle's discharge, one register delay after DIS rises
        for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
            set next [expr {[lindex [nsd::bits [nsd::state [expr {$cycle + 1}]]] $bit] == $sense}]
            if {$next == $level} {
                continue
            }
            set start [expr {$cycle * $period + $dis_rise + $clock_to_q}]
            lappend points [format %.2fn $start] [expr {$level ? "{vdd}" : 0}]
            lappend points [format %.2fn [expr {$start + $edge}]] [expr {$next ? "{vdd}" : 0}]
            set level $next
        }

        set line "v$name $name 0 pwl("
        set width [string length $line]
        foreach {time value} $points {
            set point "$time $value"
            if {$width + [string length $point] > 90} {
                lappend lines [string trimright $line]
                set line "+ "
                set width 2
            }
            append line "$point "
            incr width [expr {[string length $point] + 1}]
        }
        lappend lines "[string trimright $line])"
    }
    return [join $lines \n]
}

# Rewrite the stimulus section of the deck
proc nsd::write_stimulus {deck} {
    set begin "* stimulus, written by benches/nsd.tcl stimulus"
    set end "* end of stimulus"
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$deck: no stimulus section between \"$begin\" and \"$end\""
    }
    set text "[string range $text 0 [expr {$first + [string length $begin]}]][nsd::stimulus]\n[string range $text $last end]"
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
}

# Read the energies file that the deck writes; every cell, cycle and phase must be there once
proc nsd::load {path} {
    variable cells
    variable phases
    variable cycles

    if {![file exists $path]} {
        error "energies file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set data [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set value [lindex $fields end]
        set key [lrange $fields 0 end-1]
        set known [expr {
            ([lindex $fields 0] eq "vdd" && [llength $fields] == 2) ||
            ([lindex $fields 0] in {energy level} && [llength $fields] == 5
             && [string is integer -strict [lindex $fields 2]])
        }]
        if {!$known || ![regexp $number $value]} {
            error "$path line $count is garbled: $line"
        }
        if {[dict exists $data {*}$key]} {
            error "$path line $count repeats [lrange $fields 0 end-1]"
        }
        dict set data {*}$key $value
    }
    if {[dict size $data] == 0} {
        error "energies file $path is empty"
    }
    if {![dict exists $data vdd]} {
        error "$path has no vdd line"
    }

    # Check that every figure the analysis uses is present
    set nodes {nsddl {y_t y_f} mux2i {y}}
    foreach cell $cells {
        for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
            foreach phase $phases {
                if {![dict exists $data energy $cell $cycle $phase]} {
                    error "$path: $cell cycle $cycle has no $phase energy"
                }
            }
            foreach node [dict get $nodes $cell] {
                if {![dict exists $data level $cell $cycle $node]} {
                    error "$path: $cell cycle $cycle has no level of $node"
                }
            }
        }
    }
    return $data
}

# Return Emax, Emin, Eav, delta, sigma and NSD of a list of energies, with delta and NSD in
# percent. Delta is (Emax - Emin) over the extreme of larger magnitude, the form that gives
# both columns of Table II of the paper; sigma is the standard deviation of the whole set.
proc nsd::statistics {energies} {
    set count [llength $energies]
    if {$count < 2} {
        error "statistics need at least two energies, got $count"
    }
    set greatest [lindex $energies 0]
    set least $greatest
    set sum 0.0
    foreach energy $energies {
        if {![string is double -strict $energy]} {
            error "energy \"$energy\" is not a number"
        }
        if {$energy > $greatest} {
            set greatest $energy
        }
        if {$energy < $least} {
            set least $energy
        }
        set sum [expr {$sum + $energy}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach energy $energies {
        set squares [expr {$squares + ($energy - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / $count)}]
    if {$mean == 0} {
        error "the mean energy is zero, so NSD is undefined"
    }
    set extreme [expr {abs($greatest) >= abs($least) ? $greatest : $least}]
    return [dict create emax $greatest emin $least eav $mean \
        delta [expr {100.0 * ($greatest - $least) / $extreme}] sigma $sigma \
        nsd [expr {100.0 * $sigma / $mean}]]
}

# Check each cycle's outputs against the state it evaluates
proc nsd::check_levels {data} {
    variable cycles
    set vdd [dict get $data vdd]
    set half [expr {$vdd / 2.0}]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set state [nsd::state $cycle]
        set y [nsd::output $state]
        set expected [dict create nsddl [list y_t $y y_f [expr {!$y}]] mux2i [list y [expr {!$y}]]]
        dict for {cell nodes} $expected {
            foreach {node level} $nodes {
                set volts [dict get $data level $cell $cycle $node]
                if {($volts > $half) != $level} {
                    error "$cell cycle $cycle: [string toupper $node] is $volts V at the end\
                        of evaluation, where (A, B, S) = ([join [nsd::bits $state] {, }]) gives $level"
                }
            }
        }
    }
}

# Return the energy of one cell in one cycle, summed over its phases
proc nsd::cycle_energy {data cell cycle} {
    variable phases
    set sum 0.0
    foreach phase $phases {
        set sum [expr {$sum + [dict get $data energy $cell $cycle $phase]}]
    }
    return $sum
}

# Return the mean evaluation energy of the NSDDL mux in cycles where Y_F rises, less that where
# Y_T rises, over VDD squared, in fF
proc nsd::rail_imbalance {data} {
    variable cycles
    set sums {0.0 0.0}
    set counts {0 0}
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set rail [expr {[nsd::output [nsd::state $cycle]] ? 0 : 1}]
        lset sums $rail [expr {[lindex $sums $rail] + [dict get $data energy nsddl $cycle evaluation]}]
        lset counts $rail [expr {[lindex $counts $rail] + 1}]
    }
    if {0 in $counts} {
        error "rail imbalance needs cycles where each rail rises"
    }
    lassign $sums true false
    lassign $counts true_count false_count
    set vdd [dict get $data vdd]
    return [expr {($false / $false_count - $true / $true_count) / $vdd ** 2 * 1e15}]
}

# Print the cycle energies and every figure of the study
proc nsd::report {data} {
    variable cells
    variable phases
    variable cycles

    nsd::check_levels $data

    puts "cycle  state -> next    nsddl fJ    mux2i fJ"
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        puts [format "%5d  %5s -> %-5s %10.4f  %10.4f" $cycle \
            [join [nsd::bits [nsd::state $cycle]] ""] [join [nsd::bits [nsd::state [expr {$cycle + 1}]]] ""] \
            [expr {[nsd::cycle_energy $data nsddl $cycle] * 1e15}] \
            [expr {[nsd::cycle_energy $data mux2i $cycle] * 1e15}]]
    }

    set figures [dict create]
    foreach cell $cells {
        set energies {}
        for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
            lappend energies [expr {[nsd::cycle_energy $data $cell $cycle] * 1e15}]
        }
        set statistics [nsd::statistics $energies]
        dict set figures $cell $statistics
        foreach {name unit} {emax fj emin fj eav fj delta pct sigma fj nsd pct} {
            puts [format "%s_%s_%s = %.6g" $cell $name $unit [dict get $statistics $name]]
        }
        foreach phase $phases {
            set energies {}
            for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
                lappend energies [expr {[dict get $data energy $cell $cycle $phase] * 1e15}]
            }
            puts [format "%s_%s_nsd_pct = %.6g" $cell $phase [dict get [nsd::statistics $energies] nsd]]
        }
    }

    set ratio [expr {abs([dict get $figures nsddl nsd]) / abs([dict get $figures mux2i nsd])}]
    puts [format "nsd_ratio = %.6g" $ratio]
    puts [format "rail_imbalance_ff = %.6g" [nsd::rail_imbalance $data]]
}

# Stimulus writer, or the analysis of one run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "stimulus"} {
        nsd::write_stimulus [file join [file dirname [info script]] nsd.sp]
        exit 0
    }
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) energies.txt]
    } else {
        puts stderr "usage: tclsh benches/nsd.tcl \[stimulus | ENERGIES\], or with SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {nsd::report [nsd::load $path]} message]} {
        puts stderr "NSD analysis failed: $message"
        exit 1
    }
}
