# Datasheet tests

source [file join $root char datasheet.tcl]

# Text of a test case file with some text replaced
proc case_text {name args} {
    global root
    set in [open [file join $root tests cases $name]]
    set text [read $in]
    close $in
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "case_text: \"$from\" is not in $name"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Write a file in the scratch folder
proc scratch_file {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# A folder of both corners' Liberty, the LEF and the README, each edited as given, and the
# datasheet written from it; returns the datasheet's text
proc sheet {name {typical {}} {slow {}} {lef {}} {readme {}}} {
    global scratch
    set folder [file join $scratch datasheet $name]
    file delete -force $folder
    scratch_file [file join $folder lib burail__tt_025C_1v80.lib] [case_text datasheet_small.lib {*}$typical]
    scratch_file [file join $folder lib burail__ss_100C_1v60.lib] [case_text datasheet_small.lib \
        tt_025C_1v80 ss_100C_1v60 {*}$slow]
    scratch_file [file join $folder lef burail_test_1.lef] [case_text datasheet_small.lef {*}$lef]
    scratch_file [file join $folder README.md] [case_text datasheet_readme.md {*}$readme]
    set files [datasheet::main [list -out [file join $folder out] -lib [file join $folder lib] \
        -lef [file join $folder lef] -readme [file join $folder README.md] burail_test_1]]
    return [case_read [lindex $files 0]]
}

proc case_read {file} {
    set in [open $file]
    set text [read $in]
    close $in
    return $text
}

# The list-table row that starts with a given first entry, after a heading
proc sheet_row {text heading first} {
    set lines [split $text \n]
    set at [lsearch -exact $lines $heading]
    if {$at < 0} {
        error "no heading $heading"
    }
    set row {}
    set inside 0
    foreach line [lrange $lines $at end] {
        if {[regexp {^   \* - (.*)$} $line -> entry]} {
            if {$inside} break
            if {$entry eq $first} {
                set inside 1
                lappend row $entry
            }
        } elseif {$inside && [regexp {^     - (.*)$} $line -> entry]} {
            lappend row $entry
        } elseif {$inside} {
            break
        }
    }
    return $row
}

# Three significant digits
test datasheet-number {numbers keep three significant digits without an exponent} -body {
    lmap value {0.36512 2.8031 27.715 0.00058 -0.0104 0 1234.6} {datasheet::number $value}
} -result {0.365 2.80 27.7 0.000580 -0.0104 0 1235}

test datasheet-number-garbled {a word is not a number} -body {
    datasheet::number 0.3x
} -returnCodes error -match glob -result {*"0.3x" is not a number*}

# Leakage range, the least and greatest in both orders
test datasheet-leakage-ascending {least first and greatest last} -body {
    datasheet::leakage_range {{0.1 a} {0.4 b} {0.9 c}}
} -result {{0.1 a} {0.9 c}}

test datasheet-leakage-descending {greatest first and least last} -body {
    datasheet::leakage_range {{0.9 c} {0.4 b} {0.1 a}}
} -result {{0.1 a} {0.9 c}}

test datasheet-leakage-inside {least and greatest in the middle of the list} -body {
    datasheet::leakage_range {{0.4 b} {-0.2 d} {1.5 e} {0.1 a}}
} -result {{-0.2 d} {1.5 e}}

test datasheet-leakage-none {no states is an error} -body {
    datasheet::leakage_range {}
} -returnCodes error -match glob -result {*no leakage states*}

# Table values
set table {index_1 {0.01 0.1 1} index_2 {0.001 0.004 0.016} values {{0.101 0.102 0.103} {0.111 0.122 0.133} {0.201 0.202 0.403}}}

test datasheet-at-point {a point of the table is read as written} -body {
    datasheet::at $table 0.1 0.004
} -result 0.122

test datasheet-at-between {a point between is on a straight line in both indices} -body {
    format %.4f [datasheet::at $table 0.55 0.010]
} -result 0.2150

test datasheet-at-outside {a load just past the last index is an error} -body {
    datasheet::at $table 0.1 0.01601
} -returnCodes error -match glob -result {*0.01601 lies outside*}

# The whole datasheet of the test cell
test datasheet-written {the datasheet holds the figures of both corners} -body {
    set text [sheet whole]
    list [sheet_row $text "Delay at tt_025C_1v80" "CLK rise"] \
        [sheet_row $text Ports A] [sheet_row $text Ports Y] [sheet_row $text Ports VPWR] \
        [regexp {0.920 um, 2 sites of burail_dbl} $text] [regexp {5.005 um2} $text]
} -result {{{CLK rise} {Y rise} any 0.101 0.122 0.403 0.0500} {A input 2.10 2.10 data} {Y output {load up to 16.0} {load up to 16.0} {A at the last CLK rise, or Q0 \| Q1}} {VPWR power \\ \\ {power and ground rails}} 1 1}

test datasheet-hand-delay {the middle delay entry is row 2, column 2 of cell_rise, 0.122 ns} -body {
    set text [sheet hand {} {{"0.101, 0.102, 0.103", "0.111, 0.122, 0.133"} {"0.101, 0.102, 0.103", "0.111, 0.144, 0.133"}}]
    list [lindex [sheet_row $text "Delay at tt_025C_1v80" "CLK rise"] 4] \
        [lindex [sheet_row $text "Delay at ss_100C_1v60" "CLK rise"] 4]
} -result {0.122 0.144}

test datasheet-leakage-corners {least and greatest leakage in both orders of the states} -body {
    set text [sheet leakage {} {{value : 0.4;} {value : 0.95;} {value : 0.85;} {value : 0.15;}}]
    list [sheet_row $text Leakage tt_025C_1v80] [sheet_row $text Leakage ss_100C_1v60]
} -result {{tt_025C_1v80 0.250 ``A&!CLK`` 0.850 ``!A&CLK`` 0.500} {ss_100C_1v60 0.150 ``!A&CLK`` 0.950 ``!A&!CLK`` 0.500}}

test datasheet-checks {setup at two points and the pulse width as one value} -body {
    set text [sheet checks]
    list [sheet_row $text "Timing checks at tt_025C_1v80" setup] [sheet_row $text "Timing checks at tt_025C_1v80" width]
} -result {{setup A rise CLK 0.110 0.220} {width CLK high CLK 0.300 \\}}

test datasheet-energy {energy of an output event and of an input pin in fJ} -body {
    set text [sheet energy]
    list [sheet_row $text "Energy per event" "CLK to Y rise"] [sheet_row $text "Energy per event" "A fall"]
} -result {{{CLK to Y rise} any 5.00 5.00} {{A fall} any 2.50 2.50}}

test datasheet-phase-table {a phase table of the README is kept and the device table is not} -body {
    set text [sheet phases]
    list [sheet_row $text Function Capture] [regexp {P1} $text]
} -result {{Capture rise {takes A}} 0}

# Missing and garbled inputs
test datasheet-no-cell {a Liberty without the cell} -body {
    sheet nocell {cell\ (burail_test_1) {cell (burail_other_1)}}
} -returnCodes error -match glob -result {*holds no cell burail_test_1*}

test datasheet-no-delay {a timing group without cell_rise or cell_fall} -body {
    sheet nodelay {} {cell_rise {other_rise} cell_fall {other_fall}}
} -returnCodes error -match glob -result {*timing of Y from CLK (rising_edge): no cell_rise or cell_fall*}

test datasheet-no-transition {a cell_rise without its rise_transition} -body {
    sheet notransition {rise_transition {other_transition}}
} -returnCodes error -match glob -result {*cell_rise has no rise_transition*}

test datasheet-no-leakage {a cell without leakage_power groups} -body {
    sheet noleakage [list "leakage_power () \{" "other_power () \{"]
} -returnCodes error -match glob -result {*no leakage_power group*}

test datasheet-no-capacitance {an input pin without capacitance} -body {
    sheet nocapacitance {{capacitance : 0.0021;} {}}
} -returnCodes error -match glob -result {*pin A: no capacitance*}

test datasheet-no-constraint {a setup group without constraint tables} -body {
    sheet noconstraint {rise_constraint\ (constraint_3x3) {other (constraint_3x3)} fall_constraint\ (constraint_3x3) {another (constraint_3x3)}}
} -returnCodes error -match glob -result {*setup_rising): no rise_constraint or fall_constraint*}

test datasheet-short-row {a values row one entry short} -body {
    sheet shortrow {{"0.201, 0.202, 0.403"} {"0.201, 0.202"}}
} -returnCodes error -match glob -result {*cell_rise: values row 3 has 2 numbers for 3*}

test datasheet-garbled-liberty {a Liberty group left open} -body {
    sheet open [list "ff (IQ, IQ_N) \{" "ff (IQ, IQ_N) \{ extra () \{"]
} -returnCodes error -match glob -result {*unbalanced braces*}

test datasheet-wrong-unit {a Liberty in ps} -body {
    sheet unit {{time_unit : "1ns";} {time_unit : "1ps";}}
} -returnCodes error -match glob -result {*time_unit is "1ps", not "1ns"*}

test datasheet-missing-corner {a corner's Liberty that is not there} -body {
    file delete -force [file join $scratch datasheet nofile]
    datasheet::main [list -out [file join $scratch datasheet nofile out] -lib [file join $scratch datasheet nofile] burail_test_1]
} -returnCodes error -match glob -result {*Liberty file: couldn't open*}

test datasheet-garbled-size {a LEF SIZE without its height} -body {
    sheet size {} {} {{SIZE 0.920 BY 5.440 ;} {SIZE 0.920 BY ;}}
} -returnCodes error -match glob -result {*MACRO burail_test_1 has no SIZE width BY height*}

test datasheet-no-macro-end {a LEF macro that is not closed} -body {
    sheet macroend {} {} {{END burail_test_1} {}}
} -returnCodes error -match glob -result {*no MACRO burail_test_1 ... END burail_test_1*}

test datasheet-off-site {a width just past two sites} -body {
    sheet offsite {} {} {{SIZE 0.920 BY 5.440 ;} {SIZE 0.925 BY 5.440 ;}}
} -returnCodes error -match glob -result {*width 0.925 of burail_test_1 is not a whole number of 0.460 um sites*}

test datasheet-no-site {a site that no LEF defines} -body {
    sheet nosite {} {} {{SITE burail_dbl ;} {SITE unithd ;}}
} -returnCodes error -match glob -result {*site unithd of burail_test_1 is defined in none*}

test datasheet-lef-pin-missing {a LEF pin that the Liberty lacks} -body {
    sheet lefpin {} {} {{PIN Y} {PIN Z} {END Y} {END Z}} {{| Y |} {| Z |}}
} -returnCodes error -match glob -result {*LEF pin Z of burail_test_1 is not in its Liberty*}

test datasheet-no-section {a README without the cell's section} -body {
    sheet nosection {} {} {} {{### burail_test_1} {### burail_other_1}}
} -returnCodes error -match glob -result {*has no section ### burail_test_1*}

test datasheet-no-function {a README port table without a port} -body {
    sheet nofunction {} {} {} {{| CLK | input | captures on the rising edge |} {}}
} -returnCodes error -match glob -result {*gives no function for port CLK*}

test datasheet-no-cells {a command line without cells} -body {
    datasheet::main [list -out [file join $scratch datasheet none]]
} -returnCodes error -match glob -result {*name at least one cell*}

test datasheet-no-out {a command line without -out} -body {
    datasheet::main burail_test_1
} -returnCodes error -match glob -result {*-out is required*}
