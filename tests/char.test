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
