# burail unit tests in Magic

# Magic's own command line is in argv, which tcltest would read as its options
set argv {}

# Magic exits with status 0 after an error in its script, so the suite runs under catch
set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    source [file join $root tests harness.tcl]
    source [file join $root tests layout.tcl]
    package require burail
    source [file join $root tests devices.test]
    source [file join $root tests cells.test]
} message]} {
    puts stderr "tests/magic.tcl stopped: $message"
    if {[info commands finish] ne ""} {finish 1}
    exit 1
}
finish
