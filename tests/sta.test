# STA bound tests

source [file join $root block bounds.tcl]
source [file join $root block netlist.tcl]

# Round a slack to the printed grid
proc ps3 {value} {
    return [format %.3f $value]
}

# Make an OpenSTA report of two rows of each bound and OpenSTA's own lines
proc sta_report {} {
    return [join {
        "sta: reading 6_final.v, 6_final.spef and 6_final.sdc"
        "Warning: a line of OpenSTA's own"
        "capture u_out_t/D 3585.465 53.526 0.090 3698.924 -36.473"
        "capture u_out_f/D 3585.465 55.299 0.097 3698.934 -36.870"
        "launch select[1].u_f level2[0].u_mux/S_F 3698.799 340.357 0.188 3584.694 317.935"
        "launch select[2].u_t u_level3/S_T 3696.978 330.629 0.187 3585.421 228.503"
        "evaluation u_out_t/D level1[0].u_mux/PRE 2500.000 1009.482 1028.634 1198.924 99.447"
        "evaluation u_out_f/D level1[1].u_mux/PRE 2500.000 1009.797 1052.998 1198.934 100.425"
        "end capture 2 launch 2 evaluation 2"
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

# Evaluation bound
test sta-evaluation-just-met {a path that reaches D 0.1 ps before the setup time} -body {
    ps3 [bounds::evaluation {{2500.000 1009.797 2588.612 1198.934 100.425}}]
} -result 0.100

test sta-evaluation-just-missed {a path that reaches D 0.1 ps after the setup time is negative} -body {
    set slack [bounds::evaluation {{2500.000 1009.797 2588.812 1198.934 100.425}}]
    list [ps3 $slack] [expr {$slack < 0}]
} -result {-0.100 1}

test sta-evaluation-signs {each figure moves the evaluation slack its own way, by its own amount} -body {
    set row {2500.000 1009.797 1052.998 1198.934 100.425}
    set base [bounds::evaluation_slack $row]
    lmap index {0 1 2 3 4} {
        ps3 [expr {[bounds::evaluation_slack [lreplace $row $index $index \
            [expr {[lindex $row $index] + 1.0}]]] - $base}]
    }
} -result {1.000 -1.000 -1.000 1.000 -1.000}

test sta-evaluation-least {the least evaluation slack comes out in either order} -body {
    set short {2500.000 1009.482 1028.634 1198.924 99.447}
    set long {2500.000 1009.797 1052.998 1198.934 100.425}
    list [ps3 [bounds::evaluation [list $short $long]]] [ps3 [bounds::evaluation [list $long $short]]]
} -result {1535.714 1535.714}

test sta-evaluation-no-rows {an evaluation bound over no rows is an error} -body {
    bounds::evaluation {}
} -returnCodes error -result {no evaluation rows}

# Least, greatest, following and row checks
test sta-greatest-order {the greatest of unequal values, either way round and negative} -body {
    list [bounds::greatest {-2.5 1.25}] [bounds::greatest {1.25 -2.5}] [bounds::greatest {1 3 2}]
} -result {1.25 1.25 3}

test sta-greatest-empty {the greatest of nothing is an error, not zero} -body {
    bounds::greatest {}
} -returnCodes error -result {no values to take the greatest of}

test sta-following-order {the first rise after a time, whichever order the rises come in} -body {
    list [bounds::following {12500 2500 7500} 0] [bounds::following {2500 12500} 0] \
        [bounds::following {2500 12500} 2500]
} -result {2500 2500 12500}

test sta-following-none {no rise after the time is an error} -body {
    bounds::following {2500 5000} 5000
} -returnCodes error -result {no time in {2500 5000} comes after 5000}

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
        [lmap row [dict get $rows evaluation] {join [lrange $row 0 1] " from "}] \
        [lindex [dict get $rows capture] 1 1] [lindex [dict get $rows evaluation] 1 2]
} -result {{u_out_t/D u_out_f/D} {{select[1].u_f to level2[0].u_mux/S_F} {select[2].u_t to u_level3/S_T}}\
    {{u_out_t/D from level1[0].u_mux/PRE} {u_out_f/D from level1[1].u_mux/PRE}}\
    {3585.465 55.299 0.097 3698.934 -36.870} {2500.000 1009.797 1052.998 1198.934 100.425}}

test sta-parse-bounds {the parsed rows give the bounds of the rows} -body {
    set rows [bounds::parse [sta_report]]
    list [ps3 [bounds::capture [lmap row [dict get $rows capture] {lindex $row 1}]]] \
        [ps3 [bounds::launch [lmap row [dict get $rows launch] {lindex $row 2}]]] \
        [ps3 [bounds::evaluation [lmap row [dict get $rows evaluation] {lindex $row 2}]]]
} -result {-23.370 136.715 1535.714}

test sta-parse-missing-capture {a capture line lost from the report} -body {
    bounds::parse [changed_report "capture u_out_f/D 3585.465 55.299 0.097 3698.934 -36.870\n" ""]
} -returnCodes error -result {the OpenSTA report has 1 capture lines but its end line counts 2}

test sta-parse-missing-launch {every launch line lost from the report} -body {
    set text [sta_report]
    regsub -all -line {^launch .*\n} $text "" text
    bounds::parse [string map {"launch 2" "launch 0"} $text]
} -returnCodes error -result {the OpenSTA report has no launch lines}

test sta-parse-missing-evaluation {an evaluation line lost from the report} -body {
    set text [sta_report]
    regsub -line {^evaluation u_out_f/D .*\n} $text "" text
    bounds::parse $text
} -returnCodes error -result {the OpenSTA report has 1 evaluation lines but its end line counts 2}

test sta-parse-no-evaluation {a report with no evaluation lines at all} -body {
    set text [sta_report]
    regsub -all -line {^evaluation .*\n} $text "" text
    bounds::parse [string map {"evaluation 2" "evaluation 0"} $text]
} -returnCodes error -result {the OpenSTA report has no evaluation lines}

test sta-parse-missing-end {a report cut off before its end line} -body {
    bounds::parse [changed_report "end capture 2 launch 2 evaluation 2" ""]
} -returnCodes error -result {the OpenSTA report has no end line, so it stopped early}

test sta-parse-empty {an empty report} -body {
    bounds::parse ""
} -returnCodes error -result {the OpenSTA report has no end line, so it stopped early}

test sta-parse-garbled-figure {a garbled figure names the line, the register and the field} -body {
    bounds::parse [changed_report " 53.526 " " 53.5x6 "]
} -returnCodes error -result {capture line 3 (u_out_t/D) dnor_delay "53.5x6" is not a number}

test sta-parse-garbled-short {a launch line cut short} -body {
    bounds::parse [changed_report "3584.694 317.935" "3584.694"]
} -returnCodes error -match glob -result {launch line 5 (select\[1\].u_f to level2\[0\].u_mux/S_F) has 4 figures*}

test sta-parse-garbled-evaluation {a garbled evaluation figure names the line, the path and the field} -body {
    bounds::parse [changed_report " 99.447" " 99.44.7"]
} -returnCodes error -result {evaluation line 7 (u_out_t/D from level1[0].u_mux/PRE) setup "99.44.7" is not a number}

test sta-parse-evaluation-short {an evaluation line with no period} -body {
    bounds::parse [changed_report "PRE 2500.000 1009.797" "PRE 1009.797"]
} -returnCodes error -match glob -result {evaluation line 8 (u_out_f/D from level1\[1\].u_mux/PRE) has 4 figures*}

test sta-parse-garbled-end {a garbled end line} -body {
    bounds::parse [changed_report "end capture 2 launch 2" "end capture two launch 2"]
} -returnCodes error -result {garbled end line 9: "end capture two launch 2 evaluation 2"}

test sta-parse-end-without-evaluation {an end line that leaves out the evaluation count} -body {
    bounds::parse [changed_report "launch 2 evaluation 2" "launch 2"]
} -returnCodes error -result {garbled end line 9: "end capture 2 launch 2"}

# Netlist comparison
test sta-netlist-read {subcircuits without comments or spacing, with continuation lines joined} -body {
    netlist::subcircuits [join {
        "* a comment"
        ".subckt cell A  Y VGND"
        "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8"
        "+ w=0.42 l=0.15"
        ".ends"
        ".SUBCKT other B"
        ".ENDS"
    } \n]
} -result {cell {{.subckt cell A Y VGND} {X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} other {{.SUBCKT other B}}}

test sta-netlist-no-ends {a subcircuit cut off before .ends} -body {
    netlist::subcircuits ".subckt cell A Y\nX0 Y A VGND VGND nfet"
} -returnCodes error -result {subcircuit cell has no .ends}

test sta-netlist-empty {a netlist with no subcircuit} -body {
    netlist::same "* nothing here\n" $scratch
} -returnCodes error -result {the netlist holds no subcircuit}

test sta-netlist-differs {a device one width off fails, the same netlist passes} -body {
    set folder [file join $scratch extracted]
    file mkdir $folder
    set channel [open [file join $folder cell.spice] w]
    puts $channel "* cell, extracted\n.subckt cell A Y\nX0 Y A VGND VGND nfet w=0.42 l=0.15\n.ends"
    close $channel
    list [netlist::same "* from signoff\n.subckt cell A Y\nX0 Y A VGND VGND nfet  w=0.42 l=0.15\n.ends" $folder] \
        [catch {netlist::same ".subckt cell A Y\nX0 Y A VGND VGND nfet w=0.84 l=0.15\n.ends" $folder} message] \
        $message
} -match glob -result {cell 1 {cell differs from */cell.spice, from which the Liberty was characterised}}

test sta-netlist-missing-file {a subcircuit with no extracted file of its own} -body {
    netlist::same ".subckt nocell A\n.ends" [file join $scratch extracted]
} -returnCodes error -match glob -result {cannot read */nocell.spice}

# The script
test sta-script-register-once {the register cell is named in one place in the script} -body {
    set channel [open [file join $root block sta.tcl]]
    set text [read $channel]
    close $channel
    regexp -all {burail_drtspc_dff_1} $text
} -result 1

test sta-script-no-corner {the script stops without a corner} -body {
    set saved [array get env SIGNOFF_CORNER]
    unset -nocomplain env(SIGNOFF_CORNER)
    set command [list tclsh [file join $root block sta.tcl]]
    set result [list [catch {exec {*}$command} message] $message]
    array set env $saved
    set result
} -match glob -result {1 {*-corner is required*}}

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
    puts $out "report_checks -path_delay min -through u_dnor/DIS -to \[get_pins {u_out/D_T u_out/D_F}\] -digits 4"
    close $out
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    regexp -line {^\s*(-?[0-9.]+)\s+slack} $report -> theirs
    puts "capture slack: script $ours ps, OpenSTA hold check [format %.3f [expr {$theirs * 1000}]] ps; launch slack $launch ps"
    expr {abs($ours - $theirs * 1000) < 0.5}
} -result 1

# Copy the routed views into a folder of their own, with one file changed
proc changed_block {name file from to} {
    global root scratch
    set block [file join $scratch $name]
    file mkdir $block
    foreach view {6_final.v 6_final.spef 6_final.sdc} {
        file copy -force [file join $root build block $view] $block
    }
    set channel [open [file join $block $file]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "changed_block: \"$from\" is not in $file"
    }
    set channel [open [file join $block $file] w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $block
}

test sta-script-no-dis {OpenSTA's part stops on an SDC without the DIS clock, and the script fails} -body {
    set block [changed_block no_dis 6_final.sdc "create_generated_clock -name dis" "# create_generated_clock -name dis"]
    set command [list tclsh [file join $root block sta.tcl] -corner tt_025C_1v80 -block $block]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [regexp -line {^(capture|launch|evaluation)_slack_ps = } $output] \
        [regexp {defines no clock dis} $output]
} -result {1 0 1}

test sta-script-garbled-spef {a SPEF that OpenSTA cannot read fails} -body {
    set block [changed_block garbled_spef 6_final.spef "*D_NET" "*D_NOT"]
    set command [list tclsh [file join $root block sta.tcl] -corner tt_025C_1v80 -block $block]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [regexp -line {^(capture|launch|evaluation)_slack_ps = } $output] \
        [regexp {sta exited with status} $output]
} -result {1 0 1}

test sta-script-net-missing {a SPEF without the net of the DNOR's true output fails and names it} -body {
    set channel [open [file join $root build block 6_final.spef]]
    set text [read $channel]
    close $channel
    regexp -line {^\*([0-9]+) n_t$} $text -> index
    regexp "\\*D_NET \\*$index \[^\n\]*?\n.*?\\*END\n" $text section
    set block [changed_block net_missing 6_final.spef $section ""]
    set command [list tclsh [file join $root block sta.tcl] -corner tt_025C_1v80 -block $block]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [regexp -line {^(capture|launch|evaluation)_slack_ps = } $output] \
        [regexp {has no parasitics for the nets of 1 drivers: u_dnor/Y_T} $output]
} -result {1 0 1}

test sta-script-signoff-netlist {under signoff, a cell netlist unlike the characterised one fails} -body {
    set extracted [file join $root build extracted burail_dnor_1.spice]
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set file [file join $scratch burail_dnor_1_wide.spice]
    set channel [open $file w]
    puts -nonewline $channel [regsub {w=0\.42} $text {w=0.84}]
    close $channel
    set env(SIGNOFF_NETLIST) $file
    set command [list tclsh [file join $root block sta.tcl] -corner tt_025C_1v80]
    set status [catch {exec {*}$command 2>@1} output]
    unset env(SIGNOFF_NETLIST)
    list $status [regexp {burail_dnor_1 differs from} $output]
} -result {1 1}

# The evaluation slack of the script against OpenSTA's own setup check from PRE at the first
# level to the output registers, read with SIGNOFF_CORNER as signoff sets it
test sta-script-evaluation {the evaluation slack at tt_025C_1v80 matches OpenSTA's setup check from PRE} -body {
    set saved [array get env SIGNOFF_CORNER]
    set env(SIGNOFF_CORNER) tt_025C_1v80
    set output [exec tclsh [file join $root block sta.tcl] 2>@1]
    unset env(SIGNOFF_CORNER)
    array set env $saved
    regexp -line {^evaluation_slack_ps = (-?[0-9]+\.[0-9]{3})$} $output -> ours

    set block [file join $root build block]
    set script [file join $scratch setup.tcl]
    set out [open $script w]
    puts $out "read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    puts $out "read_liberty [file join $root lib burail__tt_025C_1v80.lib]"
    puts $out "read_verilog [file join $block 6_final.v]"
    puts $out "link_design burail_block"
    puts $out "read_spef [file join $block 6_final.spef]"
    puts $out "read_sdc [file join $block 6_final.sdc]"
    puts $out "set_propagated_clock \[all_clocks\]"
    puts $out "report_checks -path_delay max -through \[get_pins {level1\[*\].u_mux/PRE}\] -to \[get_pins {u_out/D_T u_out/D_F}\] -digits 4"
    close $out
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    regexp -line {^\s*(-?[0-9.]+)\s+slack} $report -> theirs
    puts "evaluation slack: script $ours ps, OpenSTA setup check [format %.3f [expr {$theirs * 1000}]] ps"
    expr {abs($ours - $theirs * 1000) < 0.5}
} -result 1
