# Specify block tests

source [file join $root char specify.tcl]

set cases [file join $root tests cases]
set small_lib [file join $cases specify_small.lib]

# Whole text of a file
proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Write text to a file under the scratch folder and return its path
proc scratch_file {name text} {
    global scratch
    set file [file join $scratch $name]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Copy of the small Liberty with one piece of text changed
proc garbled_lib {name from to} {
    global small_lib
    set text [read_text $small_lib]
    if {[string first $from $text] < 0} {
        error "garbled_lib: \"$from\" is not in $small_lib"
    }
    return [scratch_file $name [string map [list $from $to] $text]]
}

# Run the generator into a scratch folder
proc generate {lib verilog out} {
    global scratch
    specify::main [list -lib $lib -verilog $verilog -out [file join $scratch $out]]
}

# Written Verilog of the small cell from a Liberty
proc small_verilog {lib out} {
    global cases scratch
    generate $lib $cases $out
    return [read_text [file join $scratch $out specify_small.v]]
}

# Path lines of a written specify block
proc paths {verilog} {
    return [regexp -all -inline -line {^[ \t]*\(.*=>.*\) = .*;$} $verilog]
}

# Middle point
test specify-middle-3x3 {the middle of a 3x3 table is row 1, column 1} -body {
    specify::middle {
        index_1 {0.01 0.1 1}
        index_2 {0.001 0.01 0.1}
        values {{1 2 3} {4 5 6} {7 8 9}}
    }
} -result 5

test specify-middle-7x7 {the middle of a 7x7 table is row 3, column 3} -body {
    set index {1 2 3 4 5 6 7}
    set values [lmap row $index {lmap column $index {expr {$row * 10 + $column}}}]
    specify::middle [dict create index_1 $index index_2 $index values $values]
} -result 44

test specify-middle-sizes {a table with fewer rows than index_1 is refused} -body {
    specify::middle {index_1 {1 2 3} index_2 {1 2} values {{1 2} {3 4}}}
} -returnCodes error -result {values has 2 rows for 3 in index_1}

# Paths of the small cell
test specify-order {paths come by output, then related pin, in Liberty order} -body {
    paths [small_verilog $small_lib order]
} -result [list \
    {        (A => Y) = 0.150;} \
    {        (PRE => Y) = (0.250, 0.088);} \
    {        (DIS => Y) = 0.031;} \
    {        (A => Z) = 0.412;}]

test specify-two-sided {an arc with cell_rise and cell_fall gives both} -body {
    lsearch -inline -all [paths [small_verilog $small_lib two]] *PRE*
} -result [list {        (PRE => Y) = (0.250, 0.088);}]

test specify-one-sided {an arc with one table gives a single value} -body {
    lsearch -inline -all [paths [small_verilog $small_lib one]] *A*
} -result [list {        (A => Y) = 0.150;} {        (A => Z) = 0.412;}]

test specify-when-left-out {the arc under a when condition is left out, and the comment says so} -body {
    set verilog [small_verilog $small_lib when]
    list [lsearch -inline -all [paths $verilog] *DIS*] \
        [regexp {when condition[^\n]*left out} $verilog]
} -result [list [list {        (DIS => Y) = 0.031;}] 1]

test specify-rerun {a run on its own output gives the same file, with one block} -body {
    set once [small_verilog $small_lib first]
    generate $small_lib [file join $scratch first] second
    set twice [read_text [file join $scratch second specify_small.v]]
    list [expr {$once eq $twice}] [regexp -all -line {^\s*specify$} $twice]
} -result {1 1}

test specify-source-kept {the source folder is refused as the output folder} -body {
    specify::main [list -lib $small_lib -verilog $cases -out $cases]
} -returnCodes error -match glob -result {*specify_small*write over*specify_small.v}

test specify-compiles {the written Verilog compiles with its specify block} -body {
    small_verilog $small_lib compile
    exec iverilog -g2012 -gspecify -o [file join $scratch compile small.vvp] \
        [file join $scratch compile specify_small.v]
} -result {}

# Failures
test specify-no-lib {a missing Liberty file is named} -body {
    generate [file join $scratch none.lib] $cases none
} -returnCodes error -match glob -result {*none.lib*no such file*}

test specify-no-verilog {a missing Verilog file is named with its cell} -body {
    generate $small_lib [file join $scratch nowhere] none
} -returnCodes error -match glob -result {*cell specify_small*nowhere/specify_small.v*no such*}

test specify-no-endmodule {Verilog with no endmodule names the file and the cell} -body {
    set text [string map {endmodule {}} [read_text [file join $cases specify_small.v]]]
    set file [scratch_file [file join open specify_small.v] $text]
    generate $small_lib [file dirname $file] none
} -returnCodes error -match glob -result {*open/specify_small.v: module specify_small has no endmodule}

test specify-unbalanced {a timing group left open names the cell and pin it is in} -body {
    set end "0.17, 0.18, 0.19\");\n                \}"
    generate [garbled_lib unbalanced.lib "$end\n            \}" $end] $cases none
} -returnCodes error -match glob \
    -result {*unbalanced.lib: unbalanced braces*cell (specify_small) pin (Y) timing ()*}

test specify-short-row {a values row one number short names the cell, pin and table} -body {
    generate [garbled_lib short.lib {"0.14, 0.1504, 0.16"} {"0.14, 0.1504"}] $cases none
} -returnCodes error -match glob \
    -result {*short.lib: cell specify_small, pin Y, timing from A, cell_fall: values row 2 has 2 *}

test specify-not-a-number {a word in a table names the cell, pin and table} -body {
    generate [garbled_lib word.lib 0.2496 0.2x96] $cases none
} -returnCodes error -match glob \
    -result {*word.lib: cell specify_small, pin Y, timing from PRE, cell_rise: *"0.2x96" is not a number}

# Registers
set ff_lib [file join $cases specify_ff.lib]

# Written Verilog of the register from a Liberty, or from the register's Liberty with one
# piece of text changed
proc ff_verilog {out {from {}} {to {}}} {
    global cases scratch ff_lib
    set lib $ff_lib
    if {$from ne ""} {
        set text [read_text $ff_lib]
        if {[string first $from $text] < 0} {
            error "ff_verilog: \"$from\" is not in $ff_lib"
        }
        set lib [scratch_file $out.lib [string map [list $from $to] $text]]
    }
    generate $lib $cases $out
    return [read_text [file join $scratch $out specify_ff.v]]
}

test specify-ff-edge {a rising_edge arc is a posedge path with the data and sense of its ff group} -body {
    paths [ff_verilog edge]
} -result {{        (posedge CLK => (Q_T +: D_T)) = (0.251, 0.152);} {        (posedge CLK => (Q_F -: D_F)) = 0.253;}}

test specify-ff-checks {setup and hold of a pin come together, each from its larger table} -body {
    regexp -all -inline -line {^\s*\$\w+\(.*\);$} [ff_verilog checks]
} -result {{        $width(posedge CLK, 0.210);} {        $width(negedge CLK, 0.180);} {        $width(posedge CLK, 0.227);} {        $width(negedge CLK, 0.126);} {        $setuphold(posedge CLK, D_T, 0.102, -0.024);} {        $setup(D_F, posedge CLK, 0.093);}}

test specify-ff-scalar-garbled {a scalar pulse width with two values names the cell and pin} -body {
    ff_verilog scalar {values ("0.227");} {values ("0.227, 0.3");}
} -returnCodes error -match glob -result {*cell specify_ff, pin CLK, min_pulse_width timing from CLK, rise_constraint: a scalar table has 2 values}

test specify-ff-larger-rise {with the larger middle point in the rise table, the rise table gives the limit} -body {
    regexp -inline -line {^\s*\$setuphold\(.*\);$} [ff_verilog rise {"0.09, 0.102, 0.11"} {"0.09, 0.085, 0.11"}]
} -result {{        $setuphold(posedge CLK, D_T, 0.091, -0.024);}}

test specify-ff-no-bit {a rising_edge arc on an output that is no stored bit names the cell and pin} -body {
    ff_verilog nobit {function : "IQ_T";} {function : "D_T";}
} -returnCodes error -match glob -result {*cell specify_ff, pin Q_T, timing from CLK: rising_edge arc, but the function "D_T" is no stored bit*}

test specify-ff-no-table {a setup group with no constraint table names the cell and pin} -body {
    ff_verilog notable {rise_constraint (constraint_3x3) {
                    values ("0.05, 0.06, 0.07", "0.08, 0.093, 0.10", "0.11, 0.12, 0.13");
                }} {}
} -returnCodes error -match glob -result {*cell specify_ff, pin D_F, setup_rising timing from CLK: neither rise_constraint nor fall_constraint}

test specify-ff-garbled-width {a pulse width that is no number names the cell and pin} -body {
    ff_verilog width {min_pulse_width_low : 0.18;} {min_pulse_width_low : 0.1x8;}
} -returnCodes error -match glob -result {*cell specify_ff, pin CLK, min_pulse_width_low: "0.1x8" is not a number}

test specify-ff-compiles {the written register compiles with its specify block} -body {
    ff_verilog ffcompile
    exec iverilog -g2012 -gspecify -o [file join $scratch ffcompile ff.vvp] \
        [file join $scratch ffcompile specify_ff.v] 2>@1
} -match glob -result {*}

# The phase generator's counter
set counter_lib [file join $cases specify_counter.lib]

# Written Verilog of the counter from its test Liberty, with one piece of text changed where
# given, on the body in verilog/
proc counter_verilog {out {from {}} {to {}}} {
    global root scratch counter_lib
    set lib $counter_lib
    if {$from ne ""} {
        set text [read_text $counter_lib]
        if {[string first $from $text] < 0} {
            error "counter_verilog: \"$from\" is not in $counter_lib"
        }
        set lib [scratch_file $out.lib [string map [list $from $to] $text]]
    }
    generate $lib [file join $root verilog] $out
    return [read_text [file join $scratch $out burail_phasegen_1.v]]
}

# Timing checks of a written specify block
proc checks {verilog} {
    return [regexp -all -inline -line {^\s*\$\w+\(.*\);$} $verilog]
}

# The clear group of PRE in the counter's test Liberty, as far as its first table's values
set pre_clear "timing_sense : positive_unate;\n                timing_type : clear;\n                cell_fall (delay_3x3) \{\n                    values (\"0.40"

test specify-counter-paths {CLK paths of a function of bits take the clock as data; clear paths fall with RESET_B} -body {
    paths [counter_verilog paths]
} -result [list \
    {        (posedge CLK => (PRE : CLK)) = (0.368, 0.307);} \
    {        (negedge RESET_B => (PRE +: RESET_B)) = 0.448;} \
    {        (posedge CLK => (DIS : CLK)) = (0.435, 0.350);} \
    {        (negedge RESET_B => (DIS +: RESET_B)) = 0.345;}]

test specify-counter-checks {CLK widths both ways, the RESET_B low width, and recovery with removal} -body {
    checks [counter_verilog checks]
} -result [list {        $width(posedge CLK, 0.173);} {        $width(negedge CLK, 0.223);} \
    {        $width(negedge RESET_B, 0.272);} {        $recrem(posedge RESET_B, posedge CLK, -0.091, 0.127);}]

test specify-counter-recovery-alone {a recovery with no removal is a $recovery, and a removal alone a $removal} -body {
    set group "            timing () \{\n                related_pin : \"CLK\";\n                timing_type : KIND_rising;\n"
    append group "                rise_constraint (constraint_3x3) \{\n                    values (VALUES);\n                \}\n            \}\n"
    set removal [string map {KIND removal VALUES {"0.1, 0.03, -0.01", "0.2, 0.127, 0.09", "0.25, 0.17, 0.13"}} $group]
    set recovery [string map {KIND recovery VALUES {"-0.07, 0.03, 0.22", "-0.18, -0.091, 0.05", "-0.23, -0.14, -0.02"}} $group]
    list [lsearch -inline -all [checks [counter_verilog alone1 $removal {}]] *rec*] \
        [lsearch -inline -all [checks [counter_verilog alone2 $recovery {}]] *rem*]
} -result [list [list {        $recovery(posedge RESET_B, posedge CLK, -0.091);}] \
    [list {        $removal(posedge RESET_B, posedge CLK, 0.127);}]]

test specify-counter-recovery-larger {a recovery of both edges takes the larger middle point, in either order, and no edge of RESET_B, so it stands apart from the removal} -body {
    set rise "values (\"-0.07, 0.03, 0.22\", \"-0.18, -0.091, 0.05\", \"-0.23, -0.14, -0.02\");\n                \}"
    lmap middle {0.05 -0.2} {
        set fall "$rise\n                fall_constraint (constraint_3x3) \{\n                    values (\"0, 0, 0\", \"0, $middle, 0\", \"0, 0, 0\");\n                \}"
        lsearch -inline -all [checks [counter_verilog larger[string map {- m . p} $middle] $rise $fall]] *re*
    }
} -result [list [list {        $recovery(RESET_B, posedge CLK, 0.050);} {        $removal(posedge RESET_B, posedge CLK, 0.127);}] \
    [list {        $recovery(RESET_B, posedge CLK, -0.091);} {        $removal(posedge RESET_B, posedge CLK, 0.127);}]]

test specify-clear-negative {a clear arc that raises its output is a negative path on the falling edge} -body {
    lsearch -inline -all [paths [counter_verilog negative $pre_clear [string map \
        {positive_unate negative_unate cell_fall cell_rise} $pre_clear]]] *RESET_B*PRE*
} -result [list {        (negedge RESET_B => (PRE -: RESET_B)) = 0.448;}]

test specify-clear-both {a clear arc with both tables is a plain path} -body {
    lsearch -inline -all [paths [counter_verilog both $pre_clear [string map [list "cell_fall (delay_3x3) \{" \
        "cell_rise (delay_3x3) \{\n                    values (\"0.4, 0.4, 0.4\", \"0.4, 0.401, 0.4\", \"0.4, 0.4, 0.4\");\n                \}\n                cell_fall (delay_3x3) \{"] $pre_clear]]] *RESET_B*PRE*
} -result [list {        (RESET_B => PRE) = (0.401, 0.448);}]

test specify-counter-bit-of-bits {an output that shows one bit whose next state is another bit takes the clock as data} -body {
    lsearch -inline -all [paths [counter_verilog onebit {function : "IQ0 | IQ1";} {function : "IQ0";}]] *CLK*PRE*
} -result [list {        (posedge CLK => (PRE : CLK)) = (0.368, 0.307);}]

test specify-counter-pin-function {a clocked output whose function names a pin as well as bits fails} -body {
    counter_verilog pinfunction {function : "IQ0 | IQ1";} {function : "IQ0 | RESET_B";}
} -returnCodes error -match glob -result {*cell burail_phasegen_1, pin PRE, timing from CLK: rising_edge arc, but the function "IQ0 | RESET_B" is no stored bit of an ff group, nor a function of them}

test specify-recovery-no-table {a recovery group with no constraint table fails and names the cell and pin} -body {
    counter_verilog notable "rise_constraint (constraint_3x3) \{\n                    values (\"-0.07" \
        "rise_power (constraint_3x3) \{\n                    values (\"-0.07"
} -returnCodes error -match glob -result {*cell burail_phasegen_1, pin RESET_B, recovery_rising timing from CLK: neither rise_constraint nor fall_constraint}

# Compile a counter with the testbench and run it, returning its closing line
proc counter_run {verilog out} {
    global cases scratch
    set vvp [file join $scratch $out.vvp]
    exec iverilog -g2012 -gspecify -o $vvp $verilog [file join $cases phasegen_tb.v] 2>@1
    return [lsearch -inline -regexp [split [exec vvp -n $vvp] \n] {passed, [0-9]+ failed}]
}

test specify-counter-simulates {the written counter compiles alone with a testbench, counts, resets and keeps its delays} -body {
    counter_verilog simulate
    counter_run [file join $scratch simulate burail_phasegen_1.v] simulate
} -result {21 passed, 0 failed}

test specify-counter-built {the Verilog of burail_phasegen_1 that make lib wrote counts and resets in the testbench} -body {
    counter_run [file join $root build verilog burail_phasegen_1.v] built
} -result {21 passed, 0 failed}
