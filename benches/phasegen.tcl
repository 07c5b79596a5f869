# Phase generator analysis

source [file join [file dirname [file normalize [info script]]] waveforms.tcl]

namespace eval phasegen {
    variable columns {time clk reset_b pre dis kit_pre kit_dis vdd supply_current kit_supply_current}

    # Levels of each state, the output that the step into it moves and the one that must hold
    variable levels {
        00 {pre 0 dis 0 moving pre held dis}
        01 {pre 1 dis 0 moving pre held dis}
        11 {pre 1 dis 1 moving dis held pre}
        10 {pre 1 dis 0 moving dis held pre}
    }
    variable order {00 01 11 10}

    # Two whole counter cycles at least, and each output within 10% of VDD of its rail at the
    # end of every state
    variable least_states 8
    variable tolerance 0.1
}

# Read the waveform file that the deck writes, and its supply level
proc phasegen::load {path} {
    variable columns
    set data [waveforms::load $path [lrange $columns 1 end]]
    set table [dict get $data table]
    set rows [dict get $data rows]
    set vdd [lindex [dict get $table vdd] 0]
    if {$vdd <= 0} {
        error "$path line [lindex $rows 0]: VDD is $vdd V"
    }
    return [dict replace $data vdd $vdd]
}

# Return the times and values of a waveform from one time to another, its ends included
proc phasegen::window {times values start stop} {
    set first [expr {[waveforms::index $times $start] + 1}]
    set last [waveforms::index $times $stop]
    set inner_times [lrange $times $first $last]
    set inner_values [lrange $values $first $last]
    if {[lindex $inner_times end] == $stop} {
        set inner_times [lrange $inner_times 0 end-1]
        set inner_values [lrange $inner_values 0 end-1]
    }
    return [list [list $start {*}$inner_times $stop] \
        [list [waveforms::value_at $times $values $start] {*}$inner_values [waveforms::value_at $times $values $stop]]]
}

# Return the file line of the last sample at or before a time
proc phasegen::line_at {data time} {
    set index [expr {max(0, [waveforms::index [dict get $data table time] $time])}]
    return [lindex [dict get $data rows] $index]
}

# Return the time at which RESET_B last rises through half of VDD, after which it stays high
proc phasegen::release {data} {
    set path [dict get $data path]
    set table [dict get $data table]
    set half [expr {[dict get $data vdd] / 2.0}]
    set rises [waveforms::crossings [dict get $table time] [dict get $table reset_b] $half rise]
    if {[llength $rises] == 0} {
        error "$path: RESET_B never rises through half of VDD, so the counter is never released from reset"
    }
    set release [lindex $rises end]
    if {[lindex [dict get $table reset_b] end] < $half} {
        error "$path line [lindex [dict get $data rows] end]: RESET_B is low again at the end of the run"
    }
    return $release
}

# Return the states after reset, each as a dict of count, state code, start and stop. Count 0
# is the reset state up to the first CLK rise, and each later state runs from the CLK rise
# that enters it to the next one.
proc phasegen::states {data} {
    variable order
    variable least_states

    set path [dict get $data path]
    set table [dict get $data table]
    set release [phasegen::release $data]
    set rises {}
    foreach rise [waveforms::crossings [dict get $table time] [dict get $table clk] \
            [expr {[dict get $data vdd] / 2.0}] rise] {
        if {$rise > $release} {
            lappend rises $rise
        }
    }
    set count [expr {[llength $rises] - 1}]
    if {$count < $least_states} {
        error [format "%s: RESET_B rises at %.3f ns and CLK rises then close %d states,\
            fewer than the %d needed" $path [expr {$release * 1e9}] [expr {max(0, $count)}] $least_states]
    }

    set found [list [dict create count 0 code 00 start $release stop [lindex $rises 0]]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend found [dict create count $index code [lindex $order [expr {$index % 4}]] \
            start [lindex $rises [expr {$index - 1}]] stop [lindex $rises $index]]
    }
    return $found
}

# Check that both outputs of one counter are at their state's rails at the end of every
# state; side is "" for burail_phasegen_1 and "kit_" for the kit counter
proc phasegen::check_sequence {data states side} {
    variable levels
    variable tolerance

    set path [dict get $data path]
    set table [dict get $data table]
    set vdd [dict get $data vdd]
    foreach state $states {
        dict with state {}
        foreach output {pre dis} {
            set expected [expr {[dict get $levels $code $output] * $vdd}]
            set volts [waveforms::value_at [dict get $table time] [dict get $table $side$output] $stop]
            if {abs($volts - $expected) > $tolerance * $vdd} {
                error [format "%s line %d: %s is %.3f V at the end of state %d (Q1 Q0 = %s, CLK rise\
                    at %.3f ns), not within %g%% of VDD of %g V, so the counter does not count right" \
                    $path [phasegen::line_at $data $stop] [string toupper $side$output] $volts $count \
                    $code [expr {$stop * 1e9}] [expr {$tolerance * 100}] $expected]
            }
        }
    }
}

# Return the largest excursion of the held output from its rail in one state, from the CLK
# rise that enters it to the next, in percent of VDD, as a dict of pct, output and time
proc phasegen::excursion {data state side} {
    variable levels

    set table [dict get $data table]
    set vdd [dict get $data vdd]
    dict with state {}
    set held [dict get $levels $code held]
    set rail [expr {[dict get $levels $code $held] * $vdd}]
    lassign [phasegen::window [dict get $table time] [dict get $table $side$held] $start $stop] moments values
    set worst [dict create pct -1.0]
    foreach moment $moments value $values {
        set pct [expr {100.0 * abs($value - $rail) / $vdd}]
        if {$pct > [dict get $worst pct]} {
            set worst [dict create pct $pct output $side$held time $moment]
        }
    }
    return $worst
}

# Return the largest excursion over every state entered by a CLK rise, with its state's count
proc phasegen::glitch {data states side} {
    set worst [dict create pct -1.0]
    foreach state [lrange $states 1 end] {
        set found [phasegen::excursion $data $state $side]
        if {[dict get $found pct] > [dict get $worst pct]} {
            set worst [dict merge $found [dict create count [dict get $state count]]]
        }
    }
    return $worst
}

# Return the mean delay from the CLK rise at 50% of VDD to the moving output at 50% of VDD,
# in ps, for each of PRE and DIS rising and falling
proc phasegen::delays {data states side} {
    variable levels

    set path [dict get $data path]
    set table [dict get $data table]
    set times [dict get $table time]
    set half [expr {[dict get $data vdd] / 2.0}]
    set found [dict create]
    foreach state [lrange $states 1 end] {
        dict with state {}
        set moving [dict get $levels $code moving]
        set direction [expr {[dict get $levels $code $moving] ? "rise" : "fall"}]
        lassign [phasegen::window $times [dict get $table $side$moving] $start $stop] moments values
        set passes [waveforms::crossings $moments $values $half $direction]
        if {[llength $passes] == 0} {
            error [format "%s line %d: %s does not %s through half of VDD in state %d (Q1 Q0 = %s)" \
                $path [phasegen::line_at $data $start] [string toupper $side$moving] $direction $count $code]
        }
        dict lappend found ${moving}_$direction [expr {([lindex $passes 0] - $start) * 1e12}]
    }
    set means [dict create]
    foreach edge {pre_rise pre_fall dis_rise dis_fall} {
        set sum 0.0
        foreach delay [dict get $found $edge] {
            set sum [expr {$sum + $delay}]
        }
        dict set means $edge [expr {$sum / [llength [dict get $found $edge]]}]
    }
    return $means
}

# Return the supply energy per CLK period in fJ, over the whole counter cycles after reset
proc phasegen::energy {data states side} {
    set table [dict get $data table]
    set times [dict get $table time]
    set periods [expr {([llength $states] - 1) / 4 * 4}]
    set start [dict get [lindex $states 1] start]
    set stop [dict get [lindex $states $periods] stop]
    lassign [phasegen::window $times [dict get $table vdd] $start $stop] moments volts
    lassign [phasegen::window $times [dict get $table ${side}supply_current] $start $stop] moments amperes
    set sum 0.0
    set then ""
    foreach moment $moments volt $volts ampere $amperes {
        set power [expr {$volt * $ampere}]
        if {$then ne ""} {
            set sum [expr {$sum + 0.5 * ($power + $before) * ($moment - $then)}]
        }
        set then $moment
        set before $power
    }
    return [expr {$sum / $periods * 1e15}]
}

# Return every figure of both counters, in the order printed
proc phasegen::figures {data} {
    set states [phasegen::states $data]
    foreach side {"" kit_} {
        phasegen::check_sequence $data $states $side
    }
    set figures [dict create]
    foreach side {"" kit_} {
        dict set figures ${side}glitch_pct [dict get [phasegen::glitch $data $states $side] pct]
    }
    foreach side {"" kit_} {
        set delays [phasegen::delays $data $states $side]
        foreach edge {pre_rise pre_fall dis_rise dis_fall} {
            dict set figures ${side}delay_clk_${edge}_ps [dict get $delays $edge]
        }
    }
    foreach side {"" kit_} {
        dict set figures ${side}energy_per_clk_fj [phasegen::energy $data $states $side]
    }
    return $figures
}

# Print each state's excursion and every figure; only the figures hold an equals sign
proc phasegen::report {data} {
    variable levels

    set states [phasegen::states $data]
    set figures [phasegen::figures $data]
    set table [dict get $data table]
    set vdd [dict get $data vdd]
    puts [format "VDD %.3f V, RESET_B released at %.3f ns, %d states after reset" \
        $vdd [expr {[dict get [lindex $states 0] start] * 1e9}] [expr {[llength $states] - 1}]]
    puts "state  Q1 Q0  CLK rise ns  held  excursion % of VDD  at ns    kit excursion % of VDD  at ns"
    foreach state [lrange $states 1 end] {
        set excursions {}
        foreach side {"" kit_} {
            set worst [phasegen::excursion $data $state $side]
            lappend excursions [dict get $worst pct] [expr {[dict get $worst time] * 1e9}]
        }
        dict with state {}
        puts [format "%5d  %s %s  %11.3f  %-4s  %18.3f  %6.3f  %22.3f  %6.3f" $count [string index $code 0] \
            [string index $code 1] [expr {$start * 1e9}] [string toupper [dict get $levels $code held]] {*}$excursions]
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Analysis of one run: the file named, or waveforms.txt in the run folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) waveforms.txt]
    } else {
        puts stderr "usage: tclsh benches/phasegen.tcl WAVEFORMS, or with SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {phasegen::report [phasegen::load $path]} message]} {
        puts stderr "phase generator analysis failed: $message"
        exit 1
    }
}
