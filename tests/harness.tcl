# Test harness

package require tcltest
namespace import tcltest::test

# Print every result as it comes, and the body of a failure
tcltest::configure -verbose {pass skip body error}

# Scratch folder for saved cells and views, removed by finish
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] burail-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# Close with the totals and a status that fails on any failure, or on a suite that stopped
proc finish {{stopped 0}} {
    global scratch
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    file delete -force $scratch
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $stopped}]
}
