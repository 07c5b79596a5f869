# Kit multiplexer tests

source [file join $root char kit_mux.tcl]

# Output of an arcs deck at every point, with the delays of the A0 copies as given in s and
# every other measure at a fixed value; skip leaves one measure out, and garble writes one
# as a word
proc arcs_output {measures first second {skip ""} {garble ""}} {
    set text ""
    foreach slew $kit_mux::slews {
        foreach load [dict get [char::cell sky130_fd_sc_hd__mux2i_1] loads] {
            append text "@point $slew $load\n"
            foreach measure $measures {
                lassign $measure name copy output what
                set value [switch -- $what {
                    delay {expr {$copy == 0 ? $first : $copy == 1 ? $second : 5e-11}}
                    slew {expr {3e-11}}
                    charge {expr {[string match q_rise* $name] ? -4e-15 : 4e-15}}
                }]
                if {$name eq $skip} continue
                if {$name eq $garble} {
                    set value 1.2.3
                }
                append text "$name                =  $value targ= 1e-10 trig= 0\n"
            }
            append text "@end $slew $load\n"
        }
    }
    return $text
}

proc leakage_output {states} {
    set text "@point leakage\n"
    set index 0
    foreach levels $states {
        append text "l_$index = -[expr {1e-11 * ($index + 1)}]\n"
        incr index
    }
    return "${text}@end leakage\n"
}

set mux_cell sky130_fd_sc_hd__mux2i_1
set mux_copies [kit_mux::copies $mux_cell]
set mux_measures [lindex [kit_mux::deck $mux_cell tt_025C_1v80 [file join $root tests cases kit_mux.spice] $mux_copies] 1]
set mux_states [char::combinations {A0 A1 S}]

test kit-mux-copies {each input switches Y in two states of the others} -body {
    lmap copy $mux_copies {list [dict get $copy pin] [dict get $copy side] [dict get $copy switching]}
} -result {{A0 {A1 0 S 0} {Y fall}} {A0 {A1 1 S 0} {Y fall}} {A1 {A0 0 S 1} {Y fall}} {A1 {A0 1 S 1} {Y fall}} {S {A0 1 A1 0} {Y rise}} {S {A0 0 A1 1} {Y fall}}}

test kit-mux-slowest-second {the slower copy is kept when it comes second} -body {
    set figures [kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 4e-11 7e-11] $mux_states [leakage_output $mux_states]]
    format %.4f [lindex [dict get $figures delays [list A0 Y fall {0.15 0.004}]] 0]
} -result 0.0700

test kit-mux-slowest-first {the slower copy is kept when it comes first} -body {
    set figures [kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 7e-11 4e-11] $mux_states [leakage_output $mux_states]]
    format %.4f [lindex [dict get $figures delays [list A0 Y rise {1.5 0.032}]] 0]
} -result 0.0700

test kit-mux-capacitance {input capacitance from the charge of the input's source} -body {
    set figures [kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 4e-11 7e-11] $mux_states [leakage_output $mux_states]]
    format %.3f [expr {1e3 * [dict get $figures capacitance S]}]
} -result 2.222

test kit-mux-leakage {leakage of each state in nW} -body {
    set figures [kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 4e-11 7e-11] $mux_states [leakage_output $mux_states]]
    lmap state [lrange [dict get $figures leakage] 0 1] {format %.3f [lindex $state 0]}
} -result {0.018 0.036}

test kit-mux-missing {a missing measure stops with its point} -body {
    kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 4e-11 7e-11 d_rise_2_y] $mux_states [leakage_output $mux_states]
} -returnCodes error -match glob -result {*arcs at tt_025C_1v80 at slew 0.01 ns, load 0.0005 pF: measure d_rise_2_y is missing*}

test kit-mux-garbled {a measure that is not a number stops the run} -body {
    kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 4e-11 7e-11 "" s_fall_0_y] $mux_states [leakage_output $mux_states]
} -returnCodes error -match glob -result {*cannot read "s_fall_0_y*}

test kit-mux-negative {a delay that is not positive stops the run} -body {
    kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures -1e-12 7e-11] $mux_states [leakage_output $mux_states]
} -returnCodes error -match glob -result {*A0 rise at tt_025C_1v80*delay -0.001*}

test kit-mux-leakage-missing {a missing leakage state stops the run} -body {
    kit_mux::figures $mux_cell tt_025C_1v80 $mux_copies $mux_measures \
        [arcs_output $mux_measures 4e-11 7e-11] $mux_states [leakage_output [lrange $mux_states 0 6]]
} -returnCodes error -match glob -result {*measure l_7 is missing*}

# Liberty delays, slowest and fastest, in both orders of the related pins
set mux_body [kit::cell_tree [file join $root tests cases kit_mux.lib] burail_nsddl_mux2_1]

test kit-mux-liberty-slowest {the slower of two related pins, listed in either order} -body {
    list [lrange [kit_mux::liberty_delay $mux_body {A_T B_T} Y_T rise 0.15 0.004] 0 1] \
        [lrange [kit_mux::liberty_delay $mux_body {B_T A_T} Y_T rise 0.15 0.004] 0 1]
} -result {{0.4 A_T} {0.4 A_T}}

test kit-mux-liberty-slowest-reversed {the slower pin second in the file} -body {
    lrange [kit_mux::liberty_delay $mux_body {A_F B_F} Y_F rise 0.15 0.004] 0 1
} -result {0.5 B_F}

test kit-mux-liberty-fastest {the fastest of the groups with a condition} -body {
    lrange [kit_mux::liberty_delay $mux_body DIS Y_T rise 0.15 0.004 1] 0 1
} -result {0.2 DIS}

test kit-mux-liberty-between {a point between the indices is on a straight line} -body {
    format %.3f [lindex [kit_mux::liberty_delay $mux_body A_T Y_T rise 0.08 0.004] 0]
} -result 0.300

test kit-mux-liberty-none {no group for the edge} -body {
    kit_mux::liberty_delay $mux_body A_T Y_T fall 0.15 0.004
} -returnCodes error -match glob -result {*no cell_fall from A_T to Y_T*}

test kit-mux-liberty-no-capacitance {a pin without capacitance} -body {
    kit_mux::liberty_pins $mux_body {A_T B_T}
} -returnCodes error -match glob -result {*pin B_T has no capacitance*}

test kit-mux-liberty-leakage {least, greatest and the cell's leakage} -body {
    kit_mux::liberty_leakage $mux_body
} -result {0.2 3.5 1.5}
