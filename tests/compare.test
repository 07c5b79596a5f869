# Liberty comparison tests

source [file join $root char compare.tcl]

# A copy of the small test Liberty with some text replaced, in the scratch folder
proc edited {name args} {
    global root scratch
    set in [open [file join $root tests cases specify_small.lib]]
    set text [read $in]
    close $in
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "edited: \"$from\" is not in the test Liberty"
        }
        set text [string map [list $from $to] $text]
    }
    set file [file join $scratch $name.lib]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

# Count, figures outside and largest share of one kind
proc outcome {summary kind} {
    set entry [dict get $summary $kind]
    return [list [dict get $entry count] [dict get $entry outside] [format %.2f [dict get $entry share]]]
}

set small [file join $root tests cases specify_small.lib]

test compare-same {a file against itself has no change} -body {
    outcome [compare::files $small $small 5 2] delay
} -result {60 0 0.00}

test compare-capacitance {pin capacitances are figures of their own kind} -body {
    outcome [compare::files $small $small 5 2] capacitance
} -result {3 0 0.00}

# 0.24 ns moved by 5.1% is 12.2 ps, past both limits; by 4.9% it is inside 5%
test compare-past-percent {a delay 5.1% and 12 ps off is outside} -body {
    set new [edited past {"0.24, 0.2496, 0.26"} {"0.24, 0.2496, 0.27326"}]
    outcome [compare::files $small $new 5 2] delay
} -result {60 1 5.10}

test compare-inside-percent {a delay 4.9% off is inside} -body {
    set new [edited inside {"0.24, 0.2496, 0.26"} {"0.24, 0.2496, 0.27274"}]
    outcome [compare::files $small $new 5 2] delay
} -result {60 0 4.90}

# 0.01 ns moved by 1.9 ps is 19%, inside the 2 ps floor; by 2.1 ps it is outside
test compare-inside-floor {a small delay 19% but 1.9 ps off is inside} -body {
    set new [edited floor {"0.01, 0.02, 0.03"} {"0.0119, 0.02, 0.03"}]
    outcome [compare::files $small $new 5 2] delay
} -result {60 0 19.00}

test compare-past-floor {a small delay 21% and 2.1 ps off is outside} -body {
    set new [edited past_floor {"0.01, 0.02, 0.03"} {"0.0121, 0.02, 0.03"}]
    outcome [compare::files $small $new 5 2] delay
} -result {60 1 21.00}

test compare-capacitance-past {a capacitance 6% off is outside, with no floor} -body {
    set new [edited cap {capacitance : 0.001;} {capacitance : 0.00106;}]
    outcome [compare::files $small $new 5 2] capacitance
} -result {3 1 6.00}

# Two unequal changes, given in both orders, so the largest is found wherever it stands
test compare-largest-first {the larger of two changes is kept when it comes first} -body {
    set new [edited first {"0.11, 0.12, 0.13"} {"0.121, 0.12, 0.13"} {"0.27, 0.28, 0.29"} {"0.27, 0.28, 0.2929"}]
    set entry [dict get [compare::files $small $new 5 2] delay]
    list [format %.2f [dict get $entry share]] [dict get $entry share_key]
} -result {10.00 {specify_small {pin Y} {timing A combinational} cell_fall 0 0}}

test compare-largest-last {the larger of two changes is kept when it comes last} -body {
    set new [edited last {"0.11, 0.12, 0.13"} {"0.1111, 0.12, 0.13"} {"0.27, 0.28, 0.29"} {"0.27, 0.28, 0.319"}]
    set entry [dict get [compare::files $small $new 5 2] delay]
    list [format %.2f [dict get $entry share]] [dict get $entry share_key]
} -result {10.00 {specify_small {pin Y} {timing PRE combinational} cell_rise 2 2}}

test compare-when {a group with a when condition is its own figure} -body {
    set new [edited when {"0.014, 0.019, 0.024"} {"0.014, 0.0209, 0.024"}]
    set entry [dict get [compare::files $small $new 5 2] delay]
    dict get $entry share_key
} -result {specify_small {pin Y} {timing DIS combinational PRE&!A} cell_fall 1 1}

# Inputs that must fail
test compare-missing-file {a missing file fails} -body {
    compare::files $small [file join $scratch none.lib] 5 2
} -returnCodes error -match glob -result {*none.lib*}

test compare-garbled {a file with an unclosed group fails} -body {
    compare::files $small [edited garbled "capacitance : 0.001; \}" "capacitance : 0.001;"] 5 2
} -returnCodes error -match glob -result {*unbalanced braces*}

test compare-not-number {a value that is not a number fails} -body {
    compare::files $small [edited word {"0.01, 0.02, 0.03"} {"0.01, x0.02, 0.03"}] 5 2
} -returnCodes error -match glob -result {*"x0.02" is not a number*}

test compare-figure-gone {a figure that the new file lacks fails and is named} -body {
    compare::files $small [edited gone {capacitance : 0.001;} {}] 5 2
} -returnCodes error -match glob -result {specify_small / pin A / capacitance is not in *gone.lib}

test compare-figure-added {a figure that only the new file has fails and is named} -body {
    compare::files [edited less {capacitance : 0.001;} {}] $small 5 2
} -returnCodes error -match glob -result {specify_small / pin A / capacitance is not in *less.lib}

test compare-main-status {the command's status counts the figures outside} -body {
    set new [edited status {"0.24, 0.2496, 0.26"} {"0.24, 0.2496, 0.27326"}]
    set code [catch {exec tclsh [file join $root char compare.tcl] $small $new} output]
    list $code [lindex [split $output \n] end-1]
} -result {1 {compare: 1 figures outside 5% or 2 ps}}

test compare-cells {with cells named, only their figures are compared} -body {
    outcome [compare::files $small $small 5 2 specify_small] delay
} -result {60 0 0.00}

test compare-cells-missing {a named cell that the new file lacks fails} -body {
    set other [edited other {cell (specify_small)} {cell (specify_other)}]
    compare::files $small $other 5 2 specify_small
} -returnCodes error -match glob -result {cell specify_small is not in *other.lib}
