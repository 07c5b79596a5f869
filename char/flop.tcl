# Flip-flops

namespace eval char {
    # Transitions of the setup, hold and pulse width searches in ns, the same for the clock
    # (index_1) and the data pin (index_2)
    variable constraint_slews {0.01 0.5 1.5}

    # Setup and hold are searched from -reach to +reach ns, pulse widths from 0 to reach, each
    # times the corner's slowness, down to a bracket of resolution ns
    variable reach 1.25
    variable resolution 0.002

    # Candidates of one search in each step
    variable candidates 1

    # Added to the working end of each search in ns, because a capture at the working end
    # itself failed once when simulated again with other edge times
    variable guard 0.002

    # A capture works while CLK-to-Q stays within this share of its delay with settled data
    variable degrade 0.1

    # Least time in ns, at the typical corner, for a latch to settle between preamble edges
    variable flop_step 0.3
}

# True for a cell described as a flip-flop
proc char::flop {cell} {
    set description [char::cell $cell]
    return [expr {[dict exists $description kind] && [dict get $description kind] eq "flop"}]
}

# Data pins of a flip-flop in the order of its bits
proc char::data_pins {cell} {
    return [dict values [dict get [char::cell $cell] bits]]
}

# Outputs of a flip-flop that follow the bit of one data pin
proc char::followers {cell pin} {
    set description [char::cell $cell]
    set result {}
    dict for {output bit} [dict get $description outputs] {
        if {![dict exists $description bits $bit]} {
            error "$cell: output $output follows $bit, which is no bit of the cell"
        }
        if {[dict get $description bits $bit] eq $pin} {
            lappend result $output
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

# Data levels of the other pins while one pin is measured: a rail partner at the complement
# of the pin's level, and every other pin low
proc char::others {cell pin level} {
    set rails [expr {[dict exists [char::cell $cell] rails] ? [dict get [char::cell $cell] rails] : {}}]
    set result {}
    foreach other [char::data_pins $cell] {
        if {$other eq $pin} continue
        set partner [lsearch -exact $rails $pin]
        set partner [expr {$partner < 0 ? "" : [lindex $rails [expr {$partner ^ 1}]]}]
        dict set result $other [expr {$other eq $partner ? !$level : 0}]
    }
    return $result
}

# Copies of the CLK-to-Q deck: each captures one valid data state after holding its
# complement, so every output switches. Each is a dict of data (the captured levels) and
# switching (output to rise or fall).
proc char::clock_copies {cell} {
    set description [char::cell $cell]
    set result {}
    foreach levels [char::valid $cell [char::data_pins $cell]] {
        set switching {}
        dict for {output bit} [dict get $description outputs] {
            set level [dict get $levels [dict get $description bits $bit]]
            dict set switching $output [expr {$level ? "rise" : "fall"}]
        }
        lappend result [list data $levels switching $switching]
    }
    return $result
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

# Edge times of the CLK-to-Q deck at one load, in ns: the clock falls, rises to capture the
# complement, falls, the data moves, and the clock rises at t0
proc char::clock_times {cell corner load} {
    variable preamble_at
    variable flop_step
    set step [expr {$flop_step * [dict get [char::corner $corner] slowness]}]
    set rise [expr {$preamble_at + $step}]
    set fall [expr {$rise + max($step, [char::settle_time $cell $corner $load])}]
    set data [expr {$fall + $step}]
    return [list rise $rise fall $fall data $data t0 [expr {$data + $step}]]
}

# End of a CLK-to-Q transient in ns
proc char::clock_end {cell corner slew load} {
    set slowness [dict get [char::corner $corner] slowness]
    set t0 [dict get [char::clock_times $cell $corner $load] t0]
    return [format %.4g [expr {$t0 + $slew / 0.6 + 0.7 * $slowness + [char::settle_time $cell $corner $load]}]]
}

# Clock, rising data and falling data waves of the CLK-to-Q deck at one point
proc char::clock_waves {cell corner slew load} {
    variable preamble_at
    variable edge
    set vdd [dict get [char::corner $corner] vdd]
    set times [char::clock_times $cell $corner $load]
    dict with times {}
    set clock [char::Points $vdd [list 0 1 $preamble_at 1 [expr {$preamble_at + $edge}] 0 \
        $rise 0 [expr {$rise + $edge}] 1 $fall 1 [expr {$fall + $edge}] 0 \
        $t0 0 [expr {$t0 + $slew / 0.6}] 1]]
    set up [char::Points $vdd [list 0 0 $data 0 [expr {$data + $edge}] 1]]
    set down [char::Points $vdd [list 0 1 $data 1 [expr {$data + $edge}] 0]]
    return [list clk $clock dup $up ddown $down]
}

# Deck that sweeps the CLK-to-Q table over clock slew and load, as table_deck does for the
# combinational arcs. Returns the deck text, its measures and the copies.
proc char::clock_deck {cell corner netlist {step ""}} {
    variable slews
    if {$step eq ""} {
        set step $char::step
    }
    set description [char::cell $cell]
    set loads [dict get $description loads]
    set clock [dict get $description clock]
    set vdd [dict get [char::corner $corner] vdd]
    set ports [char::ports $netlist $cell]
    set copies [char::clock_copies $cell]

    set lines [char::Header "$cell, $clock arc ($clock rise), $corner" $cell $corner $netlist]
    lappend lines ".param load=[lindex $loads 0]p"
    dict for {source points} [char::clock_waves $cell $corner [lindex $slews 0] [lindex $loads 0]] {
        lappend lines "v$source $source 0 pwl($points)"
    }

    # Copies, each on its own supply, every output loaded
    set measures {}
    set index 0
    foreach copy $copies {
        set nodes [dict create $clock clk]
        dict for {pin level} [dict get $copy data] {
            dict set nodes $pin [expr {$level ? "dup" : "ddown"}]
        }
        lappend lines "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $nodes]
        dict for {output direction} [dict get $copy switching] {
            set node [string tolower o${index}_$output]
            set tag [string tolower ${index}_$output]
            lappend lines "c$node $node 0 {load}"
            lappend measures [list d_$tag $index $output delay \
                "trig v(clk) val=HALF td=T0 rise=1 targ v($node) val=HALF td=T0 $direction=1"]
            if {$direction eq "rise"} {
                lappend measures [list s_$tag $index $output slew \
                    "trig v($node) val=LOW td=T0 rise=1 targ v($node) val=HIGH td=T0 rise=1"]
            } else {
                lappend measures [list s_$tag $index $output slew \
                    "trig v($node) val=HIGH td=T0 fall=1 targ v($node) val=LOW td=T0 fall=1"]
            }
        }
        lappend measures [list q_$index $index "" charge "integ i(vp$index) from=T0 to=END"]
        incr index
    }

    # One transient for each point of the table
    set levels [list HALF [expr {$vdd / 2}] LOW [expr {0.2 * $vdd}] HIGH [expr {0.8 * $vdd}]]
    lappend lines ".control" "set num_threads=1"
    foreach load $loads {
        lappend lines "alterparam load=${load}p" "reset"
        set t0 [format %.6gn [dict get [char::clock_times $cell $corner $load] t0]]
        foreach slew $slews {
            dict for {source points} [char::clock_waves $cell $corner $slew $load] {
                lappend lines "alter @v$source\[pwl\] = \[ $points \]"
            }
            set end [char::clock_end $cell $corner $slew $load]
            lappend lines "echo @point $slew $load" "tran 1p ${end}n 0 ${step}n"
            foreach measure $measures {
                lassign $measure label copy output what text
                lappend lines "meas tran $label [string map [concat $levels [list T0 $t0 END ${end}n]] $text]"
            }
            lappend lines "echo @end $slew $load"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n [lmap measure $measures {lrange $measure 0 3}] $copies]
}

# CLK-to-Q tables: a dict of {output direction} to delay, slew and energy tables over clock
# slew and load, in ns and pJ, each at the slowest copy that switches the output that way
proc char::clock_tables {cell corner copies results leakage} {
    variable slews
    set loads [dict get [char::cell $cell] loads]
    set vdd [dict get [char::corner $corner] vdd]
    set arcs {}
    set index 0
    foreach copy $copies {
        dict for {output direction} [dict get $copy switching] {
            dict lappend arcs [list $output $direction] $index
        }
        incr index
    }
    set tables {}
    dict for {arc candidates} $arcs {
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
                set window [expr {([char::clock_end $cell $corner $input $load] \
                    - [dict get [char::clock_times $cell $corner $load] t0]) * 1e-9}]
                set supplied [expr {-$vdd * [dict get $values q_$copy]}]
                set leaked [expr {$leakage * 1e-9 * $window}]
                set charged [expr {$rising * $load * 1e-12 * $vdd * $vdd}]
                lappend energy_row [expr {($supplied - $charged - $leaked) * 1e12}]
            }
            lappend delay $delay_row
            lappend slew $slew_row
            lappend energy $energy_row
        }
        dict set tables [list $output $direction] [list delay $delay slew $slew energy $energy]
    }
    return $tables
}

# Deck for pin capacitance and the energy of pins that switch no output. The clock's copy
# captures its data first and then rises at 1 ns and falls at 3 ns with the data unchanged.
# Each data pin's copy holds the clock low and moves at 1 ns and 3 ns.
proc char::flop_pins_deck {cell corner netlist} {
    variable pin_slew
    set description [char::cell $cell]
    set clock [dict get $description clock]
    set ports [char::ports $netlist $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set ramp [expr {$pin_slew / 0.6}]
    set lines [char::Header "$cell, pin capacitance, $corner" $cell $corner $netlist]
    lappend lines "vlow low 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)"

    set measures {}
    set index 0
    foreach pin [dict get $description inputs] {
        set node [string tolower p${index}_$pin]
        if {$pin eq $clock} {
            set first [lindex [char::data_pins $cell] 0]
            set nodes [dict merge [char::others $cell $first 0] [dict create $first 0]]
            set points [char::Points $vdd [list 0 1 0.2 1 0.25 0 0.5 0 0.55 1 0.75 1 0.8 0 \
                1 0 [expr {1 + $ramp}] 1 3 1 [expr {3 + $ramp}] 0]]
        } else {
            set nodes [dict merge [char::others $cell $pin 0] [dict create $clock low]]
            set points [char::Points $vdd [list 0 0 1 0 [expr {1 + $ramp}] 1 3 1 [expr {3 + $ramp}] 0]]
        }
        set nodes [dict map {name level} $nodes {
            expr {$level in {0 1} ? ($level ? "hi" : "0") : $level}
        }]
        dict set nodes $pin $node
        lappend lines "v$node $node 0 pwl($points)" \
            ".meas tran a_$node integ i(v$node) from=0.95n to=1.95n" \
            ".meas tran b_$node integ i(v$node) from=2.95n to=3.95n" \
            "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $nodes] \
            ".meas tran a_supply$index integ i(vp$index) from=0.95n to=1.95n" \
            ".meas tran b_supply$index integ i(vp$index) from=2.95n to=3.95n"
        lappend measures [list a_$node $pin rise] [list b_$node $pin fall]
        foreach output [dict keys [dict get $description outputs]] {
            set load [string tolower o${index}_$output]
            lappend lines "c$load $load 0 0.5f"
        }
        incr index
    }
    lappend lines ".control" "set num_threads=1" "echo @point pins" "tran 1p 4n 0 [set char::step]n" \
        "echo @end pins" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $measures]
}

# Every leakage state of a flip-flop: clock, data pins and stored bits, the bits of a pair
# complementary, as dicts of pin or bit to level
proc char::flop_states {cell} {
    set description [char::cell $cell]
    set bits [dict keys [dict get $description bits]]
    set pairs {}
    if {[dict exists $description rails]} {
        foreach {true false} [dict get $description rails] {
            lappend pairs [char::Bit $cell $true] [char::Bit $cell $false]
        }
    }
    set states {}
    foreach stored [char::combinations $bits] {
        set ok 1
        foreach {true false} $pairs {
            if {[dict get $stored $true] == [dict get $stored $false]} {set ok 0}
        }
        if {!$ok} continue
        foreach inputs [char::combinations [dict get $description inputs]] {
            lappend states [dict merge $inputs $stored]
        }
    }
    return $states
}

# The bit that a data pin writes
proc char::Bit {cell pin} {
    dict for {bit data} [dict get [char::cell $cell] bits] {
        if {$data eq $pin} {
            return $bit
        }
    }
    error "$cell: $pin writes no bit"
}

# Deck for the leakage of flip-flop states, numbered from first. Each copy captures its bits
# at a clock rise, takes the clock and data levels of its state, and its supply current is
# averaged from 0.9 to 1 us with Gear integration. The nodes between off devices of a stack
# settle by leakage alone, and 5 ns after the last edge the kit register still drew 4 nA at
# tt_025C_1v80 against some 50 pA at 1 us.
proc char::flop_leakage_deck {cell corner netlist states first} {
    set description [char::cell $cell]
    set clock [dict get $description clock]
    set ports [char::ports $netlist $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set lines [char::Header "$cell, leakage, $corner" $cell $corner $netlist]
    lappend lines ".option method=gear" \
        "vhold hold 0 pwl([char::Points $vdd {0 1 0.2 1 0.25 0 0.5 0 0.55 1}])" \
        "vdrop drop 0 pwl([char::Points $vdd {0 1 0.2 1 0.25 0 0.5 0 0.55 1 0.8 1 0.85 0}])" \
        "vup up 0 pwl([char::Points $vdd {0 0 1.1 0 1.15 1}])" \
        "vdown down 0 pwl([char::Points $vdd {0 1 1.1 1 1.15 0}])"
    set measures {}
    set commands {}
    set index $first
    foreach levels $states {
        set nodes [dict create $clock [expr {[dict get $levels $clock] ? "hold" : "drop"}]]
        foreach pin [char::data_pins $cell] {
            set stored [dict get $levels [char::Bit $cell $pin]]
            set final [dict get $levels $pin]
            dict set nodes $pin [expr {$stored == $final ? ($final ? "hi" : "0") : ($final ? "up" : "down")}]
        }
        lappend lines "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $nodes]
        lappend commands "meas tran l_$index avg i(vp$index) from=0.9u to=1u"
        lappend measures [list l_$index $levels]
        incr index
    }
    lappend lines ".control" "set num_threads=1" "echo @point leakage" "tran 10p 1u 0 10n" \
        {*}$commands "echo @end leakage" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $measures]
}

# Liberty condition of a leakage state, each bit named by the first output that follows it
proc char::flop_when {cell levels} {
    set description [char::cell $cell]
    set named {}
    dict for {pin level} $levels {
        if {[dict exists $description bits $pin]} {
            set output ""
            dict for {name bit} [dict get $description outputs] {
                if {$bit eq $pin} {
                    set output $name
                    break
                }
            }
            if {$output eq ""} continue
            dict set named $output $level
        } else {
            dict set named $pin $level
        }
    }
    return [char::When $named]
}
