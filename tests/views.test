# Steps of burail::views

# A stand-in for a tool: prints two lines, then exits with the given status
proc views_stub {name status} {
    set file [file join $::scratch $name.tcl]
    set out [open $file w]
    puts $out "puts {char: 2 decks for burail_dnor_1}"
    puts $out "puts stderr {char: burail_dnor_1 pins at tt_025C_1v80: no measure q_a}"
    puts $out "exit $status"
    close $out
    return $file
}

test views-step-passes {a step that ends well prints its output and leaves the folder as it was} -body {
    set here [pwd]
    burail::Step liberty [list tclsh [views_stub good 0]]
    expr {[pwd] eq $here}
} -result 1

test views-step-fails {a step that exits with an error is named, with its last lines} -body {
    set here [pwd]
    list [catch {burail::Step liberty [list tclsh [views_stub bad 1]]} message] $message [expr {[pwd] eq $here}]
} -match glob -result {1 {burail::views: step liberty failed: char: 2 decks*no measure q_a} 1}

test views-step-no-tool {a step whose program does not exist is named} -body {
    burail::Step datasheet [list nokit_datasheet_tool -out doc]
} -returnCodes error -match glob -result {burail::views: step datasheet failed: couldn't execute "nokit_datasheet_tool"*}

test views-wrote-missing {a step that leaves out a file it must write} -body {
    burail::Wrote verilog [list build/views/nokit/verilog/burail_nokit_1.v]
} -returnCodes error -match glob -result {burail::views: step verilog wrote no */build/views/nokit/verilog/burail_nokit_1.v}
