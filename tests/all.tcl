# burail unit tests in tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
lappend auto_path [file join $root tcl]
package require burail

# True when two lengths agree to well under the grid
proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# Lengths written alike, whatever form a proc returns them in
proc um {values} {
    return [lmap value $values {format %.3f $value}]
}

# Options
test options-defaults {options not given keep their defaults} -body {
    burail::Options cmd {-a 1 -b 2} {-b 5}
} -result {-a 1 -b 5}

test options-unknown {an unknown option names itself and the known ones} -body {
    burail::Options cmd {-a 1 -b 2} {-c 5}
} -returnCodes error -match glob -result {*unknown option "-c"*-a*-b*}

test options-missing-value {an option at the end with no value} -body {
    burail::Options cmd {-a 1 -b 2} {-b 5 -a}
} -returnCodes error -match glob -result {*-a needs a value*}

test options-required-missing {a required option left out} -body {
    burail::Options cmd {-a "" -b 2} {-b 5} {-a}
} -returnCodes error -match glob -result {*-a is required*}

test options-required-given {a required option given} -body {
    burail::Options cmd {-a "" -b 2} {-a 3} {-a}
} -result {-a 3 -b 2}

# Length
test length-on-grid {a length on the grid comes back as given} -body {
    near [burail::Length cmd -w 0.365] 0.365
} -result 1

test length-off-grid {a length off the grid names the argument and the grid} -body {
    burail::Length cmd -w 0.362
} -returnCodes error -match glob -result {*-w 0.362 *0.005 um grid*}

test length-at-minimum {a length exactly at its minimum passes} -body {
    near [burail::Length cmd -w 0.36 0.36 nfet_01v8] 0.36
} -result 1

test length-below-minimum {one grid step below the minimum names the limit} -body {
    burail::Length cmd -w 0.355 0.36 nfet_01v8
} -returnCodes error -match glob -result {*-w 0.355 *0.36*um*nfet_01v8*}

test length-zero-minimum {a minimum of zero takes zero and refuses a negative length} -body {
    list [near [burail::Length cmd -gy 0 0] 0] [catch {burail::Length cmd -gy -0.005 0} message] $message
} -match glob -result {1 1 {*-gy -0.005 * 0 um*}}

test length-at-maximum {a length of 100000 um passes} -body {
    near [burail::Length cmd -w 100000] 100000
} -result 1

test length-beyond-maximum {one grid step past 100000 um names the limit} -body {
    burail::Length cmd -w 100000.005
} -returnCodes error -match glob -result {cmd: -w 100000.005 *100000 um*}

test length-not-a-number {a word is not a length} -body {
    burail::Length cmd -w abc
} -returnCodes error -match glob -result {*-w "abc" is not a number*}

test length-hex {a hexadecimal number is not a length in um} -body {
    burail::Length cmd -w 0x10
} -returnCodes error -match glob -result {*-w "0x10" is not a number*}

test length-empty {an empty value is not a length} -body {
    burail::Length cmd -w ""
} -returnCodes error -match glob -result {*-w "" is not a number*}

# Count
test count-at-least {a count of exactly 1 passes, and a leading zero reads as decimal} -body {
    list [burail::Count cmd -nf 1] [burail::Count cmd -nf 010]
} -result {1 10}

test count-zero {a count of 0 names the argument and the limit} -body {
    burail::Count cmd -nf 0
} -returnCodes error -match glob -result {*-nf "0"*at least 1*}

test count-garbled {a fraction, a hex number and an empty word are refused} -body {
    lmap value {1.5 0x10 {}} {catch {burail::Count cmd -nf $value}}
} -result {1 1 1}

# Index
test index-range {an index of 0 and one at the last pass, and a leading zero reads as decimal} -body {
    list [burail::Index cmd -bare 0 2] [burail::Index cmd -bare 2 2] [burail::Index cmd -bare 010 10]
} -result {0 2 10}

test index-past {an index one past the last names the argument and the range} -body {
    burail::Index cmd -bare 3 2
} -returnCodes error -match glob -result {*-bare "3"*from 0 to 2*}

test index-huge {an index past 2^63 is refused, not wrapped round} -body {
    lmap value {9223372036854775808 18446744073709551617} {catch {burail::Index cmd -bare $value 2}}
} -result {1 1}

test index-garbled {a negative number, a fraction and an empty word are refused} -body {
    lmap value {-1 1.5 {}} {catch {burail::Index cmd -bare $value 2}}
} -result {1 1 1}

# Point
test point-good {a point on the grid} -body {
    um [burail::Point cmd -at {0.1 -0.25}]
} -result {0.100 -0.250}

test point-one-number {a point needs two numbers} -body {
    burail::Point cmd -at {1}
} -returnCodes error -match glob -result {*-at "1" is not a point*}

test point-off-grid {each coordinate is checked on its own} -body {
    burail::Point cmd -at {0.1 0.201}
} -returnCodes error -match glob -result {*-at y 0.201 *0.005 um grid*}

# Round and Snap
test round-grid {Round goes to the nearest grid point, three decimals} -body {
    um [list [burail::Round 0.1234] [burail::Round 0.36] [burail::Round -0.0126]]
} -result {0.125 0.360 -0.015}

test snap-down-up {Snap rounds down by default and up on request} -body {
    um [list [burail::Snap 0.123] [burail::Snap 0.123 ceil] [burail::Snap 0.125 ceil] [burail::Snap -0.003]]
} -result {0.120 0.125 0.125 -0.005}

# OnTrack
# Crossing used below: x = 0.23, y = 0.17; the next ones are 0.46 and 0.34 away
test ontrack-covers {a rectangle over a crossing} -body {
    list [burail::OnTrack {0.2 0.1 0.3 0.2}] [burail::OnTrack {1.6 1.86 1.62 1.88}]
} -result {1 1}

test ontrack-edges {a crossing on any edge of the rectangle counts} -body {
    list [burail::OnTrack {0.23 0.1 0.3 0.2}] [burail::OnTrack {0.1 0.1 0.23 0.2}] \
        [burail::OnTrack {0.2 0.17 0.3 0.3}] [burail::OnTrack {0.2 0.0 0.3 0.17}]
} -result {1 1 1 1}

test ontrack-misses {one grid step short of the crossing on each side} -body {
    list [burail::OnTrack {0.1 0.1 0.225 0.2}] [burail::OnTrack {0.235 0.1 0.6 0.2}] \
        [burail::OnTrack {0.2 0.0 0.3 0.165}] [burail::OnTrack {0.2 0.175 0.3 0.5}]
} -result {0 0 0 0}

# Frames
test frame-identity {Map without a frame changes nothing} -body {
    um [burail::Map {0.1 0.2 0.3 0.4}]
} -result {0.100 0.200 0.300 0.400}

test frame-shifted {a shift moves both corners} -body {
    um [burail::shifted 0.5 -0.25 {burail::Map {0.1 0.2 0.3 0.4}}]
} -result {0.600 -0.050 0.800 0.150}

test frame-mirrored {a mirror about y = 2.72 keeps the lower corner lower} -body {
    um [burail::mirrored 2.72 {burail::Map {0 0.1 0.2 0.3}}]
} -result {0.000 5.140 0.200 5.340}

test frame-nested {frames compose, the inner one applied first} -body {
    um [burail::shifted 1 0 {burail::mirrored 1 {burail::Map {0 0.1 0.2 0.3}}}]
} -result {1.000 1.700 1.200 1.900}

test frame-round-trip {Unmap undoes Map in a shifted mirrored frame} -body {
    set rect {0.115 -0.32 0.46 0.845}
    um [burail::frame {1 0.23 -1 5.44} {burail::Unmap [burail::Map $rect]}]
} -result {0.115 -0.320 0.460 0.845}

test frame-mirror-round-trip {Map undoes Unmap in a mirrored frame} -body {
    um [burail::mirrored 2.72 {burail::Map [burail::Unmap {0.2 4.33 0.575 4.66}]}]
} -result {0.200 4.330 0.575 4.660}

test frame-restored-on-error {an error inside a frame leaves the frame as it was} -body {
    catch {burail::mirrored 2.72 {error inner}} message
    list $message $burail::frame
} -result {inner {1 0 1 0}}

# Site LEF
test site-lef-size {the site is one pitch by the double height} -body {
    set file [burail::site_lef [file join $scratch site.lef]]
    set in [open $file]
    set text [read $in]
    close $in
    regexp -inline {SIZE [0-9.]+ BY [0-9.]+} $text
} -result {{SIZE 0.460 BY 5.440}}

source [file join $root tests char.test]
source [file join $root tests specify.test]
source [file join $root tests compare.test]
source [file join $root tests sta.test]
source [file join $root tests nsd.test]
source [file join $root tests phasegen.test]
source [file join $root tests datasheet.test]
source [file join $root tests kit_mux.test]
source [file join $root tests cdl.test]
source [file join $root tests views.test]
source [file join $root tests margins.test]
source [file join $root tests listing.test]

finish
