# Test harness

package require tcltest
namespace import tcltest::test

# Print every result as it comes, and the body of a failure
tcltest::configure -verbose {pass skip body error}

# Scratch folder for saved cells and views, removed by finish
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] burail-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# Tests that fail on a known miss of the design, each with its row of signoff/pending, and
# the listed ones that have run
namespace eval listing {
    variable listed {}
    variable seen {}
    variable count 0
}
proc miss {suite name row} {
    if {$suite eq [Suite]} {
        dict set listing::listed $name $row
    }
}
proc Suite {} {
    return [expr {[info commands magic::*] ne "" ? "magic" : "tclsh"}]
}

# A suite may name other files before it sources the harness, as the harness's own tests do
set root_folder [file dirname [file dirname [file normalize [info script]]]]
if {![info exists misses_file]} {
    set misses_file [file join $root_folder tests misses.tcl]
}
if {![info exists pending_file]} {
    set pending_file [file join $root_folder signoff pending]
}
source $misses_file

# Run a test. A listed one that fails counts as a listed miss, and one that passes fails.
rename test Test
proc test {name args} {
    upvar #0 listing::listed listed listing::seen seen listing::count count
    set failed $tcltest::numTests(Failed)
    set passed $tcltest::numTests(Passed)
    uplevel 1 [list Test $name {*}$args]
    if {![dict exists $listed $name]} return
    lappend seen $name
    set row [dict get $listed $name]
    if {$tcltest::numTests(Failed) > $failed} {
        incr tcltest::numTests(Failed) -1
        incr count
        puts "++++ $name LISTED MISS, $row in signoff/pending"
    } elseif {$tcltest::numTests(Passed) > $passed} {
        incr tcltest::numTests(Passed) -1
        incr tcltest::numTests(Failed)
        puts "==== $name passes but is listed as the miss $row: drop the listing and the row"
    }
}

# Count the listings that never ran or whose row signoff/pending does not hold
proc Wrong_listings {pending} {
    upvar #0 listing::listed listed listing::seen seen
    if {[catch {open $pending} channel]} {
        puts "==== listed misses: cannot read $pending"
        return 1
    }
    set rows [lmap line [split [read $channel] \n] {lindex $line 0}]
    close $channel
    set wrong 0
    dict for {name row} $listed {
        if {$row ni $rows} {
            puts "==== the listed miss $name names $row, which signoff/pending does not hold"
            incr wrong
        }
        if {$name ni $seen} {
            puts "==== the listed miss $name is no test of this suite"
            incr wrong
        }
    }
    return $wrong
}

# Close with the totals and a status that fails on any failure, or on a suite that stopped
proc finish {{stopped 0}} {
    global scratch pending_file
    set failed [expr {$tcltest::numTests(Failed) + [Wrong_listings $pending_file]}]
    set passed $tcltest::numTests(Passed)
    file delete -force $scratch
    puts "$passed passed, $failed failed, $listing::count listed misses"
    exit [expr {$failed > 0 || $stopped}]
}
