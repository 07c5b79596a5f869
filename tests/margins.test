# Dynamic margin analysis tests

source [file join $root benches margins.tcl]

# Write columns, a dict of name and list, as wrdata does, and return the file's path
proc margins_file {columns {name waveforms.txt}} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts $out " [join [dict keys $columns] {  }]"
    set lists [dict values $columns]
    for {set index 0} {$index < [llength [lindex $lists 0]]} {incr index} {
        puts $out " [join [lmap list $lists {format %.10e [lindex $list $index]}] {  }]"
    }
    close $out
    return $path
}

# Return samples of a piecewise-linear waveform {t0 v0 t1 v1 ...} at the given times
proc pwl_at {points times} {
    set knots {}
    set values {}
    foreach {time value} $points {
        lappend knots $time
        lappend values $value
    }
    return [lmap time $times {waveforms::value_at $knots $values $time}]
}

# Return the times of a run: every step ns to a stop in ns
proc grid {stop {step 1.0}} {
    set times {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        lappend times [expr {$index * $step * 1e-9}]
    }
    return $times
}

# Hold runs: PRE rises through 0.8 V at 5 ns, every output sits at its precharged level
# unless a waveform is given for it
proc hold_run {args} {
    set times [grid 200]
    set columns [dict create time $times vdd [lrepeat [llength $times] 1.6] \
        pre [pwl_at {0 1.6 2e-9 1.6 3e-9 0 4e-9 0 6e-9 1.6} $times]]
    dict for {output high} $margins::hold_outputs {
        dict set columns $output [lrepeat [llength $times] [expr {$high * 1.6}]]
    }
    foreach {output points} $args {
        dict set columns $output [pwl_at $points $times]
    }
    return [waveforms::load [margins_file $columns] [list vdd pre {*}[dict keys $margins::hold_outputs]]]
}

# Return each output's hold from a run, rounded, with its bound
proc hold_table {data} {
    return [lmap hold [margins::holds $data] {
        list [dict get $hold output] [format %.2f [dict get $hold ns]] [dict get $hold bound]
    }]
}

test margins-hold-just-past {a DNOR output dipping 10.1% of VDD leaves its band at the edge} -body {
    lrange [hold_table [hold_run dnor_y_t {0 1.6 50e-9 1.6 100e-9 1.4384 150e-9 1.6}]] 0 1
} -result {{dnor_y_t 94.50 0} {dnor_y_f 195.00 1}}

test margins-hold-just-inside {a DNOR output dipping 9.9% of VDD stays in its band} -body {
    lindex [hold_table [hold_run dnor_y_t {0 1.6 50e-9 1.6 100e-9 1.4416 150e-9 1.6}]] 0
} -result {dnor_y_t 195.00 1}

test margins-hold-mux-past {a mux output rising 10.1% of VDD from ground leaves its band} -body {
    lindex [hold_table [hold_run mux_s0_y_f {0 0 100e-9 0 200e-9 0.1616}]] end
} -result {mux_s0_y_f 194.01 0}

test margins-hold-mux-inside {a mux output rising 9.9% of VDD stays in its band} -body {
    lindex [hold_table [hold_run mux_s0_y_f {0 0 100e-9 0 200e-9 0.1584}]] end
} -result {mux_s0_y_f 195.00 1}

test margins-hold-not-precharged {an output outside its band when PRE rises fails} -body {
    margins::holds [hold_run dnor_y_f {0 0 10e-9 1.6}]
} -returnCodes error -match glob -result {*: dnor_y_f is 0.800 V when PRE rises at 5.000 ns, not within 10% of VDD of 1.6 V, so it did not precharge}

test margins-hold-least-first {the least hold is found with the shorter hold first} -body {
    set least [margins::least [margins::holds [hold_run dnor_y_t {0 1.6 20e-9 1.6 40e-9 1.2} \
        mux_s1_y_t {0 0 40e-9 0 80e-9 0.4}]] ns]
    list [dict get $least output] [format %.2f [dict get $least ns]]
} -result {dnor_y_t 23.00}

test margins-hold-least-second {the least hold is found with the shorter hold second} -body {
    set least [margins::least [margins::holds [hold_run dnor_y_t {0 1.6 40e-9 1.6 80e-9 1.2} \
        mux_s1_y_t {0 0 20e-9 0 40e-9 0.4}]] ns]
    list [dict get $least output] [format %.2f [dict get $least ns]]
} -result {mux_s1_y_t 23.00}

test margins-greatest-both-orders {the greatest pulse is found in both orders} -body {
    set first [dict create kind high value 371.0]
    set second [dict create kind low value 174.0]
    list [dict get [margins::greatest [list $first $second] value] kind] \
        [dict get [margins::greatest [list $second $first] value] kind]
} -result {high high}

test margins-least-both-orders {the least of two results is found in both orders} -body {
    set first [dict create output a ns 2.0]
    set second [dict create output b ns 1.0]
    list [dict get [margins::least [list $first $second] ns] output] \
        [dict get [margins::least [list $second $first] ns] output]
} -result {b b}

# Gap runs: DIS falls at 2 ns and PRE the gap later, PRE rises 2.5 ns after that. Each
# cell's supply draws a square of current in precharge, scaled by a factor, and the outputs
# reach their levels unless a final level is given.
proc gap_run {gap {dnor 1.0} {mux 1.0} {finals {}}} {
    set times {}
    for {set index 0} {$index <= 800} {incr index} {
        lappend times [expr {$index * 10e-12}]
    }
    set fall [expr {2e-9 + $gap * 1e-12}]
    set rise [expr {$fall + 2.5e-9}]
    set columns [dict create time $times vdd [lrepeat [llength $times] 1.6] \
        pre [pwl_at [list 0 1.6 $fall 1.6 [expr {$fall + 60e-12}] 0 $rise 0 [expr {$rise + 60e-12}] 1.6] $times] \
        dis [pwl_at {0 1.6 2e-9 1.6 2.06e-9 0} $times]]
    foreach {output high} $margins::gap_outputs {
        set final [expr {[dict exists $finals $output] ? [dict get $finals $output] : $high * 1.6}]
        dict set columns $output [pwl_at [list 0 [expr {(1 - $high) * 1.6}] $fall [expr {(1 - $high) * 1.6}] \
            [expr {$fall + 1e-9}] $final] $times]
    }
    foreach cell {dnor mux} scale [list $dnor $mux] {
        dict set columns ${cell}_current [pwl_at [list 0 0 [expr {$fall + 30e-12}] 0 [expr {$fall + 31e-12}] \
            [expr {$scale * 1e-6}] [expr {$fall + 1030e-12}] [expr {$scale * 1e-6}] [expr {$fall + 1031e-12}] 0] $times]
    }
    return [margins::gap_figures [waveforms::load [margins_file $columns gap_$gap.txt] \
        {vdd pre dis dnor_y_t dnor_y_f mux_y_t mux_y_f dnor_current mux_current}]]
}

test margins-gap-figures {a run reads its gap and each cell's precharge charge} -body {
    set figures [gap_run 1000]
    list [format %.1f [dict get $figures gap]] [format %.3f [dict get $figures charge dnor]] \
        [format %.3f [dict get $figures charge mux]]
} -result {1000.0 1.000 1.000}

test margins-gap-charge-past {5.1% more charge than the reference fails} -body {
    margins::gap_faults [gap_run 100 1.051] [gap_run 1000] 1.6
} -result {{dnor draws 1.051 fC, 5.1% above its 1.000 fC at the reference gap}}

test margins-gap-charge-inside {4.9% more charge than the reference passes} -body {
    margins::gap_faults [gap_run 100 1.0 1.049] [gap_run 1000] 1.6
} -result {}

test margins-gap-level-past {a DNOR output 10.1% of VDD short of VDD at the end of precharge fails} -body {
    margins::gap_faults [gap_run 100 1.0 1.0 {dnor_y_f 1.4384}] [gap_run 1000] 1.6
} -result {{dnor_y_f ends precharge 0.162 V from its level}}

test margins-gap-level-inside {a mux output 9.9% of VDD above ground at the end of precharge passes} -body {
    margins::gap_faults [gap_run 100 1.0 1.0 {mux_y_t 0.1584}] [gap_run 1000] 1.6
} -result {}

test margins-gap-no-reference {a reference precharge that draws no charge fails} -body {
    margins::gap_faults [gap_run 100] [gap_run 1000 0.0] 1.6
} -returnCodes error -result {the reference precharge of dnor draws 0.000 fC, no charge to compare with}

# Register runs: CLK rises through 0.8 V at 10, 30 and 50 ns, D_T is 1 before the first
# and flips 5 ns after each rise, and Q follows 0.5 ns after each rise unless a waveform is given
proc register_run {args} {
    set times [grid 70 0.1]
    set columns [dict create time $times vdd [lrepeat [llength $times] 1.6] \
        d_t [pwl_at {0 1.6 15e-9 1.6 15.06e-9 0 35e-9 0 35.06e-9 1.6 55e-9 1.6 55.06e-9 0} $times] \
        clk [pwl_at {0 0 9.97e-9 0 10.03e-9 1.6 20e-9 1.6 20.06e-9 0 29.97e-9 0 30.03e-9 1.6 40e-9 1.6 40.06e-9 0
            49.97e-9 0 50.03e-9 1.6 60e-9 1.6 60.06e-9 0} $times] \
        q_t [pwl_at {0 0 10e-9 0 10.5e-9 1.6 30e-9 1.6 30.5e-9 0 50e-9 0 50.5e-9 1.6} $times] \
        q_f [pwl_at {0 1.6 10e-9 1.6 10.5e-9 0 30e-9 0 30.5e-9 1.6 50e-9 1.6 50.5e-9 0} $times]]
    foreach {output points} $args {
        dict set columns $output [pwl_at $points $times]
    }
    return [waveforms::load [margins_file $columns register.txt] {vdd d_t clk q_t q_f}]
}

test margins-capture-clean {a register that follows D at every rise has no fault} -body {
    margins::capture_faults [register_run] clk "" 1
} -result {}

test margins-capture-droop-past {Q_T sagging 10.1% of VDD late in the low phase fails} -body {
    margins::capture_faults [register_run q_t {0 0 10e-9 0 10.5e-9 1.6 27e-9 1.6 28e-9 1.4384 29e-9 1.6
        30e-9 1.6 30.5e-9 0 50e-9 0 50.5e-9 1.6}] clk "" 1
} -result {{Q_T is 0.162 V from 1.6 V at 28.000 ns, after the CLK rise at 10.000 ns}}

test margins-capture-droop-inside {Q_T sagging 9.9% of VDD passes} -body {
    margins::capture_faults [register_run q_t {0 0 10e-9 0 10.5e-9 1.6 27e-9 1.6 28e-9 1.4416 29e-9 1.6
        30e-9 1.6 30.5e-9 0 50e-9 0 50.5e-9 1.6}] clk "" 1
} -result {}

test margins-capture-missed {a Q_F that does not take a 1 at the second rise fails} -body {
    margins::capture_faults [register_run q_f {0 1.6 10e-9 1.6 10.5e-9 0}] clk "" 1
} -result {{Q_F is 1.600 V from 1.6 V at 31.500 ns, after the CLK rise at 30.000 ns}}

test margins-capture-late {a Q_T still 10.1% short of its level 1.5 ns after the rise fails} -body {
    margins::capture_faults [register_run q_t {0 0 10e-9 0 11.5e-9 1.4384 12e-9 1.6 30e-9 1.6 30.5e-9 0
        50e-9 0 50.5e-9 1.6}] clk "" 1
} -result {{Q_T is 0.162 V from 1.6 V at 11.500 ns, after the CLK rise at 10.000 ns}}

test margins-capture-too-few-rises {a run with fewer rises than needed fails} -body {
    margins::capture_faults [register_run] clk "" 4
} -returnCodes error -match glob -result {*: CLK rises 3 times, fewer than the 4 needed}

# Searches
test margins-walk-stops {the walk returns the last candidate before the first failure} -body {
    margins::walk {100 10 1 0.1} {apply {{rate} {expr {$rate < 5 ? "fails" : ""}}}}
} -result {value 10 bound 0}

test margins-walk-end {a walk that passes everywhere returns the last candidate as a bound} -body {
    margins::walk {100 10 1} {apply {{rate} {return ""}}}
} -result {value 1 bound 1}

test margins-walk-first-fails {a walk whose first candidate fails is an error} -body {
    margins::walk {100 10} {apply {{rate} {return fails}}}
} -returnCodes error -result {the first candidate 100 already fails: fails}

test margins-bisect-finds {the bisection closes on the threshold from above} -body {
    set found [margins::bisect 0.0 1000.0 8 {apply {{value} {expr {$value < 371.0 ? "fails" : ""}}}}]
    list [format %.3f [dict get $found value]] [dict get $found bound]
} -result {371.094 {}}

test margins-bisect-low-end {a low end that passes is returned as a bound} -body {
    margins::bisect 0.0 1000.0 8 {apply {{value} {return ""}}}
} -result {value 0.0 bound low}

test margins-bisect-high-end {a high end that fails is returned as a bound} -body {
    margins::bisect 80.0 2000.0 8 {apply {{value} {return fails}}}
} -result {value 2000.0 bound high}

# Hand estimate
test margins-hand-hold {2.548 fF, 10% of 1.6 V and 7.215 pA give 56.5 us} -body {
    format %.1f [margins::hand_hold 2.548e-15 1.6 7.215e-12]
} -result 56504.5

test margins-agrees {within a factor of 1.5 both ways, and just past it} -body {
    list [margins::agrees 1.49 1.0 1.5] [margins::agrees 1.51 1.0 1.5] [margins::agrees 0.67 1.0 1.5] \
        [margins::agrees 0.66 1.0 1.5]
} -result {1 0 1 0}

test margins-hand-no-leakage {a leakage of zero gives no estimate} -body {
    margins::hand_hold 2e-15 1.6 0.0
} -returnCodes error -match glob -result {no hand estimate*}

test margins-wiring {the wiring on a net adds every capacitor with one end on it} -body {
    set text ".subckt other Y\nC0 Y 0 1e-15\n.ends\n.subckt cell A Y\nCw0 A Y 1e-16\nCw1 Y VGND 2e-16\nCw2 A VGND 4e-16\n.ends"
    format %.3e [margins::wiring $text cell Y]
} -result 3.000e-16

test margins-wiring-garbled {a capacitor with no value in farads fails} -body {
    margins::wiring ".subckt cell Y\nCw0 Y VGND 2f\n.ends" cell Y
} -returnCodes error -result {capacitor Cw0 of cell has the value "2f", which is not a number in farads}

test margins-wiring-no-cell {a netlist without the cell fails} -body {
    margins::wiring ".subckt other Y\n.ends" cell Y
} -returnCodes error -result {the netlist has no subcircuit cell}

test margins-leakage-garbled {a leakage file with a line that is no number fails} -body {
    set path [file join $scratch leakage.txt]
    set out [open $path w]
    puts $out "leakage_t 7.2e-12\nleakage_f nan"
    close $out
    margins::load_leakage $path
} -returnCodes error -match glob -result {*/leakage.txt is garbled: leakage_f nan}

test margins-leakage-missing {a missing leakage file fails} -body {
    margins::load_leakage [file join $scratch none.txt]
} -returnCodes error -match glob -result {leakage file */none.txt is missing}

# Broken waveform files
test margins-missing-file {a missing waveform file fails} -body {
    waveforms::load [file join $scratch none.txt] {vdd}
} -returnCodes error -match glob -result {waveform file */none.txt is missing}

test margins-empty-file {an empty waveform file fails} -body {
    set path [file join $scratch empty.txt]
    close [open $path w]
    waveforms::load $path {vdd}
} -returnCodes error -match glob -result {waveform file */empty.txt is empty}

test margins-garbled-number {a field that is no number names the file, line and column} -body {
    set path [margins_file [dict create time {0 1e-9 2e-9} vdd {1.6 1.6 1.6}] garbled.txt]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 2 " 1.0e-09  1.6x"
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
    waveforms::load $path {vdd}
} -returnCodes error -match glob -result {*/garbled.txt line 3 is garbled, "1.6x" in column vdd is not a number}

test margins-short-row {a row with a field missing fails} -body {
    set path [file join $scratch short.txt]
    set out [open $path w]
    puts $out " time  vdd\n 0  1.6\n 1e-9\n 2e-9  1.6"
    close $out
    waveforms::load $path {vdd}
} -returnCodes error -match glob -result {*/short.txt line 3 is garbled, with 1 fields for 2 columns}

test margins-missing-column {a file without a column that the judge reads fails} -body {
    waveforms::load [margins_file [dict create time {0 1e-9} vdd {1.6 1.6}] column.txt] {vdd q_t}
} -returnCodes error -match glob -result {*/column.txt line 1 has no column q_t (it has time, vdd)}

test margins-time-back {a time that goes back fails} -body {
    waveforms::load [margins_file [dict create time {0 2e-9 1e-9} vdd {1.6 1.6 1.6}] back.txt] {vdd}
} -returnCodes error -match glob -result {*/back.txt line 4 is garbled, its time * s comes before * s}

test margins-script-outside-signoff {the script fails and says why without signoff's environment} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {exec tclsh [file join $root benches margins.tcl]} message]
    array set env $saved
    list $status $message
} -match glob -result {1 {margins bench failed: SIGNOFF_DIR is not set*}}

# Hand calculation against the bench's own hold run, on the extracted DNOR at ss_100C_1v60:
# the node capacitance (its wiring in the extracted netlist and the load inverter's pin in
# the kit's Liberty) times 10% of VDD over the net leakage from an operating point, which
# must lie within a factor of 1.5 of the measured hold
test margins-hand-calculation {the DNOR's hold against C dV / I, within a factor of 1.5} -body {
    set folder [file join $scratch hand]
    file mkdir $folder
    exec signoff extract [file join $root signoff burail.toml] sky130_fd_sc_hd__inv_1 --to $folder
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set header [file join $folder header.spice]
    set out [open $header w]
    puts $out ".lib \"[file join $pdk sky130A libs.tech combined sky130.lib.spice]\" ss\n.temp 100\n.param vdd=1.6"
    close $out
    set netlist [file join $folder cells.spice]
    set out [open $netlist w]
    foreach file [list [file join $root build extracted burail_dnor_1.spice] \
            [file join $root build extracted burail_nsddl_mux2_1.spice] [file join $folder sky130_fd_sc_hd__inv_1.spice]] {
        set in [open $file]
        puts $out [read $in]
        close $in
    }
    close $out
    set hold [margins::run_hold $folder $header $netlist ss_100C_1v60]
    set measured [dict get $hold least ns]
    set estimate [dict get $hold estimate ns]
    puts [format "measured %.1f ns, hand estimate %.1f ns, ratio %.2f" $measured $estimate [expr {$measured / $estimate}]]
    margins::agrees $measured $estimate 1.5
} -result 1
