# Phase generator analysis tests

source [file join $root benches phasegen.tcl]

# Synthetic waveforms on a 10 ps grid, timed as the bench: CLK rises from 1 ns every 2.5 ns
# with 60 ps edges, RESET_B rises at 5.2 ns, and each output of both counters passes 50% of
# VDD a fixed delay after the CLK rise at 50%, with a 50 ps edge. Each supply draws a fixed
# current. Options change the run's end, the release, stuck outputs and bumps.
namespace eval synthetic {
    variable vdd 1.8
    variable step 10e-12
    variable delays {pre_rise 200 pre_fall 150 dis_rise 250 dis_fall 180}
    variable currents {supply_current 1e-3 kit_supply_current 2e-3}
}

# Return a ramp from 0 to 1 that passes 0.5 at a time, over an edge
proc synthetic::ramp {time middle edge} {
    return [expr {min(1.0, max(0.0, ($time - $middle) / $edge + 0.5))}]
}

# Return the columns of a run as a dict of lists. Bumps are {OUTPUT COUNT OFFSET PERCENT}:
# a triangle 60 ps wide at its foot, whose tip lies OFFSET ns after the CLK rise that enters
# state COUNT and PERCENT of VDD away from the level the output has there, toward the
# other rail.
proc synthetic::waves {args} {
    variable vdd
    variable step
    variable delays
    variable currents
    set options [dict merge {-stop 37e-9 -release 5.2e-9 -stuck {} -bumps {}} $args]
    set release [dict get $options -release]
    set stop [dict get $options -stop]

    # CLK rises after the release, at 50%, and each output's edges
    set rises {}
    for {set start 1e-9} {$start < $stop} {set start [expr {$start + 2.5e-9}]} {
        if {$start > $release} {
            lappend rises [expr {$start + 30e-12}]
        }
    }
    set edges {pre {} dis {}}
    set before {0 0}
    set count 0
    foreach rise $rises {
        incr count
        set code [lindex $phasegen::order [expr {$count % 4}]]
        foreach output {pre dis} old $before {
            set new [dict get $phasegen::levels $code $output]
            if {$new != $old} {
                set direction [expr {$new ? "rise" : "fall"}]
                dict lappend edges $output [list [expr {$rise + [dict get $delays ${output}_$direction] * 1e-12}] $new]
            }
        }
        set before [list [dict get $phasegen::levels $code pre] [dict get $phasegen::levels $code dis]]
    }

    set columns [dict create]
    set total [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $total} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time - 1e-9 + 100 * 2.5e-9, 2.5e-9)}]
        set clk [expr {$time < 1e-9 ? 0.0 : [synthetic::ramp $phase 30e-12 60e-12] - [synthetic::ramp $phase 1280e-12 60e-12]}]
        dict lappend columns time $time
        dict lappend columns clk [expr {$clk * $vdd}]
        dict lappend columns reset_b [expr {[synthetic::ramp $time [expr {$release + 30e-12}] 60e-12] * $vdd}]
        foreach output {pre dis} {
            set level 0.0
            foreach edge [dict get $edges $output] {
                lassign $edge moment new
                set part [synthetic::ramp $time $moment 50e-12]
                set level [expr {$new ? $level + $part : $level - $part}]
            }
            set volts [expr {max(0.0, min(1.0, $level)) * $vdd}]
            foreach side {"" kit_} {
                set name $side$output
                dict lappend columns $name [expr {$name in [dict get $options -stuck] ? 0.0 : $volts}]
            }
        }
        dict lappend columns vdd $vdd
        dict for {name ampere} $currents {
            dict lappend columns $name $ampere
        }
    }

    # Bumps
    foreach bump [dict get $options -bumps] {
        lassign $bump output count offset percent
        set tip [expr {int(round(([lindex $rises [expr {$count - 1}]] + $offset * 1e-9) / $step))}]
        set values [dict get $columns $output]
        set sign [expr {[lindex $values $tip] > $vdd / 2 ? -1 : 1}]
        for {set index -3} {$index <= 3} {incr index} {
            set at [expr {$tip + $index}]
            lset values $at [expr {[lindex $values $at] + $sign * $percent / 100.0 * $vdd * (1 - abs($index) / 3.0)}]
        }
        dict set columns $output $values
    }
    return $columns
}

# Write columns as wrdata does, and return the file's path
proc synthetic::write {columns {name waveforms.txt}} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts $out " [join [dict keys $columns] {  }]"
    set lists [dict values $columns]
    set count [llength [lindex $lists 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach list $lists {
            lappend row [format %.10e [lindex $list $index]]
        }
        puts $out " [join $row {  }]"
    }
    close $out
    return $path
}

# Return the figures of a synthetic run, rounded
proc synthetic::figures {args} {
    set figures [phasegen::figures [phasegen::load [synthetic::write [synthetic::waves {*}$args]]]]
    return [dict map {name value} $figures {format %.3f $value}]
}

# Write a text file, and return its path
proc text_file {text {name waveforms.txt}} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Return the text of a clean synthetic run, computed once
proc clean_text {} {
    global clean_text
    if {![info exists clean_text]} {
        set in [open [synthetic::write [synthetic::waves] clean.txt]]
        set clean_text [read $in]
        close $in
    }
    return $clean_text
}

# Clean runs
test phasegen-clean {a clean run reads no excursion, the delays it was built with and the supply energy} -body {
    synthetic::figures
} -result {glitch_pct 0.000 kit_glitch_pct 0.000 delay_clk_pre_rise_ps 200.000 delay_clk_pre_fall_ps 150.000\
delay_clk_dis_rise_ps 250.000 delay_clk_dis_fall_ps 180.000 kit_delay_clk_pre_rise_ps 200.000\
kit_delay_clk_pre_fall_ps 150.000 kit_delay_clk_dis_rise_ps 250.000 kit_delay_clk_dis_fall_ps 180.000\
energy_per_clk_fj 4500.000 kit_energy_per_clk_fj 9000.000}

test phasegen-states {twelve states follow the release, each from one CLK rise to the next} -body {
    set states [phasegen::states [phasegen::load [text_file [clean_text]]]]
    list [llength $states] [lmap state $states {dict get $state code}] \
        [format %.3f [expr {[dict get [lindex $states 1] start] * 1e9}]] \
        [format %.3f [expr {[dict get [lindex $states end] stop] * 1e9}]]
} -result {13 {00 01 11 10 00 01 11 10 00 01 11 10 00} 6.030 36.030}

test phasegen-printed-names {the script prints every figure once as name = number, with its unit last} -body {
    text_file [clean_text]
    set names {}
    foreach line [split [exec tclsh [file join $root benches phasegen.tcl] [file join $scratch waveforms.txt]] \n] {
        if {[regexp {^(\w+) = [-+0-9.e]+$} $line -> name]} {
            lappend names $name
        } elseif {[string first = $line] >= 0} {
            lappend names "stray: $line"
        }
    }
    list [llength $names] [llength [lsort -unique $names]] [lsort -unique [lmap name $names {lindex [split $name _] end}]]
} -result {12 12 {fj pct ps}}

# Bumps either side of the limit
test phasegen-bump-over {a bump of 10.1% of VDD on the held DIS reads over 10} -body {
    set figures [synthetic::figures -bumps {{dis 5 1.25 10.1}}]
    list [dict get $figures glitch_pct] [expr {[dict get $figures glitch_pct] > 10}] [dict get $figures kit_glitch_pct]
} -result {10.100 1 0.000}

test phasegen-bump-under {a bump of 9.9% of VDD on the held DIS reads under 10} -body {
    set figures [synthetic::figures -bumps {{dis 5 1.25 9.9}}]
    list [dict get $figures glitch_pct] [expr {[dict get $figures glitch_pct] <= 10}]
} -result {9.900 1}

# The greatest of two unequal bumps, in both orders
test phasegen-largest-dis {7% on DIS in state 00 beats 4% on PRE in state 11} -body {
    set data [phasegen::load [synthetic::write [synthetic::waves -bumps {{pre 2 0.05 4} {dis 8 1.25 7}}]]]
    set worst [phasegen::glitch $data [phasegen::states $data] ""]
    list [format %.3f [dict get $worst pct]] [dict get $worst output] [dict get $worst count]
} -result {7.000 dis 8}

test phasegen-largest-pre {7% on PRE in state 11 beats 4% on DIS in state 00} -body {
    set data [phasegen::load [synthetic::write [synthetic::waves -bumps {{pre 2 0.05 7} {dis 8 1.25 4}}]]]
    set worst [phasegen::glitch $data [phasegen::states $data] ""]
    list [format %.3f [dict get $worst pct]] [dict get $worst output] [dict get $worst count]
} -result {7.000 pre 2}

test phasegen-largest-late {a bump just before the next CLK rise counts in its state} -body {
    dict get [synthetic::figures -bumps {{pre 3 2.4 6}}] glitch_pct
} -result 6.000

# Outputs that move, and the kit's own figure
test phasegen-moving-output {a bump on the output that moves in its state does not count} -body {
    set figures [synthetic::figures -bumps {{pre 1 1.25 30} {dis 2 1.25 30} {dis 3 1.25 30} {pre 4 1.25 30}}]
    list [dict get $figures glitch_pct] [dict get $figures kit_glitch_pct]
} -result {0.000 0.000}

test phasegen-kit-bump {a bump on the kit's DIS moves only kit_glitch_pct} -body {
    set figures [synthetic::figures -bumps {{kit_dis 1 1.25 12}}]
    list [dict get $figures glitch_pct] [dict get $figures kit_glitch_pct]
} -result {0.000 12.000}

# Wrong sequences
test phasegen-dis-stuck {a DIS that never rises fails at the end of the first state 11} -body {
    synthetic::figures -stuck dis
} -returnCodes error -match glob -result {*/waveforms.txt line *: DIS is 0.000 V at the end of state 2 (Q1 Q0 = 11, CLK rise at 11.030 ns)*does not count right}

test phasegen-not-counting {a counter that holds both outputs low fails} -body {
    synthetic::figures -stuck {kit_pre kit_dis}
} -returnCodes error -match glob -result {*line *: KIT_PRE is 0.000 V at the end of state 1 (Q1 Q0 = 01,*}

test phasegen-reset-state {a DIS high before the first CLK rise after reset fails} -body {
    set columns [synthetic::waves]
    set first [expr {int(round(5.5e-9 / $synthetic::step))}]
    set last [expr {int(round(6.1e-9 / $synthetic::step))}]
    dict set columns dis [lreplace [dict get $columns dis] $first $last {*}[lrepeat [expr {$last - $first + 1}] 1.8]]
    phasegen::figures [phasegen::load [synthetic::write $columns]]
} -returnCodes error -match glob -result {*: DIS is 1.800 V at the end of state 0 (Q1 Q0 = 00, CLK rise at 6.030 ns)*}

# Hold PRE at a share of VDD over the last 130 ps of state 3, where it is held high
proc pre_at_end {share} {
    set columns [synthetic::waves]
    set first [expr {int(round(13.40e-9 / $synthetic::step))}]
    set last [expr {int(round(13.53e-9 / $synthetic::step))}]
    dict set columns pre [lreplace [dict get $columns pre] $first $last \
        {*}[lrepeat [expr {$last - $first + 1}] [expr {$share * 1.8}]]]
    return [phasegen::figures [phasegen::load [synthetic::write $columns]]]
}

test phasegen-end-level-outside {PRE 11% of VDD below its rail at the end of a state fails} -body {
    pre_at_end 0.89
} -returnCodes error -match glob -result {*: PRE is 1.602 V at the end of state 3 (Q1 Q0 = 10,*}

test phasegen-end-level-inside {PRE 9% of VDD below its rail at the end of a state passes, as an excursion} -body {
    format %.3f [dict get [pre_at_end 0.91] glitch_pct]
} -result 9.000

test phasegen-energy-whole-cycles {the energy leaves out a ninth state that follows two whole cycles} -body {
    set columns [synthetic::waves -stop 28.6e-9]
    set first [expr {int(round(26.1e-9 / $synthetic::step))}]
    set currents [dict get $columns supply_current]
    dict set columns supply_current [lreplace $currents $first end {*}[lrepeat [expr {[llength $currents] - $first}] 1e-2]]
    set data [phasegen::load [synthetic::write $columns]]
    list [expr {[llength [phasegen::states $data]] - 1}] [format %.3f [phasegen::energy $data [phasegen::states $data] ""]]
} -result {9 4500.000}

test phasegen-too-few-states {seven states after reset are too few} -body {
    synthetic::figures -stop 24e-9
} -returnCodes error -match glob -result {*/waveforms.txt: RESET_B rises at 5.230 ns and CLK rises then close 7 states, fewer than the 8 needed}

test phasegen-eight-states {eight states after reset are enough} -body {
    dict get [synthetic::figures -stop 26.1e-9] glitch_pct
} -result 0.000

test phasegen-never-released {a RESET_B that never rises fails} -body {
    synthetic::figures -release 40e-9
} -returnCodes error -match glob -result {*: RESET_B never rises through half of VDD*}

# Broken files
test phasegen-missing-file {a missing waveform file fails} -body {
    phasegen::load [file join $scratch none.txt]
} -returnCodes error -match glob -result {waveform file */none.txt is missing}

test phasegen-empty-file {an empty waveform file fails} -body {
    phasegen::load [text_file "\n  \n"]
} -returnCodes error -match glob -result {waveform file */waveforms.txt is empty}

test phasegen-header-only {a file with a header and no data fails} -body {
    phasegen::load [text_file [lindex [split [clean_text] \n] 0]\n]
} -returnCodes error -match glob -result {waveform file */waveforms.txt holds 0 rows of data after its header}

test phasegen-garbled-number {a field that is no number names the file, line and column} -body {
    set lines [split [clean_text] \n]
    lset lines 100 [regsub {^(\s+\S+\s+\S+\s+)\S+} [lindex $lines 100] {\1 1.2e-0x4}]
    phasegen::load [text_file [join $lines \n]]
} -returnCodes error -match glob -result {*/waveforms.txt line 101 is garbled, "1.2e-0x4" in column reset_b is not a number}

test phasegen-garbled-fields {a row with a field missing names the file and line} -body {
    set lines [split [clean_text] \n]
    lset lines 2000 [lrange [lindex $lines 2000] 0 end-1]
    phasegen::load [text_file [join $lines \n]]
} -returnCodes error -match glob -result {*/waveforms.txt line 2001 is garbled, with 9 fields for 10 columns*}

test phasegen-time-back {a time that goes back names the file and line} -body {
    set lines [split [clean_text] \n]
    lset lines 50 [lindex $lines 40]
    phasegen::load [text_file [join $lines \n]]
} -returnCodes error -match glob -result {*/waveforms.txt line 51 is garbled, its time * s comes before * s}

test phasegen-missing-column {a file without the kit's supply current fails} -body {
    set columns [synthetic::waves -stop 3e-9]
    dict unset columns kit_supply_current
    phasegen::load [synthetic::write $columns]
} -returnCodes error -match glob -result {*/waveforms.txt line 1 has no column kit_supply_current (it has time, clk,*}

test phasegen-script-fails {the script exits non-zero and names the file on a broken file} -body {
    set path [text_file "" broken.txt]
    list [catch {exec tclsh [file join $root benches phasegen.tcl] $path} message] $message
} -match glob -result {1 {phase generator analysis failed: waveform file */broken.txt is empty*}}

# Second measurement in ngspice: tests/cases/phasegen_known.sp drives PRE, DIS and the kit's
# pair from ideal sources through RC, with an aggressor coupled onto a held output of each
# side, and charges a capacitor from each supply a known number of times
test phasegen-known-circuit {excursions, delays and energies of known capacitors} -body {
    set folder [file join $scratch known]
    file mkdir $folder
    file copy -force [file join $root tests cases phasegen_known.sp] [file join $folder deck.sp]
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.sp > run.log 2>&1} sh $folder
    set figures [phasegen::figures [phasegen::load [file join $folder waveforms.txt]]]

    set factor [expr {10.0 * (1 - exp(-0.1))}]
    set tau 100e-12
    set delay [expr {(70e-12 + $tau * log(2 * ($tau / 20e-12) * (exp(20e-12 / $tau) - 1))) * 1e12}]
    set expected [dict create glitch_pct [expr {20 * $factor}] kit_glitch_pct [expr {10 * $factor}] \
        energy_per_clk_fj [expr {100e-15 * 1.8 ** 2 / 4 * 1e15}] kit_energy_per_clk_fj [expr {50e-15 * 1.8 ** 2 * 1e15}]]
    foreach side {"" kit_} {
        foreach edge {pre_rise pre_fall dis_rise dis_fall} {
            dict set expected ${side}delay_clk_${edge}_ps $delay
        }
    }
    set misses {}
    dict for {name want} $expected {
        set got [dict get $figures $name]
        puts [format "%-28s %10.4f against %10.4f" $name $got $want]
        if {abs($got / $want - 1) > 0.02} {
            lappend misses $name
        }
    }
    set misses
} -result {}
