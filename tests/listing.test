# Listed misses of the harness

# Run a small suite in a child tclsh with its own listing and pending file; returns the exit
# status and the totals line
proc listing_run {listing pending body} {
    global root scratch
    set folder [file join $scratch listing[incr ::listing_count]]
    file mkdir $folder
    set misses [file join $folder misses.tcl]
    set rows [file join $folder pending]
    set channel [open $misses w]
    puts $channel $listing
    close $channel
    if {$pending ne "none"} {
        set channel [open $rows w]
        puts $channel $pending
        close $channel
    }
    set script [file join $folder suite.tcl]
    set channel [open $script w]
    puts $channel [list set misses_file $misses]
    puts $channel [list set pending_file $rows]
    puts $channel [list source [file join $root tests harness.tcl]]
    puts $channel $body
    puts $channel finish
    close $channel
    set status [catch {exec tclsh $script 2>@1} output]
    set totals [lsearch -inline -all [split $output \n] {* passed, * failed, * listed misses}]
    return [list $status [lindex $totals end]]
}

set listing_pending "miss:case:one                       a known miss"
set listing_fails {test one {fails} -body {expr 1} -result 2}
set listing_passes {test one {passes} -body {expr 1} -result 1}

test listing-miss {a listed test that fails is a listed miss, and the suite passes} -body {
    listing_run {miss tclsh one miss:case:one} $listing_pending $listing_fails
} -result {0 {0 passed, 0 failed, 1 listed misses}}

test listing-passes {a listed test that passes fails the suite} -body {
    listing_run {miss tclsh one miss:case:one} $listing_pending $listing_passes
} -result {1 {0 passed, 1 failed, 0 listed misses}}

test listing-unlisted {a failing test that is not listed fails the suite} -body {
    listing_run {} $listing_pending $listing_fails
} -result {1 {0 passed, 1 failed, 0 listed misses}}

test listing-no-row {a listing whose row pending does not hold fails the suite} -body {
    listing_run {miss tclsh one miss:case:other} $listing_pending $listing_fails
} -result {1 {0 passed, 1 failed, 1 listed misses}}

test listing-not-run {a listing of a test the suite does not hold fails the suite} -body {
    listing_run {miss tclsh two miss:case:one} $listing_pending $listing_passes
} -result {1 {1 passed, 1 failed, 0 listed misses}}

test listing-no-pending {a missing pending file fails the suite} -body {
    listing_run {miss tclsh one miss:case:one} none $listing_fails
} -result {1 {0 passed, 1 failed, 1 listed misses}}

test listing-other-suite {a listing for the Magic suite leaves a tclsh suite alone} -body {
    listing_run {miss magic one miss:case:one} $listing_pending $listing_passes
} -result {0 {1 passed, 0 failed, 0 listed misses}}

test listing-own-variables {a test body that sets global variables leaves the listing's count alone} -body {
    listing_run {miss tclsh one miss:case:one} $listing_pending \
        "set misses {}; set seen x; set listed y\n$listing_fails"
} -result {0 {0 passed, 0 failed, 1 listed misses}}
