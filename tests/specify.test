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
