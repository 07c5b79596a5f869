# STA bound tests

source [file join $root block bounds.tcl]

# Round a slack to the printed grid
proc ps3 {value} {
    return [format %.3f $value]
}

# Make an OpenSTA report of two capture rows, two launch rows and OpenSTA's own lines
proc sta_report {} {
    return [join {
        "sta: reading 6_final.v, 6_final.spef and 6_final.sdc"
        "Warning: a line of OpenSTA's own"
        "capture u_out_t 3585.465 53.526 0.090 3698.924 -36.473"
        "capture u_out_f 3585.465 55.299 0.097 3698.934 -36.870"
        "launch select[1].u_f level2[0].u_mux/S_F 3698.799 340.357 0.188 3584.694 317.935"
        "launch select[2].u_t u_level3/S_T 3696.978 330.629 0.187 3585.421 228.503"
        "end capture 2 launch 2"
    } \n]
}

# Change one piece of the report, checking it was there
proc changed_report {from to} {
    set text [sta_report]
    if {[string first $from $text] < 0} {
        error "changed_report: \"$from\" is not in the report"
    }
    return [string map [list $from $to] $text]
}

# Capture bound
test sta-capture-just-met {a capture row 0.001 ps clear of the hold time} -body {
    ps3 [bounds::capture {{3585.465 53.526 0.090 3698.924 -59.844}}]
} -result 0.001

test sta-capture-just-missed {a capture row 0.001 ps inside the hold time is negative} -body {
    set slack [bounds::capture {{3585.465 53.526 0.090 3698.924 -59.842}}]
    list [ps3 $slack] [expr {$slack < 0}]
} -result {-0.001 1}

test sta-capture-least {the least capture slack comes out in either order} -body {
    set early {3585.465 53.526 0.090 3698.924 -36.473}
    set late {3585.465 55.299 0.097 3698.934 -36.870}
    list [ps3 [bounds::capture [list $early $late]]] [ps3 [bounds::capture [list $late $early]]]
} -result {-23.370 -23.370}

# Launch bound
test sta-launch-just-met {a select 0.001 ps after the DNOR nodes are low} -body {
    ps3 [bounds::launch {{3698.799 340.357 0.188 3584.694 454.649}}]
} -result 0.001

test sta-launch-just-missed {a select 0.001 ps before the DNOR nodes are low is negative} -body {
    set slack [bounds::launch {{3698.799 340.357 0.188 3584.694 454.651}}]
    list [ps3 $slack] [expr {$slack < 0}]
} -result {-0.001 1}

test sta-launch-least {the least launch slack comes out in either order} -body {
    set near {3698.799 340.357 0.188 3584.694 317.935}
    set far {3696.978 330.629 0.187 3585.421 228.503}
    list [ps3 [bounds::launch [list $near $far]]] [ps3 [bounds::launch [list $far $near]]]
} -result {136.715 136.715}

# Least and row checks
test sta-least-order {the least of unequal values, either way round and negative} -body {
    list [bounds::least {2.5 -1.25}] [bounds::least {-1.25 2.5}] [bounds::least {3 1 2}]
} -result {-1.25 -1.25 1}

test sta-least-empty {the least of nothing is an error, not zero} -body {
    bounds::least {}
} -returnCodes error -result {no values to take the least of}

test sta-capture-no-rows {a capture bound over no rows is an error} -body {
    bounds::capture {}
} -returnCodes error -result {no capture rows}

test sta-row-short {a row one figure short names the fields it wants} -body {
    bounds::launch {{3698.799 340.357 0.188 3584.694}}
} -returnCodes error -match glob -result {launch row has 4 figures, not the 5 of *mux_delay*}

test sta-row-not-numbers {an empty figure, a word, nan and a hex number are refused} -body {
    lmap value {{} abc nan 0x10} {
        catch {bounds::capture_slack [list 1 2 3 4 $value]} message
        set message
    }
} -result {{capture row hold "" is not a number} {capture row hold "abc" is not a number}\
    {capture row hold "nan" is not a number} {capture row hold "0x10" is not a number}}

# Report parser
test sta-parse-good {a whole report gives its rows and skips OpenSTA's own lines} -body {
    set rows [bounds::parse [sta_report]]
    list [lmap row [dict get $rows capture] {lindex $row 0}] \
        [lmap row [dict get $rows launch] {join [lrange $row 0 1] " to "}] \
        [lindex [dict get $rows capture] 1 1]
} -result {{u_out_t u_out_f} {{select[1].u_f to level2[0].u_mux/S_F} {select[2].u_t to u_level3/S_T}}\
    {3585.465 55.299 0.097 3698.934 -36.870}}

test sta-parse-bounds {the parsed rows give the bounds of the rows} -body {
    set rows [bounds::parse [sta_report]]
    list [ps3 [bounds::capture [lmap row [dict get $rows capture] {lindex $row 1}]]] \
        [ps3 [bounds::launch [lmap row [dict get $rows launch] {lindex $row 2}]]]
} -result {-23.370 136.715}

test sta-parse-missing-capture {a capture line lost from the report} -body {
    bounds::parse [changed_report "capture u_out_f 3585.465 55.299 0.097 3698.934 -36.870\n" ""]
} -returnCodes error -result {the OpenSTA report has 1 capture lines but its end line counts 2}

test sta-parse-missing-launch {every launch line lost from the report} -body {
    set text [sta_report]
    regsub -all -line {^launch .*\n} $text "" text
    bounds::parse [string map {"launch 2" "launch 0"} $text]
} -returnCodes error -result {the OpenSTA report has no launch lines}

test sta-parse-missing-end {a report cut off before its end line} -body {
    bounds::parse [changed_report "end capture 2 launch 2" ""]
} -returnCodes error -result {the OpenSTA report has no end line, so it stopped early}

test sta-parse-empty {an empty report} -body {
    bounds::parse ""
} -returnCodes error -result {the OpenSTA report has no end line, so it stopped early}

test sta-parse-garbled-figure {a garbled figure names the line, the register and the field} -body {
    bounds::parse [changed_report " 53.526 " " 53.5x6 "]
} -returnCodes error -result {capture line 3 (u_out_t) dnor_delay "53.5x6" is not a number}

test sta-parse-garbled-short {a launch line cut short} -body {
    bounds::parse [changed_report "3584.694 317.935" "3584.694"]
} -returnCodes error -match glob -result {launch line 5 (select\[1\].u_f to level2\[0\].u_mux/S_F) has 4 figures*}

test sta-parse-garbled-end {a garbled end line} -body {
    bounds::parse [changed_report "end capture 2 launch 2" "end capture two launch 2"]
} -returnCodes error -result {garbled end line 7: "end capture two launch 2"}

# The script
test sta-script-missing-view {the script stops on a missing view and names it} -body {
    set block [file join $scratch empty_block]
    file mkdir $block
    set command [list tclsh [file join $root block sta.tcl] -corner tt_025C_1v80 -block $block]
    list [catch {exec {*}$command} message] $message
} -match glob -result {1 {*cannot read */empty_block/6_final.v*}}

# The capture slack of the script against OpenSTA's own hold check of the same path: the
# two sum the same delays by different routes, so they agree to well under a picosecond
test sta-script-routed {the capture slack at tt_025C_1v80 matches OpenSTA's hold check through the DNOR} -body {
    set output [exec tclsh [file join $root block sta.tcl] -corner tt_025C_1v80 2>@1]
    regexp -line {^capture_slack_ps = (-?[0-9]+\.[0-9]{3})$} $output -> ours
    regexp -line {^launch_slack_ps = (-?[0-9]+\.[0-9]{3})$} $output -> launch

    set block [file join $root build block]
    set script [file join $scratch hold.tcl]
    set out [open $script w]
    puts $out "read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    puts $out "read_liberty [file join $root lib burail__tt_025C_1v80.lib]"
    puts $out "read_verilog [file join $block 6_final.v]"
    puts $out "link_design burail_block"
    puts $out "read_spef [file join $block 6_final.spef]"
    puts $out "read_sdc [file join $block 6_final.sdc]"
    puts $out "set_propagated_clock \[all_clocks\]"
    puts $out "report_checks -path_delay min -through u_dnor/DIS -to \[get_pins {u_out_t/D u_out_f/D}\] -digits 4"
    close $out
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    regexp -line {^\s*(-?[0-9.]+)\s+slack} $report -> theirs
    puts "capture slack: script $ours ps, OpenSTA hold check [format %.3f [expr {$theirs * 1000}]] ps; launch slack $launch ps"
    expr {abs($ours - $theirs * 1000) < 0.5}
} -result 1
