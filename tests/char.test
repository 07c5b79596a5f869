# Characteriser tests

source [file join $root char char.tcl]

# Output of a table deck in which every point prints the given measures, with one line
# replaced where a point and measure are named
proc table_output {cell names {point {}} {measure {}} {line {}}} {
    set text "Circuit: test\n"
    foreach slew $char::slews {
        foreach load [dict get [char::cell $cell] loads] {
            append text "@point $slew $load\n"
            foreach name $names {
                if {[list $slew $load] eq $point && $name eq $measure} {
                    if {$line ne ""} {
                        append text "$line\n"
                    }
                    continue
                }
                append text "$name             =  1.234000e-10 targ=  1.5e-09 trig=  1.4e-09\n"
            }
            append text "@end $slew $load\n"
        }
    }
    return $text
}

set names {d_0_y_t s_0_y_t q_0}
set measures {{d_0_y_t 0 Y_T delay} {s_0_y_t 0 Y_T slew} {q_0 0 {} charge}}

# Measure results
test char-results-read {every point of a clean output is read} -body {
    set results [char::table_results [table_output burail_dnor_1 $names] $measures burail_dnor_1 A_T]
    list [dict size $results] [dict get $results {0.35 0.0075} d_0_y_t]
} -result {49 1.234000e-10}

test char-results-garbled {a garbled measure line names the cell, arc and point} -body {
    char::table_results [table_output burail_dnor_1 $names {0.35 0.0075} s_0_y_t \
        "s_0_y_t             =  1.2e-1x0 targ=  1.5e-09"] $measures burail_dnor_1 A_T
} -returnCodes error -match glob -result {burail_dnor_1 A_T at slew 0.35 ns, load 0.0075 pF: cannot read*}

test char-results-missing {a missing measure line names the cell, arc, point and measure} -body {
    char::table_results [table_output burail_dnor_1 $names {1.5 0.064} q_0] $measures burail_dnor_1 A_T
} -returnCodes error -result {burail_dnor_1 A_T at slew 1.5 ns, load 0.064 pF: measure q_0 is missing}

test char-results-failed {a measure that ngspice could not make fails the run, never reads as zero} -body {
    char::table_results [table_output burail_dnor_1 $names {0.01 0.0005} d_0_y_t \
        "Error: measure  d_0_y_t  trig(TARG) : out of interval"] $measures burail_dnor_1 A_T
} -returnCodes error -match glob -result {burail_dnor_1 A_T at slew 0.01 ns, load 0.0005 pF: ngspice: Error*}

test char-results-error-outside {an ngspice error before the first point fails the run} -body {
    char::table_results "Error: unknown parameter on .tran\n[table_output burail_dnor_1 $names]" \
        $measures burail_dnor_1 A_T
} -returnCodes error -match glob -result {burail_dnor_1 A_T, outside every point: ngspice: Error*}

test char-results-no-point {an output that stops early names the first point it lacks} -body {
    set text [table_output burail_dnor_1 $names]
    set cut [string first "@point 1.5 0.064" $text]
    char::table_results [string range $text 0 [expr {$cut - 1}]] $measures burail_dnor_1 A_T
} -returnCodes error -result {burail_dnor_1 A_T at slew 1.5 ns, load 0.064 pF: ngspice printed no results}

test char-results-twice {a measure printed twice at one point fails} -body {
    char::table_results [table_output burail_dnor_1 $names {0.06 0.0013} q_0 \
        "q_0 = 1e-15 from= 1e-9 to= 2e-9\nq_0 = 2e-15 from= 1e-9 to= 2e-9"] $measures burail_dnor_1 A_T
} -returnCodes error -result {burail_dnor_1 A_T at slew 0.06 ns, load 0.0013 pF: q_0 is given twice}

test char-point-missing {a single-point deck lacking a measure names it} -body {
    char::point_results "@point pins\na_p0_a_t = -1.4e-15 from= 1e-9 to= 2e-9\n@end pins\n" \
        {a_p0_a_t b_p0_a_t} burail_dnor_1 "pins at tt_025C_1v80"
} -returnCodes error -result {burail_dnor_1 pins at tt_025C_1v80: measure b_p0_a_t is missing}

# Side states
test char-pick-slowest {the slowest of two unequal delays, in both orders} -body {
    list [char::pick {0.120 0.135} slowest] [char::pick {0.135 0.120} slowest]
} -result {1 0}

test char-pick-fastest {the fastest of two unequal delays, in both orders} -body {
    list [char::pick {0.120 0.135} fastest] [char::pick {0.135 0.120} fastest]
} -result {0 1}

test char-pick-empty {no candidate is an error, not a zero} -body {
    char::pick {} slowest
} -returnCodes error -result {no side state to pick from}

# Table indices
test char-indices-at-limit {an input transition at max_transition is a table index} -body {
    char::check_indices burail_dnor_1 {0.01 1.5} {0.0005 0.064} 1.5
} -result {}

test char-indices-past {an input transition just past max_transition is refused} -body {
    char::check_indices burail_dnor_1 {0.01 1.505} {0.0005 0.064} 1.5
} -returnCodes error -result {burail_dnor_1: input transition 1.505 ns is past max_transition 1.5 ns}

test char-indices-falling {loads that do not rise are refused} -body {
    char::check_indices burail_dnor_1 {0.01 1.5} {0.0005 0.0005} 1.5
} -returnCodes error -result {burail_dnor_1: loads "0.0005 0.0005" do not rise from above zero}

test char-indices-garbled {a word among the input transitions is refused} -body {
    char::check_indices burail_dnor_1 {0.01 fast} {0.0005 0.064} 1.5
} -returnCodes error -result {burail_dnor_1: slews "0.01 fast" do not rise from above zero}

# max_capacitance
test char-load-between {the load where the transition reaches the limit, between two points} -body {
    format %.4f [char::load_at {0.01 0.02 0.04} {0.5 1.0 2.0} 1.5]
} -result 0.0300

test char-load-just-under {a row that ends just under the limit gives the last load} -body {
    char::load_at {0.01 0.02 0.04} {0.5 1.0 1.499} 1.5
} -result 0.04

test char-load-just-over {a row that ends just over the limit gives a load just under the last} -body {
    expr {[char::load_at {0.01 0.02 0.04} {0.5 1.0 1.501} 1.5] < 0.04}
} -result 1

test char-load-first-over {a transition over the limit at the least load is an error} -body {
    char::load_at {0.01 0.02} {1.6 2.0} 1.5
} -returnCodes error -match glob -result {*at the least load is over 1.5 ns}

# Files
test char-netlist-missing {a missing netlist names the cell and the file} -body {
    char::ports [file join $scratch none.spice] burail_dnor_1
} -returnCodes error -match glob -result {burail_dnor_1: netlist */none.spice is missing; run make extract}

test char-netlist-other {a netlist without the cell's subcircuit fails} -body {
    set file [file join $scratch other.spice]
    set out [open $file w]
    puts $out ".subckt nokit_cell A Y\n.ends"
    close $out
    char::ports $file burail_dnor_1
} -returnCodes error -match glob -result {burail_dnor_1: netlist * holds no .subckt burail_dnor_1}

test char-models-missing {a kit root without the model library fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set code [catch {char::models} message]
    set env(PDK_ROOT) $saved
    list $code $message
} -match glob -result {1 {model library */nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing}}

test char-corner-unknown {an unknown corner is refused} -body {
    char::corner nokit_025C_1v80
} -returnCodes error -match glob -result {unknown corner nokit_025C_1v80*}

test char-cell-unknown {a cell with no description is refused} -body {
    char::cell burail_nokit_1
} -returnCodes error -result {no description of cell burail_nokit_1 in char/cells.tcl}

# Logic model
test char-dnor-arcs {the DNOR arcs: precharge in both side states, one rail at a time in the others} -body {
    lmap scenario [char::scenarios burail_dnor_1] {
        list [dict get $scenario name] [llength [char::copies burail_dnor_1 $scenario]]
    }
} -result {{precharge 2} {evaluation 2} {discharge 2} {A_T 1} {A_F 1}}

test char-mux-no-select-arc {a select pair only moves in precharge, so it has no arc} -body {
    lmap scenario [char::scenarios burail_nsddl_mux2_1] {
        if {[dict get $scenario pin] ni {S_T S_F}} continue
        llength [char::states burail_nsddl_mux2_1 $scenario]
    }
} -result {0 0}

test char-mux-discharge {DIS rises one output in each copy, with the other rails complementary} -body {
    set scenario [lindex [char::scenarios burail_nsddl_mux2_1] 2]
    lmap copy [char::copies burail_nsddl_mux2_1 $scenario] {
        list [dict get $copy switching] [expr {[dict get $copy side A_T] != [dict get $copy side A_F]}]
    }
} -result {{{Y_T rise} 1} {{Y_T rise} 1} {{Y_T rise} 1} {{Y_T rise} 1} {{Y_F rise} 1} {{Y_F rise} 1} {{Y_F rise} 1} {{Y_F rise} 1}}

test char-statetable {the DNOR's statetable rows} -body {
    lindex [char::Statetable [char::cell burail_dnor_1]] 1
} -result {{L - - - : - - : H H} {H H - - : - - : L L} {H L L L : - - : N N} {H L H L : - - : L N} {H L L H : - - : N L} {H L H H : - - : L L}}

# max_capacitance of the built Liberty against a second ngspice run: at the largest input
# slew and the Liberty's max_capacitance, the slowest transition of Y_T must be the limit
test char-max-capacitance {max_capacitance of burail_dnor_1 Y_T at tt_025C_1v80 meets 1.5 ns in ngspice} -body {
    set lib [file join $root build lib burail__tt_025C_1v80.lib]
    set in [open $lib]
    set text [read $in]
    close $in
    set cell [string range $text [string first "cell (burail_dnor_1)" $text] end]
    set pin [string range $cell [string first "pin (Y_T)" $cell] end]
    regexp {max_capacitance : ([0-9.e-]+);} $pin -> capacitance

    set saved_slews $char::slews
    set saved_cells $char::cells
    set char::slews [list [lindex $char::slews end]]
    dict set char::cells burail_dnor_1 loads [list $capacitance]
    set netlist [file join $root build extracted burail_dnor_1.spice]
    set jobs {}
    set plan {}
    foreach scenario [char::scenarios burail_dnor_1] {
        set copies [char::copies burail_dnor_1 $scenario]
        if {![dict exists [lindex $copies 0] switching Y_T]} continue
        lassign [char::table_deck burail_dnor_1 tt_025C_1v80 $scenario $netlist] deck measures
        set folder [file join $scratch maxcap [dict get $scenario name]]
        file mkdir $folder
        set out [open [file join $folder deck.sp] w]
        puts -nonewline $out $deck
        close $out
        lappend jobs [list [dict get $scenario name] $folder [file join $folder deck.sp]]
        dict set plan [dict get $scenario name] $measures
    }
    set outputs [char::pool $jobs 4]
    set worst 0
    dict for {name measures} $plan {
        set results [char::table_results [dict get $outputs $name] $measures burail_dnor_1 $name]
        dict for {measure value} [dict get $results [list [lindex $char::slews 0] $capacitance]] {
            if {[string match s_*_y_t $measure]} {
                set worst [expr {max($worst, $value * 1e9)}]
            }
        }
    }
    set char::slews $saved_slews
    set char::cells $saved_cells
    puts "max_capacitance [expr {$capacitance * 1e3}] fF: slowest Y_T transition [format %.3f $worst] ns"
    expr {abs($worst - $char::max_transition) < 0.05 * $char::max_transition}
} -result 1

# Flip-flop descriptions
test char-flop-copies-kit {the kit register's CLK-to-Q copies capture each level once} -body {
    char::clock_copies sky130_fd_sc_hd__dfxtp_1
} -result {{data {D 0} switching {Q fall}} {data {D 1} switching {Q rise}}}

test char-flop-copies-dual {each dual-rail copy captures a valid pair, so both outputs switch} -body {
    char::clock_copies burail_drtspc_dff_1
} -result {{data {D_T 1 D_F 0} switching {Q_T rise Q_F fall}} {data {D_T 0 D_F 1} switching {Q_T fall Q_F rise}}}

test char-flop-states-dual {leakage states keep the stored pair complementary} -body {
    set states [char::flop_states burail_drtspc_dff_1]
    list [llength $states] [lsort -unique [lmap state $states {expr {[dict get $state IQ_T] ^ [dict get $state IQ_F]}}]]
} -result {16 1}

test char-flop-when {a leakage state names each bit by its output} -body {
    char::flop_when burail_drtspc_dff_1 {D_T 1 D_F 0 CLK 0 IQ_T 0 IQ_F 1}
} -result {D_T&!D_F&!CLK&!Q_T&Q_F}

test char-flop-others {a measured rail holds its partner at the complement} -body {
    list [char::others burail_drtspc_dff_1 D_F 1] [char::others sky130_fd_sc_hd__dfxtp_1 D 1]
} -result {{D_T 0} {}}

test char-flop-follower-unknown {an output that follows no bit of the cell is refused} -body {
    set saved $char::cells
    dict set char::cells sky130_fd_sc_hd__dfxtp_1 outputs {Q IQ_X}
    set code [catch {char::followers sky130_fd_sc_hd__dfxtp_1 D} message]
    set char::cells $saved
    list $code $message
} -result {1 {sky130_fd_sc_hd__dfxtp_1: output Q follows IQ_X, which is no bit of the cell}}

test char-flop-sessions {setup and hold of each rail and edge in 3 by 3, and one pulse session} -body {
    lmap session [char::sessions_of burail_drtspc_dff_1] {
        list [dict get $session name] [llength [dict get $session searches]]
    }
} -result {{{D_T setup rise} 9} {{D_T setup fall} 9} {{D_F setup rise} 9} {{D_F setup fall} 9} {{D_T hold rise} 9} {{D_T hold fall} 9} {{D_F hold rise} 9} {{D_F hold fall} 9} {{CLK pulse} 4}}

test char-flop-captured-level {a setup on a rising D captures 1, a hold on a rising D captures 0} -body {
    set sessions [char::sessions_of sky130_fd_sc_hd__dfxtp_1]
    lmap index {0 2} {dict get [lindex [dict get [lindex $sessions $index] searches] 0] level}
} -result {1 0}

# Clock pulses
test char-pulse-full {a pulse as long as its ramp reaches the rail} -body {
    char::Pulse 1.0 1.5 0.5 0
} -result {0.75 0 1.25 1 1.25 1 1.75 0}

test char-pulse-triangle {a pulse shorter than its ramp stops short of the rail} -body {
    char::Pulse 1.0 1.25 0.5 1
} -result {0.75 1 1.125 0.25 1.5 1}

# Capture criterion
test char-works-rise {a rising capture just past each limit} -body {
    list [char::works 1 1.8 0.901 0.901 1.621] [char::works 1 1.8 0.899 0.901 1.621] \
        [char::works 1 1.8 0.901 0.899 1.621] [char::works 1 1.8 0.901 0.901 1.619]
} -result {1 0 0 0}

test char-works-fall {a falling capture just past each limit} -body {
    list [char::works 0 1.8 0.899 0.899 0.179] [char::works 0 1.8 0.901 0.899 0.179] \
        [char::works 0 1.8 0.899 0.901 0.179] [char::works 0 1.8 0.899 0.899 0.181]
} -result {1 0 0 0}

# Bisection
test char-bracket-orders {unequal candidates give one bracket in either order} -body {
    list [char::bracket -1 1 {-0.5 0 0.5} {0 1 1}] [char::bracket -1 1 {0.5 0 -0.5} {1 1 0}]
} -result {{-0.5 0} {-0.5 0}}

test char-bracket-one {one candidate that works or fails moves one end} -body {
    list [char::bracket -1 1 0.25 1] [char::bracket -1 1 0.25 0]
} -result {{-1 0.25} {0.25 1}}

test char-bracket-broken {a failure above a working candidate is an error, in either order} -body {
    list [catch {char::bracket -1 1 {-0.5 0.5} {1 0}} one] $one [catch {char::bracket -1 1 {0.5 -0.5} {0 1}} two] $two
} -result {1 {fails at 0.5 but works at -0.5} 1 {fails at 0.5 but works at -0.5}}

test char-bracket-outside {a candidate at an end of the bracket is refused} -body {
    char::bracket -1 1 {1} {1}
} -returnCodes error -result {candidate 1 lies outside the bracket -1 to 1}

test char-bracket-empty {no candidate is an error} -body {
    char::bracket -1 1 {} {}
} -returnCodes error -result {0 candidates and 0 outcomes}

test char-candidates {candidates split a bracket evenly} -body {
    list [char::candidates 0 1 1] [char::candidates 0 1 3]
} -result {0.5 {0.25 0.5 0.75}}

test char-step-count {steps to a bracket of the resolution, counted up front} -body {
    list [char::step_count -1.25 1.25] [char::step_count 0 $char::resolution] [char::step_count 0 [expr {2 * $char::resolution}]]
} -result {11 0 1}

# Pulse widths
test char-pulse-greatest {each pulse width is the greater of both levels, in either order} -body {
    set searches {{check high} {check high} {check low} {check low}}
    list [char::pulse_widths $searches {0.12 0.15 0.2 0.18}] [char::pulse_widths $searches {0.15 0.12 0.18 0.2}]
} -result {{high 0.15 low 0.2} {high 0.15 low 0.2}}

test char-pulse-missing {a pulse search that is missing fails} -body {
    char::pulse_widths {{check high}} {0.12}
} -returnCodes error -result {no low pulse search}

# A search session driven by a made-up register whose capture works from a threshold on.
# Each step's output is written from the candidates the session chose.
proc fake_step {key threshold {reference 3.0e-10} {line {}}} {
    set state $char::searching($key)
    set text "ngspice 12 -> tran\n"
    set copy 0
    foreach search [dict get $state session searches] value [dict get $state values] {
        set level [dict get $search level]
        set works [expr {$value >= $threshold}]
        set good [expr {$level ? 1.8 : 0.0}]
        set bad [expr {$level ? 0.0 : 1.8}]
        foreach name [dict get $state names] {
            if {![string match "*_${copy}_q" $name]} continue
            switch -- [string index $name 0] {
                d {set value_out $reference}
                default {set value_out [expr {$works ? $good : $bad}]}
            }
            if {$line ne "" && $name eq [lindex $line 0]} {
                append text "[lindex $line 1]\n"
                continue
            }
            append text [format "%-20s=  %e\n" $name $value_out]
        }
        incr copy
    }
    return $text
}

proc fake_session {threshold {far 0}} {
    set session [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
    char::search_start fake sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $session
    char::search_next fake ""
    while {[dict get $char::searching(fake) step] ne "done"} {
        if {[llength [char::search_next fake [fake_step fake $threshold]]] == 0} break
    }
    return [char::search_values fake]
}

test char-search-converges {the session ends within the resolution above the threshold} -body {
    set values [fake_session 0.0371]
    list [llength $values] [lsort -unique [lmap value $values {
        expr {$value >= 0.0371 + $char::guard && $value - 0.0371 <= $char::resolution + $char::guard}
    }]]
} -result {9 1}

test char-search-negative {a negative threshold is found as well} -body {
    set values [fake_session -0.4125]
    lsort -unique [lmap value $values {
        expr {$value >= -0.4125 + $char::guard && $value + 0.4125 <= $char::resolution + $char::guard}
    }]
} -result 1

test char-search-far-works {a capture that works at the far end of the range fails the search} -body {
    fake_session -2.0
} -returnCodes error -match glob -result {sky130_fd_sc_hd__dfxtp_1 D setup rise at tt_025C_1v80, clock slew 0.01 ns, data slew 0.01 ns: the capture works even at the far end of the search range, -1.25 ns}

test char-search-reference-fails {a capture that fails at the end of the range fails the search} -body {
    fake_session 2.0
} -returnCodes error -match glob -result {*clock slew 0.01 ns, data slew 0.01 ns: the capture fails even at the end of the search range, 1.25 ns}

test char-search-not-ended {values of an unfinished search are refused} -body {
    set session [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
    char::search_start early sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $session
    char::search_values early
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 D setup rise: the search has not ended}

# Step results
proc step_session {} {
    set session [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
    char::search_start step sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $session
    char::search_next step ""
    char::search_next step [fake_step step 0.05]
    return step
}

test char-step-garbled {a garbled measure in a step names the cell, arc and point} -body {
    set key [step_session]
    char::search_next $key [fake_step $key 0.05 3e-10 {v_4_q {v_4_q               =  1.8e+0x}}]
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 D setup rise at tt_025C_1v80 at clock slew 0.5 ns, data slew 0.5 ns: cannot read "v_4_q               =  1.8e+0x"}

test char-step-missing {a missing measure in a step names the cell, arc, point and measure} -body {
    set key [step_session]
    char::search_next $key [fake_step $key 0.05 3e-10 {x_8_q {}}]
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 D setup rise at tt_025C_1v80 at clock slew 1.5 ns, data slew 1.5 ns: measure x_8_q is missing}

test char-step-failed {a measure that ngspice could not make fails the search, never reads as a failed capture} -body {
    set key [step_session]
    char::search_next $key [fake_step $key 0.05 3e-10 {e_2_q {Error: measure  e_2_q  : out of interval}}]
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 D setup rise at tt_025C_1v80 at clock slew 0.01 ns, data slew 1.5 ns: ngspice: Error: measure  e_2_q  : out of interval}

test char-step-reference-failed {a reference delay that ngspice could not measure fails the search} -body {
    set session [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
    char::search_start ref sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $session
    char::search_next ref ""
    char::search_next ref [fake_step ref 0.05 3e-10 {d_0_q {meas d_0_q failed!}}]
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 D setup rise at tt_025C_1v80 at clock slew 0.01 ns, data slew 0.01 ns: ngspice: meas d_0_q failed!}

# Sessions
test char-session-ends-early {an ngspice session that ends before its search is done fails} -body {
    set program [file join $scratch quits]
    set out [open $program w]
    puts $out "#!/bin/sh\necho 'Circuit: cut short'\nexit 0"
    close $out
    file attributes $program -permissions 0755
    char::converse [list [list "nokit quits" [file join $scratch quits_run] deck.sp {apply {{text} {return {tran 1p 1n}}}}]] 1 $program
} -returnCodes error -match glob -result {nokit quits: ngspice ended before the session did*}

test char-session-next-error {an error of a session's next step stops the run with its message} -body {
    set program [file join $scratch echoes]
    set out [open $program w]
    puts $out "#!/bin/sh\nwhile read line; do case \"\$line\" in quit) exit 0;; 'echo @done') echo @done;; esac; done"
    close $out
    file attributes $program -permissions 0755
    char::converse [list [list "nokit echoes" [file join $scratch echoes_run] deck.sp {apply {{text} {error "nokit step: cannot read"}}}]] 1 $program
} -returnCodes error -result {nokit step: cannot read}

test char-session-clean {a session that ends itself keeps its transcript} -body {
    set program [file join $scratch echoes]
    set folder [file join $scratch echoes_clean]
    char::converse [list [list "nokit echoes" $folder deck.sp {apply {{text} {
        incr ::session_steps
        expr {$::session_steps < 3 ? {{echo step}} : {}}
    }}}]] 1 $program
    list $::session_steps [file exists [file join $folder run.out]]
} -setup {set ::session_steps 0} -result {3 1}

# Flip-flop files
test char-flop-netlist-missing {a missing netlist of the kit register names the cell and file} -body {
    char::search_deck sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 [file join $scratch none.spice] \
        [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
} -returnCodes error -match glob -result {sky130_fd_sc_hd__dfxtp_1: netlist */none.spice is missing; run make extract}

test char-flop-clock-netlist-missing {the CLK-to-Q deck of a missing netlist fails} -body {
    char::clock_deck burail_drtspc_dff_1 tt_025C_1v80 [file join $scratch none.spice]
} -returnCodes error -match glob -result {burail_drtspc_dff_1: netlist */none.spice is missing; run make extract}

test char-flop-table-garbled {a garbled CLK-to-Q measure names the cell, arc and point} -body {
    set measures {{d_0_q 0 Q delay} {s_0_q 0 Q slew} {q_0 0 {} charge}}
    char::table_results [table_output sky130_fd_sc_hd__dfxtp_1 {d_0_q s_0_q q_0} {0.8 0.023592} d_0_q \
        "d_0_q = 3.1e-1O targ= 1e-9"] $measures sky130_fd_sc_hd__dfxtp_1 "CLK arc at tt_025C_1v80"
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 CLK arc at tt_025C_1v80 at slew 0.8 ns, load 0.023592 pF: cannot read "d_0_q = 3.1e-1O targ= 1e-9"}

# Liberty of a flip-flop from made-up figures, read by OpenSTA
proc flop_lib {cell} {
    set description [char::cell $cell]
    set loads [dict get $description loads]
    set row7 [lrepeat 7 0.3]
    set table7 [lrepeat 7 $row7]
    set clocks {}
    dict for {output bit} [dict get $description outputs] {
        foreach direction {rise fall} {
            set slew [lrepeat 7 {0.01 0.02 0.04 0.1 0.3 0.8 1.6}]
            dict set clocks [list $output $direction] [list delay $table7 slew $slew energy $table7]
        }
    }
    set constraints {}
    foreach pin [char::data_pins $cell] {
        foreach check {setup hold} {
            foreach edge {rise fall} {
                dict set constraints [list $pin $check $edge] {{0.05 0.1 0.2} {0.01 0.08 0.15} {-0.02 0.05 0.12}}
            }
        }
    }
    set pins {}
    foreach pin [dict get $description inputs] {
        dict set pins $pin {rise 0.0017 fall 0.0016 energy {0.002 0.003}}
    }
    set leakage {}
    foreach state [char::flop_states $cell] {
        lappend leakage $state 0.01
    }
    set text [char::flop_liberty $cell tt_025C_1v80 20.02 $clocks $constraints {high 0.15 low 0.2} $pins $leakage]
    return [char::library tt_025C_1v80 [list $text] flop_test 1]
}

test char-flop-liberty-sta {OpenSTA reads a flip-flop's Liberty without a warning} -body {
    set lib [file join $scratch flop_test.lib]
    set out [open $lib w]
    puts -nonewline $out [flop_lib burail_drtspc_dff_1]
    close $out
    set script [file join $scratch flop_test.tcl]
    set out [open $script w]
    puts $out "read_liberty $lib"
    puts $out {puts "cells [llength [get_lib_cells */*]]"}
    close $out
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $report] [regexp {cells 1} $report]
} -result {0 1}

test char-flop-liberty-groups {one ff group per stored bit, clocked on CLK} -body {
    set pattern {ff \(([A-Z_]+), [A-Z_]+\) .\s+clocked_on : "([A-Z]+)";\s+next_state : "([A-Z_]+)";}
    lmap {all bit clock next} [regexp -all -inline $pattern [flop_lib burail_drtspc_dff_1]] {
        list $bit $clock $next
    }
} -result {{IQ_T CLK D_T} {IQ_F CLK D_F}}

test char-flop-liberty-kinds {the flip-flop's timing groups} -body {
    set text [flop_lib sky130_fd_sc_hd__dfxtp_1]
    lsort [lmap {all type} [regexp -all -inline {timing_type : ([a-z_]+);} $text] {set type}]
} -result {hold_rising min_pulse_width rising_edge setup_rising}

test char-library-unchanged {a library without flip-flops has no constraint template} -body {
    regexp {constraint_template} [char::library tt_025C_1v80 {}]
} -result 0

test char-recheck {a second look finds the capture working at each value and disturbed 30% short} -body {
    set session [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
    set values [lrepeat 9 0.05]
    char::recheck_start again sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $session $values
    set commands [char::recheck_next again ""]
    while {[llength $commands] > 0} {
        set commands [char::recheck_next again [fake_step again 0.04]]
    }
    lmap row [dict get $char::searching(again) outcomes] {lsort -unique $row}
} -result {{{1 1}} {{0 0}}}

# The kit comparison's table reading
source [file join $root char kit.tcl]

test kit-at-exact {a point that the table holds is read as it is} -body {
    kit::at {index_1 {0.01 1.5} index_2 {0.0005 0.01} values {{0.2 0.3} {0.5 0.7}}} 1.5 0.0005
} -result 0.5

test kit-at-between {a load between two points is read on a straight line} -body {
    format %.4f [kit::at {index_1 {0.01 1.5} index_2 {0.0005 0.0105} values {{0.2 0.3} {0.5 0.7}}} 0.01 0.0055]
} -result 0.2500

test kit-at-outside {a point outside the table is an error, not an extrapolation} -body {
    kit::at {index_1 {0.01 1.5} index_2 {0.0005 0.01} values {{0.2 0.3} {0.5 0.7}}} 0.01 0.02
} -returnCodes error -result {0.02 lies outside the index 0.0005 0.01}

test kit-exact {a point held in the table needs no straight line, in either index} -body {
    set table {index_1 {0.01 1.5} index_2 {0.0005 0.01} values {{0.2 0.3} {0.5 0.7}}}
    list [kit::exact $table 0.01 0.01] [kit::exact $table 0.01 0.005] [kit::exact $table 1.0 0.01]
} -result {1 0 0}

test kit-cell-missing {a Liberty file without the cell fails} -body {
    set file [file join $scratch nokit.lib]
    set out [open $file w]
    puts $out "library (nokit) \{\n    cell (\"nokit_dff_1\") \{\n        area : 1;\n    \}\n\}"
    close $out
    kit::cell_tree $file sky130_fd_sc_hd__dfxtp_1
} -returnCodes error -match glob -result {*nokit.lib holds no cell sky130_fd_sc_hd__dfxtp_1}

test kit-figure-missing {a timing group without its table fails} -body {
    set body [dict get [lindex [specify::Children [specify::parse "cell (x) \{ pin (Q) \{ timing () \{ timing_type : rising_edge; cell_rise (s) \{ values (\"1\"); \} \} \} \}" t] group cell] 0] body]
    kit::figures $body
} -returnCodes error -result {pin Q, rising_edge: no cell_fall}

test kit-netlist-missing {the comparison without the extracted kit register fails and says how to extract it} -body {
    kit::main [list -extracted [file join $scratch none] -jobs 1]
} -returnCodes error -match glob -result {sky130_fd_sc_hd__dfxtp_1: netlist */none/sky130_fd_sc_hd__dfxtp_1.spice is missing; run signoff extract*}

test char-check-time {each copy is checked a tenth past its own reference delay} -body {
    set session [lindex [char::sessions_of sky130_fd_sc_hd__dfxtp_1] 0]
    set values [lrepeat 9 0.1]
    set references {}
    for {set copy 0} {$copy < 9} {incr copy} {
        dict set references d_${copy}_q [expr {(3 + $copy) * 1e-10}]
    }
    set times [char::search_times tt_025C_1v80 [dict get $session searches] $values $references]
    lassign [char::step_commands sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $session $values $references check] commands
    set wanted [format %.6gn [expr {[dict get $times t0] + 1.1 * 0.8}]]
    list [llength [lsearch -all -glob $commands "meas tran v_5_q find v(o5_q) at=$wanted"]] \
        [expr {[dict get $times end] > [dict get $times t0] + 1.1 * 1.1}]
} -result {1 1}

test char-flop-pin-sign {a pin charge of the wrong sign fails with the pin and edge} -body {
    char::pin_figures sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 {{a_p0_clk CLK rise} {b_p0_clk CLK fall}} \
        {a_p0_clk 3e-15 b_p0_clk 3e-15 a_supply0 -1e-14 b_supply0 -1e-14} CLK
} -returnCodes error -match glob -result {sky130_fd_sc_hd__dfxtp_1 CLK: the rise charge 3e-15 C has the wrong sign}
