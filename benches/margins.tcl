# Dynamic margins

source [file join [file dirname [file normalize [info script]]] waveforms.tcl]

namespace eval margins {
    # Band around a held level, as a share of VDD
    variable tolerance 0.1

    # Evaluation hold: one long transient, sampled at least every microsecond
    variable hold_stop 1e-3
    variable hold_step 1e-6

    # PRE/DIS gap in ps: the reference gap, the range searched and the allowed rise of the
    # precharge charge over the reference
    variable reference_gap 1000.0
    variable gap_range {0.0 1000.0}
    variable gap_steps 8
    variable charge_margin 0.05

    # TSPC register: clock rates walked from the fastest, pulse widths searched in ps, and the
    # time after a CLK rise by which Q must have settled
    variable rates {100 50 20 10 5 2 1 0.5 0.2 0.1 0.05 0.02 0.01 0.005 0.002 0.001}
    variable pulse_range {80.0 2000.0}
    variable pulse_steps 8
    variable settle 1.5e-9
    variable pulse_period 10e-9

    # Straight 60 ps edges on every source, 0 to 100%
    variable edge 60e-12

    # The held nodes carry a few fC, below ngspice's default chgtol of 10 fC, and leak a few
    # pA, near its default abstol of 1 pA, so both are tightened
    variable options "abstol=1e-15 chgtol=1e-18"

    # One ngspice run may take this many seconds before it counts as failed
    variable time_limit 600
}

# Return the first time after start at which a waveform leaves the band around a level, or
# "" if it stays inside to the end. The band's edge is found on a straight line between samples.
proc margins::departure {times values start level band} {
    set then $start
    set before [waveforms::value_at $times $values $start]
    set first [expr {[lsearch -bisect -real $times $start] + 1}]
    foreach time [lrange $times $first end] value [lrange $values $first end] {
        if {abs($value - $level) > $band} {
            set edge [expr {$value > $level ? $level + $band : $level - $band}]
            if {$value == $before} {
                return $time
            }
            return [expr {$then + ($time - $then) * ($edge - $before) / ($value - $before)}]
        }
        set before $value
        set then $time
    }
    return ""
}

# Return the greatest distance of a waveform from a level between two times, as a dict of
# volts and time
proc margins::worst_in {times values start stop level} {
    set worst [dict create volts [expr {abs([waveforms::value_at $times $values $start] - $level)}] time $start]
    set ends [expr {abs([waveforms::value_at $times $values $stop] - $level)}]
    if {$ends > [dict get $worst volts]} {
        set worst [dict create volts $ends time $stop]
    }
    set first [expr {[lsearch -bisect -real $times $start] + 1}]
    set last [lsearch -bisect -real $times $stop]
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        set distance [expr {abs($value - $level)}]
        if {$time < $stop && $distance > [dict get $worst volts]} {
            set worst [dict create volts $distance time $time]
        }
    }
    return $worst
}

# Return VDD from a run's vdd column
proc margins::vdd {data} {
    set vdd [lindex [dict get $data table vdd] 0]
    if {$vdd <= 0} {
        error "[dict get $data path]: VDD is $vdd V"
    }
    return $vdd
}

# Return the last time a control passes half of VDD in one direction
proc margins::edge_of {data name direction} {
    set table [dict get $data table]
    set passes [waveforms::crossings [dict get $table time] [dict get $table $name] \
        [expr {[margins::vdd $data] / 2.0}] $direction]
    if {[llength $passes] == 0} {
        error "[dict get $data path]: [string toupper $name] never [expr {$direction eq "rise" ? "rises" : "falls"}]\
            through half of VDD"
    }
    return [lindex $passes end]
}

# Return the least of a list of results by one key; the first of equals wins
proc margins::least {results key} {
    set best ""
    foreach result $results {
        if {$best eq "" || [dict get $result $key] < [dict get $best $key]} {
            set best $result
        }
    }
    return $best
}

# Return the greatest of a list of results by one key; the first of equals wins
proc margins::greatest {results key} {
    set best ""
    foreach result $results {
        if {$best eq "" || [dict get $result $key] > [dict get $best $key]} {
            set best $result
        }
    }
    return $best
}

# Evaluation hold
# -----------------------------------------------------------------------------------------

# Outputs of the hold run and their precharged levels: 1 for VDD, 0 for ground
namespace eval margins {
    variable hold_outputs {
        dnor_y_t 1 dnor_y_f 1
        mux_s1_y_t 0 mux_s1_y_f 0
        mux_s0_y_t 0 mux_s0_y_f 0
    }
}

# Return the hold deck. Every cell starts in discharge with its data rails high, as RZL
# inputs leave them, so each DNOR's series node is at ground when evaluation starts and takes
# its share of the precharged charge. The data rails fall in the gap, PRE is low from 2 ns to
# 4.5 ns, and evaluation then lasts to the end of the run.
proc margins::hold_deck {header netlist} {
    variable hold_stop
    variable hold_step
    variable options
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @OPTIONS@ $options \
        @STOP@ $hold_stop @STEP@ $hold_step] {* Evaluation hold of floating DNOR nodes

.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
vpre pre 0 pwl(0 {vdd} 2n {vdd} 2.06n 0 4.5n 0 4.56n {vdd})
vdis dis 0 pwl(0 {vdd} 1n {vdd} 1.06n 0)
vdata data 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
vhigh high 0 {vdd}

* Cells: the DNOR pair, and the mux with S = 1 and with S = 0
xdnor data data pre dis 0 0 vdd vdd dnor_y_t dnor_y_f burail_dnor_1
xmux_s1 data data data data high 0 pre dis 0 0 vdd vdd mux_s1_y_t mux_s1_y_f burail_nsddl_mux2_1
xmux_s0 data data data data 0 high pre dis 0 0 vdd vdd mux_s0_y_t mux_s0_y_f burail_nsddl_mux2_1

* Loads: one inverter on every output
xload1 dnor_y_t 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 dnor_y_f 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 mux_s1_y_t 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 mux_s1_y_f 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xload5 mux_s0_y_t 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
xload6 mux_s0_y_f 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option @OPTIONS@
tran 1n @STOP@ 0 @STEP@
set wr_vecnames
set wr_singlescale
let vdd = v(vdd)
wrdata waveforms.txt vdd pre dnor_y_t dnor_y_f mux_s1_y_t mux_s1_y_f mux_s0_y_t mux_s0_y_f
quit
.endc

.end
}]
}

# Return the hold of every output, from PRE rising to the output leaving the band around its
# precharged level, as a list of dicts of output, ns and bound (1 where the output stays in
# the band to the end of the run, and ns is then the run's length from PRE rising)
proc margins::holds {data} {
    variable tolerance
    variable hold_outputs

    set path [dict get $data path]
    set table [dict get $data table]
    set times [dict get $table time]
    set vdd [margins::vdd $data]
    set start [margins::edge_of $data pre rise]
    set band [expr {$tolerance * $vdd}]
    set results {}
    dict for {output high} $hold_outputs {
        set values [dict get $table $output]
        set level [expr {$high * $vdd}]
        set first [waveforms::value_at $times $values $start]
        if {abs($first - $level) > $band} {
            error [format "%s: %s is %.3f V when PRE rises at %.3f ns, not within %g%% of VDD of %g V,\
                so it did not precharge" $path $output $first [expr {$start * 1e9}] [expr {$tolerance * 100}] $level]
        }
        set leaves [margins::departure $times $values $start $level $band]
        if {$leaves eq ""} {
            lappend results [dict create output $output ns [expr {([lindex $times end] - $start) * 1e9}] bound 1]
        } else {
            lappend results [dict create output $output ns [expr {($leaves - $start) * 1e9}] bound 0]
        }
    }
    return $results
}

# Return the cell of an output of the hold run
proc margins::cell_of {output} {
    return [expr {[string match dnor_* $output] ? "burail_dnor_1" : "burail_nsddl_mux2_1"}]
}

# Return the leakage deck: the DNOR pair in evaluation with A low, each output held at VDD by
# a source whose current is the node's net leakage
proc margins::leakage_deck {header netlist} {
    variable options
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @OPTIONS@ $options] {* Net leakage of the DNOR's precharged node

.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
vpre pre 0 {vdd}
vdis dis 0 0
vdata data 0 0
vhold_t dnor_y_t 0 {vdd}
vhold_f dnor_y_f 0 {vdd}

xdnor data data pre dis 0 0 vdd vdd dnor_y_t dnor_y_f burail_dnor_1
xload1 dnor_y_t 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 dnor_y_f 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option @OPTIONS@
op
let leakage_t = -i(vhold_t)
let leakage_f = -i(vhold_f)
echo "leakage_t $&leakage_t" > leakage.txt
echo "leakage_f $&leakage_f" >> leakage.txt
quit
.endc

.end
}]
}

# Read the leakage file as a dict of output and amperes
proc margins::load_leakage {path} {
    if {![file exists $path]} {
        error "leakage file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^leakage_([tf]) ([-+0-9.eE]+)$} [string trim $line] -> rail value] || ![string is double -strict $value]} {
            error "$path is garbled: $line"
        }
        dict set found dnor_y_$rail $value
    }
    foreach output {dnor_y_t dnor_y_f} {
        if {![dict exists $found $output]} {
            error "$path has no leakage of $output"
        }
    }
    return $found
}

# Return the sum of the wiring capacitors on one net of a subcircuit in an extracted netlist,
# in farads. A capacitor to the same net on both ends is left out.
proc margins::wiring {text cell net} {
    set inside 0
    set found 0
    set sum 0.0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $fields 0]]} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            incr found $inside
            continue
        }
        if {[string match -nocase .ends* [lindex $fields 0]]} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name first second value
        if {($first eq $net) == ($second eq $net)} {
            continue
        }
        if {![string is double -strict $value]} {
            error "capacitor $name of $cell has the value \"$value\", which is not a number in farads"
        }
        set sum [expr {$sum + $value}]
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    return $sum
}

# Return the capacitance of one input pin of a cell in a Liberty file, in farads
proc margins::pin_capacitance {path cell pin} {
    if {![file exists $path]} {
        error "Liberty file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)} $text]} {
        error "$path does not give capacitance in pF"
    }
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} {
        error "$path has no cell $cell"
    }
    set text [string range $text $at end]
    set at [string first "pin (\"$pin\")" $text]
    if {$at < 0 || ![regexp {capacitance : ([0-9.eE+-]+);} [string range $text $at end] -> picofarads]} {
        error "$path has no capacitance of $cell pin $pin"
    }
    return [expr {$picofarads * 1e-12}]
}

# Return the hand estimate of the evaluation hold in ns: the node capacitance times the
# allowed droop over the net leakage at the precharged level
proc margins::hand_hold {capacitance vdd leakage} {
    variable tolerance
    if {$capacitance <= 0 || $leakage <= 0} {
        error [format "no hand estimate from a capacitance of %g F and a leakage of %g A" $capacitance $leakage]
    }
    return [expr {$capacitance * $tolerance * $vdd / $leakage * 1e9}]
}

# Return 1 when a measured figure lies within a factor of an estimate, both ways
proc margins::agrees {measured estimate factor} {
    return [expr {$measured <= $estimate * $factor && $measured >= $estimate / $factor}]
}

# PRE/DIS gap
# -----------------------------------------------------------------------------------------

# Outputs of the gap run and their levels at the end of precharge
namespace eval margins {
    variable gap_outputs {dnor_y_t 1 dnor_y_f 1 mux_y_t 0 mux_y_f 0}
}

# Return the gap deck for one gap in ps. Both cells start in discharge with their data rails
# high, DIS falls at 2 ns, PRE falls the gap later and stays low for 2.5 ns, and the data
# rails fall with PRE, as RZL inputs do. Each cell has its own supply.
proc margins::gap_deck {header netlist gap} {
    variable options
    variable edge
    set fall [expr {2e-9 + $gap * 1e-12}]
    set rise [expr {$fall + 2.5e-9}]
    set times [dict create @FALL@ $fall @FALLEND@ [expr {$fall + $edge}] @RISE@ $rise \
        @RISEEND@ [expr {$rise + $edge}] @STOP@ [expr {$rise + 1e-9}] @DISEND@ [expr {2e-9 + $edge}]]
    set times [dict map {key value} $times {format %.4gn [expr {$value * 1e9}]}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @OPTIONS@ $options {*}$times] {* Precharge after a short PRE/DIS gap

.include "@HEADER@"
.include "@NETLIST@"

vdnor vdd_dnor 0 {vdd}
vmux vdd_mux 0 {vdd}
vload vdd_load 0 {vdd}
vdis dis 0 pwl(0 {vdd} 2n {vdd} @DISEND@ 0)
vpre pre 0 pwl(0 {vdd} @FALL@ {vdd} @FALLEND@ 0 @RISE@ 0 @RISEEND@ {vdd})
vdata data 0 pwl(0 {vdd} @FALL@ {vdd} @FALLEND@ 0)
vhigh high 0 {vdd}

xdnor data data pre dis 0 0 vdd_dnor vdd_dnor dnor_y_t dnor_y_f burail_dnor_1
xmux data data data data high 0 pre dis 0 0 vdd_mux vdd_mux mux_y_t mux_y_f burail_nsddl_mux2_1

xload1 dnor_y_t 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__inv_1
xload2 dnor_y_f 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__inv_1
xload3 mux_y_t 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__inv_1
xload4 mux_y_f 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option @OPTIONS@
tran 1p @STOP@ 0 5p
set wr_vecnames
set wr_singlescale
let vdd = v(vdd_load)
let dnor_current = -i(vdnor)
let mux_current = -i(vmux)
wrdata waveforms.txt vdd pre dis dnor_y_t dnor_y_f mux_y_t mux_y_f dnor_current mux_current
quit
.endc

.end
}]
}

# Return one gap run's figures: the measured gap in ps from DIS falling to PRE falling, each
# cell's supply charge in fC from 0.5 ns before DIS falls to 0.5 ns after PRE rises, and each output's
# level at PRE rising, with its distance from the precharged level in volts
proc margins::gap_figures {data} {
    variable gap_outputs

    set table [dict get $data table]
    set times [dict get $table time]
    set vdd [margins::vdd $data]
    set dis_fall [margins::edge_of $data dis fall]
    set pre_fall [margins::edge_of $data pre fall]
    set pre_rise [margins::edge_of $data pre rise]
    if {$pre_rise < $pre_fall} {
        error "[dict get $data path]: PRE does not rise again after it falls"
    }
    set begin [expr {$dis_fall - 0.5e-9}]
    set stop [expr {$pre_rise + 0.5e-9}]
    if {$begin < [lindex $times 0]} {
        error "[dict get $data path]: the run starts after [format %.3f [expr {$begin * 1e9}]] ns"
    }
    if {$stop > [lindex $times end]} {
        error "[dict get $data path]: the run ends before [format %.3f [expr {$stop * 1e9}]] ns"
    }
    set figures [dict create gap [expr {($pre_fall - $dis_fall) * 1e12}]]
    foreach cell {dnor mux} {
        set currents [dict get $table ${cell}_current]
        set charge 0.0
        set then $begin
        set before [waveforms::value_at $times $currents $begin]
        set first [expr {[lsearch -bisect -real $times $begin] + 1}]
        set last [lsearch -bisect -real $times $stop]
        foreach time [list {*}[lrange $times $first $last] $stop] \
                current [list {*}[lrange $currents $first $last] [waveforms::value_at $times $currents $stop]] {
            set charge [expr {$charge + 0.5 * ($current + $before) * ($time - $then)}]
            set then $time
            set before $current
        }
        dict set figures charge $cell [expr {$charge * 1e15}]
    }
    dict for {output high} $gap_outputs {
        set volts [waveforms::value_at $times [dict get $table $output] $pre_rise]
        dict set figures level $output [expr {abs($volts - $high * $vdd)}]
    }
    return $figures
}

# Judge one gap run against the reference run's figures. Returns a list of the reasons it
# fails, empty when both cells precharge fully and no charge exceeds its reference by more
# than the margin.
proc margins::gap_faults {figures reference vdd} {
    variable tolerance
    variable charge_margin
    set faults {}
    dict for {output distance} [dict get $figures level] {
        if {$distance > $tolerance * $vdd} {
            lappend faults [format "%s ends precharge %.3f V from its level" $output $distance]
        }
    }
    dict for {cell charge} [dict get $figures charge] {
        set base [dict get $reference charge $cell]
        if {$base <= 0} {
            error [format "the reference precharge of %s draws %.3f fC, no charge to compare with" $cell $base]
        }
        if {$charge > (1 + $charge_margin) * $base} {
            lappend faults [format "%s draws %.3f fC, %.1f%% above its %.3f fC at the reference gap" \
                $cell $charge [expr {100 * ($charge / $base - 1)}] $base]
        }
    }
    return $faults
}

# TSPC register
# -----------------------------------------------------------------------------------------

# Return the deck of one clock rate in MHz. CLK has a 50% duty and rises first half a period
# in. D_T is 1 before the first rise and flips a quarter period after every rise, so the rises
# capture 1, 0, 1 and 0 on Q_T and the complement on Q_F, and D always opposes the stored
# level while it is held. The run ends just after the fifth rise.
proc margins::rate_deck {header netlist rate} {
    variable edge
    set period [expr {1e-6 / $rate}]
    set clock "0 0"
    set data_t "0 {vdd}"
    set data_f "0 0"
    set level 1
    for {set count 1} {$count <= 5} {incr count} {
        set rise [expr {($count - 0.5) * $period}]
        set fall [expr {$rise + $period / 2}]
        append clock " [margins::Time $rise] 0 [margins::Time [expr {$rise + $edge}]] {vdd}"
        append clock " [margins::Time $fall] {vdd} [margins::Time [expr {$fall + $edge}]] 0"
        set change [expr {$rise + $period / 4}]
        set old [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        set new [expr {$level ? "{vdd}" : 0}]
        append data_t " [margins::Time $change] $old [margins::Time [expr {$change + $edge}]] $new"
        append data_f " [margins::Time $change] $new [margins::Time [expr {$change + $edge}]] $old"
    }
    set stop [expr {4.5 * $period + 2e-9}]
    return [margins::register_deck $header $netlist "Register at $rate MHz" \
        "vclk clk 0 pwl($clock)" "vd_t d_t 0 pwl($data_t)" "vd_f d_f 0 pwl($data_f)" \
        $stop [expr {$period / 400}]]
}

# Return the deck of one pulse search step: widths at 50% of VDD in ps. The copy on clk_high
# sees short high pulses and the copy on clk_low short low pulses before each rise. The first
# rise at 2 ns is wide on both and sets Q_T to 1, and the rises at 12, 22 and 32 ns under test
# capture 0, 1 and 0. D flips 5 ns after every rise.
proc margins::pulse_deck {header netlist high low} {
    variable pulse_period
    variable edge
    set half [expr {$edge / 2}]
    set high_clock "0 0"
    set low_clock "0 {vdd}"
    set data_t "0 {vdd}"
    set data_f "0 0"
    set level 1
    for {set count 0} {$count < 4} {incr count} {
        set rise [expr {2e-9 + $count * $pulse_period}]
        set width [expr {$count == 0 ? 5e-9 : $high * 1e-12}]
        append high_clock " [margins::Time [expr {$rise - $half}]] 0 [margins::Time [expr {$rise + $half}]] {vdd}"
        append high_clock " [margins::Time [expr {$rise + $width - $half}]] {vdd}"
        append high_clock " [margins::Time [expr {$rise + $width + $half}]] 0"
        set width [expr {$count == 0 ? 1.5e-9 : $low * 1e-12}]
        append low_clock " [margins::Time [expr {$rise - $width - $half}]] {vdd}"
        append low_clock " [margins::Time [expr {$rise - $width + $half}]] 0"
        append low_clock " [margins::Time [expr {$rise - $half}]] 0 [margins::Time [expr {$rise + $half}]] {vdd}"
        set change [expr {$rise + 5e-9}]
        set old [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        set new [expr {$level ? "{vdd}" : 0}]
        append data_t " [margins::Time $change] $old [margins::Time [expr {$change + $edge}]] $new"
        append data_f " [margins::Time $change] $new [margins::Time [expr {$change + $edge}]] $old"
    }
    set stop [expr {2e-9 + 4 * $pulse_period}]
    return [margins::register_deck $header $netlist "Register pulses of $high ps high and $low ps low" \
        "vclk_high clk_high 0 pwl($high_clock)\nvclk_low clk_low 0 pwl($low_clock)" \
        "vd_t d_t 0 pwl($data_t)" "vd_f d_f 0 pwl($data_f)" $stop 5e-12]
}

# Return a time in ns for a PWL source
proc margins::Time {seconds} {
    return [format %.6fn [expr {$seconds * 1e9}]]
}

# Return a register deck around its sources. A deck with vclk drives one register on clk;
# one with vclk_high and vclk_low drives one register on each.
proc margins::register_deck {header netlist title clocks data_t data_f stop step} {
    variable options
    if {[string match "vclk clk *" $clocks]} {
        set cells "xdff d_t d_f clk 0 0 vdd vdd q_t q_f burail_drtspc_dff_1"
        set columns "clk q_t q_f"
    } else {
        set cells "xdff_high d_t d_f clk_high 0 0 vdd vdd high_q_t high_q_f burail_drtspc_dff_1"
        append cells "\nxdff_low d_t d_f clk_low 0 0 vdd vdd low_q_t low_q_f burail_drtspc_dff_1"
        set columns "clk_high clk_low high_q_t high_q_f low_q_t low_q_f"
    }
    set loads ""
    set count 0
    foreach output [lrange $columns end-[expr {[string match "vclk clk *" $clocks] ? 1 : 3}] end] {
        incr count
        append loads "xload$count $output 0 0 vdd vdd load$count sky130_fd_sc_hd__inv_1\n"
    }
    return [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist @OPTIONS@ $options \
        @CLOCKS@ $clocks @DT@ $data_t @DF@ $data_f @CELLS@ $cells @LOADS@ $loads \
        @STOP@ [margins::Time $stop] @STEP@ [margins::Time $step] @COLUMNS@ $columns] {* @TITLE@

.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
@CLOCKS@
@DT@
@DF@

@CELLS@
@LOADS@
.control
set num_threads=1
option @OPTIONS@
tran 1p @STOP@ 0 @STEP@
set wr_vecnames
set wr_singlescale
let vdd = v(vdd)
wrdata waveforms.txt vdd d_t @COLUMNS@
quit
.endc

.end
}]
}

# Judge one register's captures: after each CLK rise from the first given, Q_T must be within
# the band around the level D_T had at the rise, and Q_F around its complement, from the
# settling time to the next rise (or the end of the run). Returns the list of faults, empty
# when every capture holds. Prefix names the register's columns ("" or high_ or low_).
proc margins::capture_faults {data clock prefix first} {
    variable tolerance
    variable settle

    set path [dict get $data path]
    set table [dict get $data table]
    set times [dict get $table time]
    set vdd [margins::vdd $data]
    set half [expr {$vdd / 2.0}]
    set rises [waveforms::crossings $times [dict get $table $clock] $half rise]
    if {[llength $rises] < $first} {
        error [format "%s: %s rises %d times, fewer than the %d needed" $path [string toupper $clock] [llength $rises] $first]
    }
    set faults {}
    set index [expr {$first - 1}]
    foreach rise [lrange $rises $index end] {
        incr index
        set stop [expr {$index < [llength $rises] ? [lindex $rises $index] : [lindex $times end]}]
        set start [expr {$rise + $settle}]
        if {$start >= $stop} {
            error [format "%s: the capture at %.3f ns has no time to settle before %.3f ns" $path [expr {$rise * 1e9}] [expr {$stop * 1e9}]]
        }
        set level [expr {[waveforms::value_at $times [dict get $table d_t] $rise] > $half}]
        foreach rail {t f} expected [list $level [expr {!$level}]] {
            set worst [margins::worst_in $times [dict get $table ${prefix}q_$rail] $start $stop [expr {$expected * $vdd}]]
            if {[dict get $worst volts] > $tolerance * $vdd} {
                lappend faults [format "%sQ_%s is %.3f V from %g V at %.3f ns, after the CLK rise at %.3f ns" \
                    [string toupper $prefix] [string toupper $rail] [dict get $worst volts] [expr {$expected * $vdd}] \
                    [expr {[dict get $worst time] * 1e9}] [expr {$rise * 1e9}]]
            }
        }
    }
    return $faults
}

# Searches
# -----------------------------------------------------------------------------------------

# Walk a list of candidates in order and return the last that passes before the first that
# fails, as a dict of value and bound (1 when every candidate passes, so the value is the end
# of the list). Test is a command prefix that takes a candidate and returns its faults.
proc margins::walk {candidates test} {
    set passed ""
    foreach candidate $candidates {
        set faults [{*}$test $candidate]
        if {[llength $faults] > 0} {
            if {$passed eq ""} {
                error "the first candidate $candidate already fails: [join $faults {; }]"
            }
            return [dict create value $passed bound 0]
        }
        set passed $candidate
    }
    return [dict create value $passed bound 1]
}

# Bisect for the least value that passes between low and high, in a fixed number of steps.
# Returns a dict of value and bound: bound is "low" when low itself passes and "high" when
# high fails, and the value is then that end. Test takes a value and returns its faults.
proc margins::bisect {low high steps test} {
    if {[llength [{*}$test $high]] > 0} {
        return [dict create value $high bound high]
    }
    if {[llength [{*}$test $low]] == 0} {
        return [dict create value $low bound low]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[llength [{*}$test $middle]] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create value $high bound ""]
}

# Bench
# -----------------------------------------------------------------------------------------

# Run one deck with ngspice in a folder of its own under the run folder, and return the folder
proc margins::simulate {folder name deck} {
    variable time_limit
    set place [file join $folder $name]
    file mkdir $place
    set channel [open [file join $place deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set status [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 exec timeout "$2" ngspice -b deck.sp > run.log 2>&1} \
        sh $place $time_limit} message]
    set log ""
    if {[file exists [file join $place run.log]]} {
        set channel [open [file join $place run.log]]
        set log [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on $place/deck.sp: [lindex [split [string trim $log] \n] end] ($message)"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|fatal|aborted|timestep too small} $line]} {
            error "ngspice failed on $place/deck.sp: $line"
        }
    }
    return $place
}

# Print a line of progress at once
proc margins::say {text} {
    puts $text
    flush stdout
}

# Return the hold figures, printing each output's hold
proc margins::run_hold {folder header netlist corner} {
    variable tolerance
    margins::say "margins: evaluation hold, one run of [expr {$margins::hold_stop * 1e6}] us"
    set data [waveforms::load [file join [margins::simulate $folder hold [margins::hold_deck $header $netlist]] waveforms.txt] \
        [list vdd pre {*}[dict keys $margins::hold_outputs]]]
    set holds [margins::holds $data]
    foreach hold $holds {
        dict with hold {
            margins::say [format "  %-26s %-12s %s %.1f ns" [margins::cell_of $output] $output \
                [expr {$bound ? "stays in its band to the end," : "leaves its band after"}] $ns]
        }
    }
    set least [margins::least $holds ns]

    # Hand estimate for the DNOR: node capacitance from the netlist and the load's pin, and the
    # net leakage from an operating point
    set place [margins::simulate $folder leakage [margins::leakage_deck $header $netlist]]
    set leakage [margins::load_leakage [file join $place leakage.txt]]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set vdd [margins::vdd $data]
    set estimates {}
    foreach output {dnor_y_t dnor_y_f} {
        set net [string toupper [string range $output 5 end]]
        set wiring [margins::wiring $text burail_dnor_1 $net]
        set pin [margins::pin_capacitance [margins::kit_liberty $corner] sky130_fd_sc_hd__inv_1 A]
        set amperes [dict get $leakage $output]
        set estimate [margins::hand_hold [expr {$wiring + $pin}] $vdd $amperes]
        foreach hold $holds {
            if {[dict get $hold output] eq $output} {
                set measured [dict get $hold ns]
            }
        }
        margins::say [format "  hand estimate of %s: (%.3f fF wiring + %.3f fF inverter pin) x %.3f V / %.3f pA = %.1f ns,\
            measured %.1f ns, ratio %.2f" $output [expr {$wiring * 1e15}] [expr {$pin * 1e15}] [expr {$tolerance * $vdd}] \
            [expr {$amperes * 1e12}] $estimate $measured [expr {$measured / $estimate}]]
        lappend estimates [dict create output $output ns $estimate measured $measured]
    }
    return [dict create least $least estimate [margins::least $estimates ns]]
}

# Return the kit's Liberty of a corner
proc margins::kit_liberty {corner} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# Return the gap figures of one gap, run and printed
proc margins::gap_run {folder header netlist gap} {
    set name gap_[string map {. p} [format %.1f $gap]]
    set data [waveforms::load [file join [margins::simulate $folder $name [margins::gap_deck $header $netlist $gap]] waveforms.txt] \
        {vdd pre dis dnor_y_t dnor_y_f mux_y_t mux_y_f dnor_current mux_current}]
    return [list [margins::gap_figures $data] [margins::vdd $data]]
}

# Return the gap's faults against the reference, printed
proc margins::gap_test {folder header netlist reference gap} {
    lassign [margins::gap_run $folder $header $netlist $gap] figures vdd
    set faults [margins::gap_faults $figures $reference $vdd]
    margins::say [format "  gap %7.1f ps (measured %7.1f ps): DNOR %.3f fC, mux %.3f fC, %s" $gap [dict get $figures gap] \
        [dict get $figures charge dnor] [dict get $figures charge mux] [expr {[llength $faults] ? [join $faults {; }] : "passes"}]]
    return $faults
}

# Return the shortest gap found, as a dict of value and bound
proc margins::run_gap {folder header netlist} {
    variable reference_gap
    variable gap_range
    variable gap_steps
    margins::say "margins: PRE/DIS gap, reference at $reference_gap ps, bisection over [join $gap_range { to }] ps in $gap_steps steps"
    lassign [margins::gap_run $folder $header $netlist $reference_gap] reference vdd
    margins::say [format "  reference: DNOR %.3f fC, mux %.3f fC" [dict get $reference charge dnor] [dict get $reference charge mux]]
    set faults [margins::gap_faults $reference $reference $vdd]
    if {[llength $faults]} {
        error "the reference gap of $reference_gap ps does not precharge: [join $faults {; }]"
    }
    return [margins::bisect {*}$gap_range $gap_steps [list margins::gap_test $folder $header $netlist $reference]]
}

# Return the faults of one rate, printed
proc margins::rate_test {folder header netlist rate} {
    set data [waveforms::load [file join [margins::simulate $folder rate_$rate [margins::rate_deck $header $netlist $rate]] waveforms.txt] \
        {vdd d_t clk q_t q_f}]
    set faults [margins::capture_faults $data clk "" 1]
    margins::say [format "  %8g MHz: %s" $rate [expr {[llength $faults] ? [join $faults {; }] : "captures and holds"}]]
    return $faults
}

# Return the faults of one pulse width of one kind, from a run that holds both kinds
proc margins::pulse_test {folder header netlist kind widths width} {
    dict set widths $kind $width
    set name pulse_[dict get $widths high]_[dict get $widths low]
    set data [waveforms::load [file join [margins::simulate $folder [string map {. p} $name] \
        [margins::pulse_deck $header $netlist [dict get $widths high] [dict get $widths low]]] waveforms.txt] \
        {vdd d_t clk_high clk_low high_q_t high_q_f low_q_t low_q_f}]
    set faults [margins::capture_faults $data clk_$kind ${kind}_ 2]
    margins::say [format "  %s pulse %7.1f ps: %s" $kind $width [expr {[llength $faults] ? [join $faults {; }] : "captures"}]]
    return $faults
}

# Return the shortest pulse of each kind, as a list of dicts of kind, value and bound. The
# copy of the other kind runs at the widest pulse meanwhile.
proc margins::run_pulse {folder header netlist} {
    variable pulse_range
    variable pulse_steps
    margins::say "margins: TSPC pulses, bisection over [join $pulse_range { to }] ps in $pulse_steps steps"
    set found {}
    foreach kind {high low} {
        set widths [dict create high [lindex $pulse_range end] low [lindex $pulse_range end]]
        set result [margins::bisect {*}$pulse_range $pulse_steps [list margins::pulse_test $folder $header $netlist $kind $widths]]
        lappend found [dict merge $result [dict create kind $kind]]
    }
    return $found
}

# Return the words that follow a figure found at the end of its range
proc margins::bound_words {bound} {
    switch -- $bound {
        low { return "the search's shortest value passes, so the figure is an upper bound" }
        high { return "the search's longest value fails, so the figure is a lower bound" }
        default { return "" }
    }
}

# Run every search and print the four figures
proc margins::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set; the bench runs under signoff"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set corner $env(SIGNOFF_CORNER)
    set start [clock milliseconds]

    # Evaluation hold
    set hold [margins::run_hold $folder $header $netlist $corner]
    set least [dict get $hold least]
    if {[dict get $least bound]} {
        margins::say "note: no output leaves its band within the run, so eval_hold_ns is a lower bound, the run's length"
    }
    margins::say [format "eval_hold_ns set by %s %s" [margins::cell_of [dict get $least output]] [dict get $least output]]

    # Gap
    set gap [margins::run_gap $folder $header $netlist]
    if {[dict get $gap bound] ne ""} {
        margins::say "note: [margins::bound_words [dict get $gap bound]]"
    }

    # Clock rate
    margins::say "margins: TSPC clock rates [join $margins::rates {, }] MHz, from the fastest"
    set rate [margins::walk $margins::rates [list margins::rate_test $folder $header $netlist]]
    if {[dict get $rate bound]} {
        margins::say "note: the slowest rate of the list passes, so tspc_min_clock_mhz is an upper bound"
    }

    # Pulses
    set pulses [margins::run_pulse $folder $header $netlist]
    set pulse [margins::greatest $pulses value]
    foreach found $pulses {
        if {[dict get $found bound] ne ""} {
            margins::say "note: [dict get $found kind] pulse: [margins::bound_words [dict get $found bound]]"
        }
    }
    margins::say "tspc_min_pulse_ps set by the [dict get $pulse kind] pulse"
    margins::say [format "margins: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Figures
    puts [format "eval_hold_ns = %.6g" [dict get $least ns]]
    puts [format "eval_hold_hand_ns = %.6g" [dict get $hold estimate ns]]
    puts [format "min_gap_ps = %.6g" [dict get $gap value]]
    puts [format "tspc_min_clock_mhz = %.6g" [dict get $rate value]]
    foreach found $pulses {
        puts [format "tspc_min_%s_pulse_ps = %.6g" [dict get $found kind] [dict get $found value]]
    }
    puts [format "tspc_min_pulse_ps = %.6g" [dict get $pulse value]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main} message]} {
        puts stderr "margins bench failed: $message"
        exit 1
    }
}
