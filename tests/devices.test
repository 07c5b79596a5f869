# Device tests

# Paint in a fresh cell and list what is wrong: terminals off paint, DRC reasons
proc placed {script} {
    layout::fresh
    return [layout::problems [uplevel 1 $script]]
}

# Run a call that must fail, in a fresh cell that already holds a device named ref
proc refused {script} {
    layout::fresh
    burail::fet nfet_01v8 -w 0.42 -l 0.15 -name ref -at {0 0}
    return [uplevel 1 [list layout::refuse $script]]
}

# A list of terminals as a dict, numbered from 1
proc numbered {terms} {
    set result [dict create]
    set i 0
    foreach term $terms {
        dict set result [incr i] $term
    }
    return $result
}

# Bounding box of the edit cell's paint other than wells, internal units
proc device_box {} {
    set mag [layout::parse [layout::saved]]
    set tiles {}
    foreach section [layout::layers $mag] {
        if {$section ni {nwell pwell}} {
            lappend tiles {*}[dict get $mag $section]
        }
    }
    return [layout::bbox $tiles]
}

# Distances from a box to the centre lines of a ring's bars: bottom, top, left, right
proc ring_offsets {box ring} {
    lassign $box x1 y1 x2 y2
    lassign [lmap term $ring {layout::units [dict get $term rect]}] bottom top left right
    return [list \
        [expr {$y1 - ([lindex $bottom 1] + [lindex $bottom 3]) / 2}] \
        [expr {([lindex $top 1] + [lindex $top 3]) / 2 - $y2}] \
        [expr {$x1 - ([lindex $left 0] + [lindex $left 2]) / 2}] \
        [expr {([lindex $right 0] + [lindex $right 2]) / 2 - $x2}]]
}

# Two nfets with bare gates joined by ndiff from the bare drain of a at x = 0.68 to the
# bare source of b at x = 1
proc joined_nfets {} {
    set terms [dict create]
    dict for {name term} [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none -bare 1 -name a] {
        dict set terms a$name $term
    }
    burail::wire ndiff {0.68 0 1 0.42}
    dict for {name term} [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {1 0} -gate none -bare 0 -name b] {
        dict set terms b$name $term
    }
    return $terms
}

# An li1 pad over a stacked poly contact and mcon, placed as DIS of the multiplexer. The
# contacts cut the pad in two, and Magic shrinks a label over it to one of the pieces.
proc stacked_pad {} {
    layout::fresh
    burail::wire poly {1.42 1.11 1.69 1.44}
    set pad [burail::via poly li1 -at {1.555 1.275} -turn li1]
    burail::via li1 met1 -at {1.555 1.275} -turn li1
    return $pad
}

# Fets
test fet-nfet-w-limit {nfet_01v8 at the least W paints clean} -body {
    placed {burail::fet nfet_01v8 -w 0.36 -l 0.15 -at {0 0}}
} -result {}

test fet-nfet-w-below {nfet_01v8 one step under the least W} -body {
    refused {burail::fet nfet_01v8 -w 0.355 -l 0.15}
} -match glob -result {*-w 0.355 *0.36*um*}

test fet-pfet-w-limit {pfet_01v8 at the least W paints clean} -body {
    placed {burail::fet pfet_01v8 -w 0.42 -l 0.15 -at {0 0}}
} -result {}

test fet-pfet-w-below {pfet_01v8 one step under the least W} -body {
    refused {burail::fet pfet_01v8 -w 0.415 -l 0.15}
} -match glob -result {*-w 0.415 *0.42*um*}

test fet-hvt-w-limit {pfet_01v8_hvt at the least W paints clean} -body {
    placed {burail::fet pfet_01v8_hvt -w 0.42 -l 0.15 -at {0 0}}
} -result {}

test fet-hvt-w-below {pfet_01v8_hvt one step under the least W} -body {
    refused {burail::fet pfet_01v8_hvt -w 0.415 -l 0.15}
} -match glob -result {*-w 0.415 *0.42*um*}

test fet-pfet-w-wide {pfet_01v8 wide enough for its own well paints clean} -body {
    placed {burail::fet pfet_01v8 -w 1 -l 0.15 -nf 2 -at {0 0}}
} -result {}

test fet-l-limit {the least L paints clean} -body {
    placed {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0}}
} -result {}

test fet-l-below {L one step under 0.15 um} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.145}
} -match glob -result {*-l 0.145 *0.15*um*}

test fet-nf-one {one finger paints clean} -body {
    placed {burail::fet nfet_01v8 -w 0.5 -l 0.2 -nf 1 -at {0 0}}
} -result {}

test fet-nf-zero {no fingers} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -nf 0}
} -match glob -result {*-nf*0*at least 1*}

test fet-nf-fraction {a fraction of a finger} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -nf 1.5}
} -match glob -result {*-nf*1.5*integer*}

test fet-nf-max {64 fingers paint clean} -body {
    placed {burail::fet nfet_01v8 -w 0.36 -l 0.15 -nf 64 -at {0 0}}
} -result {}

test fet-nf-above {65 fingers} -body {
    refused {burail::fet nfet_01v8 -w 0.36 -l 0.15 -nf 65}
} -match glob -result {*-nf 65 *maximum 64*}

test fet-w-off-grid {W off the grid} -body {
    refused {burail::fet nfet_01v8 -w 0.362 -l 0.15}
} -match glob -result {*-w 0.362 *0.005 um grid*}

test fet-l-off-grid {L off the grid} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.152}
} -match glob -result {*-l 0.152 *0.005 um grid*}

test fet-at-off-grid {a place off the grid} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {3 0.001}}
} -match glob -result {*-at y 0.001 *0.005 um grid*}

test fet-gx-off-grid {a gate contact shift off the grid} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {3 0} -gx 0.003}
} -match glob -result {*-gx 0.003 *0.005 um grid*}

test fet-gy-off-grid {a gate contact rise off the grid} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {3 0} -gy 0.012}
} -match glob -result {*-gy 0.012 *0.005 um grid*}

test fet-gy-limit {the gate contact at its least distance on either side paints clean} -body {
    placed {
        set terms [burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -gate n -gy 0]
        dict merge $terms [burail::fet pfet_01v8 -w 1 -l 0.15 -at {3 0} -gate s -gy 0 -name p]
    }
} -result {}

test fet-gy-below {a gate contact pulled in past its least distance} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {3 0} -gy -0.005}
} -match glob -result {*-gy -0.005 * 0 um*}

test fet-name-taken {a name used in the cell} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {3 0} -name ref}
} -match glob -result {*-name ref*already used*}

test fet-name-other-cell {a name used in another cell is free} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -name m
    layout::fresh
    dict get [burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -name m] s0 layer
} -result li1

test fet-name-after-select {a selection left in another cell does not move the names there} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -name m
    select top cell
    layout::fresh
    dict get [burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -name m] s0 layer
} -cleanup {
    select clear
} -result li1

test fet-unknown-device {a device the package does not know} -body {
    refused {burail::fet nokit_nfet -w 0.5 -l 0.15}
} -match glob -result {*unknown device "nokit_nfet"*}

test fet-unknown-option {an option fet does not take} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -m 2}
} -match glob -result {*unknown option "-m"*}

test fet-missing-value {-w with nothing after it} -body {
    refused {burail::fet nfet_01v8 -l 0.15 -w}
} -match glob -result {*-w needs a value*}

test fet-missing-l {no -l} -body {
    refused {burail::fet nfet_01v8 -w 0.5}
} -match glob -result {*-l is required*}

test fet-missing-device {no device at all} -body {
    refused {burail::fet -w 0.5 -l 0.15}
} -match glob -result {*missing device*}

test fet-garbled-w {a word for W} -body {
    refused {burail::fet nfet_01v8 -w abc -l 0.15}
} -match glob -result {*-w "abc" is not a number*}

test fet-garbled-at {one number for a place} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {1}}
} -match glob -result {*-at "1" is not a point*}

test fet-garbled-nf {a word for the fingers} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -nf two}
} -match glob -result {*-nf "two"*integer*}

test fet-garbled-gate {a gate side that is not s, n or none} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -gate e}
} -match glob -result {*-gate "e"*s, n or none*}

test fet-terminals {every terminal of several fingers lies on paint} -body {
    placed {
        set terms [burail::fet nfet_01v8 -w 0.6 -l 0.18 -nf 3 -at {0 0} -gate n -gx 0.05 -gy 0.1]
        dict for {name term} [burail::fet pfet_01v8_hvt -w 1 -l 0.15 -nf 2 -at {0 3}] {
            dict set terms p$name $term
        }
        set terms
    }
} -result {}

test fet-gate-side {the gate contact sits on the chosen side of the diffusion} -body {
    layout::fresh
    set south [burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -gate s]
    set north [burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {3 0} -gate n]
    list [expr {[lindex [dict get $south g0 rect] 3] < [lindex [dict get $south s0 rect] 1]}] \
        [expr {[lindex [dict get $north g0 rect] 1] > [lindex [dict get $north s0 rect] 3]}]
} -result {1 1}

test fet-mirrored {terminals given in a mirrored frame lie on paint} -body {
    layout::fresh
    burail::mirrored 1 {
        set terms [burail::fet nfet_01v8 -w 0.5 -l 0.15 -nf 2 -at {0 0} -gate n]
        layout::problems $terms
    }
} -result {}

test fet-gate-none-nfet {an nfet with a bare gate paints clean} -body {
    layout::fresh
    layout::problems [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none]
} -result {}

test fet-gate-none-pfets {both pfets with a bare gate paint clean} -body {
    set found {}
    foreach device {pfet_01v8 pfet_01v8_hvt} {
        layout::fresh
        foreach reason [layout::problems [burail::fet $device -w 0.42 -l 0.15 -at {0 0} -gate none]] {
            lappend found "$device: $reason"
        }
    }
    set found
} -result {}

test fet-gate-none-no-contact {a bare gate has no poly contact} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none
    dict exists [layout::parse [layout::saved]] polycont
} -result 0

test fet-gate-none-term {the bare gate's terminal is its poly, 0.13 um past each side of the diffusion} -body {
    layout::fresh
    dict get [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none] g0
} -result {layer poly rect {0.265 -0.130 0.415 0.550}}

test fet-gate-none-fingers {two fingers with bare gates give g0 and g1} -body {
    layout::fresh
    lsort [dict keys [burail::fet nfet_01v8 -w 0.42 -l 0.15 -nf 2 -at {0 0} -gate none]]
} -result {body d0 d1 g0 g1 s0 s1}

test fet-gate-none-mirrored {bare gates in a mirrored frame lie on poly and paint clean} -body {
    layout::fresh
    burail::mirrored 2.72 {
        layout::problems [burail::fet pfet_01v8 -w 0.42 -l 0.15 -nf 2 -at {0 0} -gate none]
    }
} -result {}

test fet-bare-clean {a fet with a bare drain column paints clean} -body {
    placed {burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -bare 1}
} -result {}

test fet-bare-terms {-bare 1 leaves d0 out of the terminals} -body {
    layout::fresh
    lsort [dict keys [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -bare 1]]
} -result {body g0 s0}

test fet-bare-inner {a bare inner column leaves out the drains of both fingers} -body {
    layout::fresh
    lsort [dict keys [burail::fet pfet_01v8 -w 0.42 -l 0.15 -nf 2 -at {0 0} -bare 1]]
} -result {body g0 g1 s0 s1}

# At W 0.42 um a column holds one contact
test fet-bare-contacts {-bare 1 leaves one contact column, nfet and pfet} -body {
    set counts {}
    foreach {device section} {nfet_01v8 ndiffc pfet_01v8 pdiffc} {
        layout::fresh
        burail::fet $device -w 0.42 -l 0.15 -at {0 0} -bare 1
        lappend counts [llength [layout::sections [layout::parse [layout::saved]] $section]]
    }
    set counts
} -result {1 1}

test fet-bare-all-contacts {-bare {0 1} paints no source or drain contact} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -bare {0 1}
    dict exists [layout::parse [layout::saved]] ndiffc
} -result 0

test fet-bare-all-terms {-bare {0 1} returns only the body and the gate} -body {
    layout::fresh
    lsort [dict keys [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -bare {0 1}]]
} -result {body g0}

# Two end columns of 0.265 um and the gate make 0.68 um
test fet-bare-diffusion {the diffusion still spans the whole device under bare columns} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -bare {0 1}
    set tiles [layout::sections [layout::parse [layout::saved]] {ndiff ndiffc scnmos}]
    list [layout::bbox $tiles] [layout::covers $tiles {0 0 136 84}]
} -result {{0 0 136 84} 1}

test fet-bare-gate-none {bare columns and a bare gate together paint clean} -body {
    layout::fresh
    layout::problems [burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none -bare {0 1}]
} -result {}

test fet-bare-last {the last column, index nf, paints clean} -body {
    placed {burail::fet nfet_01v8 -w 0.5 -l 0.15 -nf 2 -at {0 0} -bare 2}
} -result {}

test fet-bare-past {a column one past nf} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -nf 2 -bare 3}
} -match glob -result {*-bare "3"*integer from 0 to 2*}

test fet-bare-negative {a column of -1} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -bare -1}
} -match glob -result {*-bare "-1"*integer from 0 to 1*}

test fet-bare-word {a word for a column} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -bare {0 drain}}
} -match glob -result {*-bare "drain"*integer from 0 to 1*}

test fet-bare-fraction {a fraction of a column} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -bare 0.5}
} -match glob -result {*-bare "0.5"*integer from 0 to 1*}

test fet-bare-huge {a column of 2**63, one past the largest 64-bit integer} -body {
    refused {burail::fet nfet_01v8 -w 0.5 -l 0.15 -bare 9223372036854775808}
} -match glob -result {*-bare "9223372036854775808"*integer from 0 to 1*}

# Taps
test tap-ptap-w-limit {ptap at the least W paints clean} -body {
    placed {dict create tap [burail::tap ptap -w 0.25 -at {0 0}]}
} -result {}

test tap-ntap-w-limit {ntap at the least W paints clean} -body {
    placed {dict create tap [burail::tap ntap -w 0.25 -at {0 0}]}
} -result {}

test tap-ptap-w-below {a ptap one step under the least W} -body {
    refused {burail::tap ptap -w 0.245 -at {3 0}}
} -match glob -result {*-w 0.245 *0.25*um*}

test tap-ntap-w-below {an ntap one step under the least W} -body {
    refused {burail::tap ntap -w 0.245 -at {3 0}}
} -match glob -result {*-w 0.245 *0.25*um*}

test tap-wide {a long ptap bar paints clean} -body {
    placed {dict create tap [burail::tap ptap -w 2 -at {0 0}]}
} -result {}

test tap-mirrored {taps in a mirrored frame lie on paint and are clean} -body {
    layout::fresh
    burail::mirrored 1 {
        layout::problems [dict create wide [burail::tap ptap -w 1 -at {0 0}] \
            narrow [burail::tap ptap -w 0.3 -at {2 0}]]
    }
} -result {}

test tap-unknown-kind {a tap kind the package does not know} -body {
    refused {burail::tap nokit_tap -w 1}
} -match glob -result {*unknown tap "nokit_tap"*}

test tap-missing-w {no -w} -body {
    refused {burail::tap ptap -at {3 0}}
} -match glob -result {*-w is required*}

test tap-garbled-w {a word for W} -body {
    refused {burail::tap ptap -w wide}
} -match glob -result {*-w "wide" is not a number*}

test tap-garbled-at {three numbers for a place} -body {
    refused {burail::tap ptap -w 1 -at {1 2 3}}
} -match glob -result {*-at "1 2 3" is not a point*}

# Rings
test ring-ptap-gap-limit {a ptap ring at the least gap paints clean} -body {
    placed {
        burail::fet nfet_01v8 -w 0.36 -l 0.15 -at {0 0}
        numbered [burail::ring ptap -around nfets -gap 0.27]
    }
} -result {}

test ring-ntap-gap-limit {an ntap ring at the least gap paints clean} -body {
    placed {
        burail::fet pfet_01v8 -w 0.42 -l 0.15 -at {0 0}
        numbered [burail::ring ntap -around pfets -gap 0.27]
    }
} -result {}

test ring-gap-below {a gap one step under the least} -body {
    refused {burail::ring ptap -around ref -gap 0.265}
} -match glob -result {*-gap 0.265 *0.27*um*}

test ring-gap-off-grid {a gap off the grid} -body {
    refused {burail::ring ptap -around ref -gap 0.301}
} -match glob -result {*-gap 0.301 *0.005 um grid*}

test ring-garbled-gap {a word for the gap} -body {
    refused {burail::ring ptap -around ref -gap wide}
} -match glob -result {*-gap "wide" is not a number*}

test ring-no-device {a group that matches no device} -body {
    refused {burail::ring ptap -around {nokit* mp*}}
} -match glob -result {*-around "nokit\* mp\*" names no device*}

test ring-no-pfets {pfets in a cell that has only an nfet} -body {
    refused {burail::ring ntap -around pfets}
} -match glob -result {*-around "pfets" names no device*}

test ring-missing-around {no -around} -body {
    refused {burail::ring ptap -gap 0.3}
} -match glob -result {*-around is required*}

test ring-unknown-kind {a ring of an unknown tap} -body {
    refused {burail::ring nokit_tap -around ref}
} -match glob -result {*unknown tap "nokit_tap"*}

# Bars are 0.41 um wide, so each centre line is gap + 0.205 um (95 or 101 units) from the group
test ring-span-orders {a ring spans its group whichever device is named first} -body {
    set rings {}
    foreach order {{a b} {b a}} {
        layout::fresh
        burail::fet nfet_01v8 -w 0.36 -l 0.15 -at {0 0} -name a
        burail::fet nfet_01v8 -w 1 -l 0.15 -nf 2 -at {1.5 0.5} -gate n -name b
        set box [device_box]
        lappend rings [ring_offsets $box [burail::ring ptap -around $order -gap 0.3]]
    }
    set rings
} -result {{101 101 101 101} {101 101 101 101}}

test ring-nfets-only {the word nfets leaves out the pfets} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0}
    set box [device_box]
    burail::fet pfet_01v8 -w 1 -l 0.15 -at {4 0}
    ring_offsets $box [burail::ring ptap -around nfets]
} -result {95 95 95 95}

test ring-glob {a glob pattern picks its devices by name} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {0 0} -name left1
    burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {1 0} -name left2
    set box [device_box]
    burail::fet nfet_01v8 -w 0.5 -l 0.15 -at {5 0} -name right
    ring_offsets $box [burail::ring ptap -around left*]
} -result {95 95 95 95}

test ring-mirrored {a ring in a mirrored frame lies on paint and is clean} -body {
    layout::fresh
    burail::mirrored 1 {
        burail::fet nfet_01v8 -w 0.36 -l 0.15 -at {0 0}
        layout::problems [numbered [burail::ring ptap -around nfets]]
    }
} -result {}

test ring-sizes {rings around devices of other sizes paint clean} -body {
    set found {}
    foreach {device w nf} {nfet_01v8 0.5 2 nfet_01v8 1 1 pfet_01v8 0.84 3} {
        layout::fresh
        burail::fet $device -w $w -l 0.15 -nf $nf -at {0 0} -gate n
        set tap [expr {$device eq "nfet_01v8" ? "ptap" : "ntap"}]
        foreach reason [layout::problems [numbered [burail::ring $tap -around *]]] {
            lappend found "$device -w $w -nf $nf: $reason"
        }
    }
    set found
} -result {}

test ring-gate-none {a ring keeps its gap from the endcaps of a bare gate} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none
    ring_offsets [device_box] [burail::ring ptap -around nfets]
} -result {95 95 95 95}

test ring-gate-none-clean {a ring around a fet with a bare gate paints clean} -body {
    layout::fresh
    burail::fet nfet_01v8 -w 0.42 -l 0.15 -at {0 0} -gate none
    layout::problems [numbered [burail::ring ptap -around nfets]]
} -result {}

# Vias
test via-stack {a via from poly to met5 paints clean} -body {
    placed {dict create top [burail::via poly met5 -at {0 0}]}
} -result {}

test via-pairs {every single via paints clean with its terminal on paint} -body {
    placed {
        set terms [dict create]
        set stack {poly li1 met1 met2 met3 met4 met5}
        foreach from [lrange $stack 0 end-1] to [lrange $stack 1 end] {
            dict set terms $from-$to [burail::via $from $to -at [list [expr {5 * [dict size $terms]}] 0]]
        }
        set terms
    }
} -result {}

# The met1 pad of li1 to met2 takes x from the mcon pad and y from the via1 pad;
# the met2 pad of met1 to met3 takes both from the via2 pad
test via-pad-larger {a shared pad takes the larger size of the two vias on each axis} -body {
    set boxes {}
    foreach {from to layer} {li1 met2 met1 met1 met3 met2} {
        layout::fresh
        burail::via $from $to -at {0 0}
        lappend boxes [layout::bbox [layout::tiles [layout::parse [layout::saved]] $layer]]
    }
    set boxes
} -result {{-29 -32 29 32} {-28 -37 28 37}}

test via-down {a via from met2 down to li1} -body {
    refused {burail::via met2 li1 -at {0 0}}
} -match glob -result {*li1 does not stack above met2*}

test via-same {a via from li1 to li1} -body {
    refused {burail::via li1 li1 -at {0 0}}
} -match glob -result {*li1 does not stack above li1*}

test via-unknown-layer {a layer outside the stack} -body {
    refused {burail::via li1 nokit_metal -at {0 0}}
} -match glob -result {*unknown layer "nokit_metal"*}

test via-missing-at {no -at} -body {
    refused {burail::via li1 met1}
} -match glob -result {*-at is required*}

test via-missing-value {-at with nothing after it} -body {
    refused {burail::via li1 met1 -at}
} -match glob -result {*-at needs a value*}

test via-garbled-at {one number for a place} -body {
    refused {burail::via li1 met1 -at {1}}
} -match glob -result {*-at "1" is not a point*}

test via-at-off-grid {a place off the grid} -body {
    refused {burail::via li1 met1 -at {0.001 0}}
} -match glob -result {*-at x 0.001 *0.005 um grid*}

test via-unknown-option {an option via does not take} -body {
    refused {burail::via li1 met1 -at {0 0} -cuts 2}
} -match glob -result {*unknown option "-cuts"*}

test via-poly-pads {without -turn the li1 pad of a poly contact is 0.17 um wide and 0.33 um tall} -body {
    layout::fresh
    dict get [burail::via poly li1 -at {0 0}] rect
} -result {-0.085 -0.165 0.085 0.165}

test via-turn-li1 {-turn li1 makes the li1 pad 0.33 um wide and 0.17 um tall} -body {
    layout::fresh
    dict get [burail::via poly li1 -at {0 0} -turn li1] rect
} -result {-0.165 -0.085 0.165 0.085}

test via-turn-poly-kept {-turn li1 leaves the poly pad 0.27 um wide and 0.33 um tall} -body {
    layout::fresh
    burail::via poly li1 -at {0 0} -turn li1
    layout::bbox [layout::tiles [layout::parse [layout::saved]] poly]
} -result {-27 -33 27 33}

test via-turn-poly-clean {a poly contact with its li1 pad turned paints clean} -body {
    placed {dict create li1 [burail::via poly li1 -at {0 0} -turn li1]}
} -result {}

test via-turn-mcon-clean {an mcon with its li1 pad turned paints clean} -body {
    placed {dict create met1 [burail::via li1 met1 -at {0 0} -turn li1]}
} -result {}

test via-turn-mcon-pad {an mcon's turned li1 pad is 0.33 um wide and 0.17 um tall} -body {
    layout::fresh
    burail::via li1 met1 -at {0 0} -turn li1
    layout::bbox [layout::tiles [layout::parse [layout::saved]] li1]
} -result {-33 -17 33 17}

test via-turn-every-pad {poly to met1 with every pad turned paints clean} -body {
    placed {dict create met1 [burail::via poly met1 -at {0 0} -turn {poly li1 met1}]}
} -result {}

# Both met1 pads turn, so the shared pad takes 0.32 um across from via1 and 0.29 um up from mcon
test via-turn-shared {a turned shared pad takes the larger of the turned sizes} -body {
    layout::fresh
    burail::via li1 met2 -at {0 0} -turn met1
    layout::bbox [layout::tiles [layout::parse [layout::saved]] met1]
} -result {-32 -29 32 29}

test via-turn-outside {-turn met1 on a via from poly to li1} -body {
    refused {burail::via poly li1 -at {0 0} -turn met1}
} -match glob -result {*-turn*met1*}

test via-turn-unknown {-turn names a layer outside the stack} -body {
    refused {burail::via poly li1 -at {0 0} -turn nokit}
} -match glob -result {*-turn*nokit*}

test via-turn-missing-value {-turn with nothing after it} -body {
    refused {burail::via poly li1 -at {0 0} -turn}
} -match glob -result {*-turn needs a value*}

test via-pad-size {-pad sets a pad's width and height} -body {
    layout::fresh
    burail::via li1 met1 -at {0 0} -pad {met1 {0.29 0.23}}
    layout::bbox [layout::tiles [layout::parse [layout::saved]] met1]
} -result {-29 -23 29 23}

test via-pad-term {-pad on the top layer sizes the terminal} -body {
    layout::fresh
    dict get [burail::via li1 met1 -at {0 0} -pad {met1 {0.23 0.29}}] rect
} -result {-0.115 -0.145 0.115 0.145}

test via-pad-clean {least mcon pads on li1 and met1, joined to wires, paint clean} -body {
    placed {
        burail::wire li1 {-0.5 -0.085 0 0.085}
        burail::wire met1 {0 -0.07 0.5 0.07}
        dict create met1 [burail::via li1 met1 -at {0 0} -pad {li1 {0.17 0.17} met1 {0.29 0.23}}]
    }
} -result {}

test via-pad-below-cut {a pad smaller than the cut it holds} -body {
    refused {burail::via li1 met1 -at {0 0} -pad {met1 {0.165 0.29}}}
} -match glob -result {*-pad met1 w 0.165 is below the minimum 0.17 um for the cut it holds*}

test via-pad-shared-cut {a shared pad is held to the larger of its two cuts} -body {
    refused {burail::via li1 met2 -at {0 0} -pad {met1 {0.25 0.32}}}
} -match glob -result {*-pad met1 w 0.25 is below the minimum 0.26 um*}

test via-pad-outside {-pad names a layer that is no pad of the via} -body {
    refused {burail::via poly li1 -at {0 0} -pad {met1 {0.3 0.3}}}
} -match glob -result {*-pad names met1, which is not a pad of this via*}

test via-pad-garbled-size {a pad size of one number} -body {
    refused {burail::via li1 met1 -at {0 0} -pad {met1 0.3}}
} -match glob -result {*-pad met1 "0.3" must be two lengths*}

test via-pad-odd {a layer with no size after it} -body {
    refused {burail::via li1 met1 -at {0 0} -pad {met1}}
} -match glob -result {*-pad "met1" must pair layers with sizes*}

test via-pad-off-grid {a pad size off the grid} -body {
    refused {burail::via li1 met1 -at {0 0} -pad {met1 {0.291 0.23}}}
} -match glob -result {*-pad met1 w 0.291 is off the 0.005 um grid*}

# Wires
test wire-ndiff {wire ndiff paints Magic's ndiffusion} -body {
    layout::fresh
    burail::wire ndiff {0 0 0.5 0.3}
    dict get [layout::parse [layout::saved]] ndiff
} -result {{0 0 100 60}}

test wire-pdiff {wire pdiff paints Magic's pdiffusion} -body {
    layout::fresh
    burail::wire pdiff {0 0 0.5 0.3}
    dict get [layout::parse [layout::saved]] pdiff
} -result {{0 0 100 60}}

test wire-ndiff-term {wire ndiff returns its layer and rectangle} -body {
    layout::fresh
    burail::wire ndiff {0 0 0.5 0.3}
} -result {layer ndiff rect {0.000 0.000 0.500 0.300}}

test wire-ndiff-joins {ndiff between two bare ends joins two nfets cleanly} -body {
    layout::fresh
    layout::problems [joined_nfets]
} -result {}

test wire-ndiff-strip {the joined nfets make one unbroken diffusion} -body {
    layout::fresh
    joined_nfets
    layout::covers [layout::sections [layout::parse [layout::saved]] {ndiff ndiffc scnmos}] {0 0 336 84}
} -result 1

test wire-unknown-layer {a layer wire does not know} -body {
    refused {burail::wire nokit {0 0 1 1}}
} -match glob -result {*unknown layer "nokit"*}

# Shared generators
test uses-dnor {uses dnor defines the DNOR's device procedure} -setup {
    if {[namespace exists ::burail::gen::dnor]} {namespace delete ::burail::gen::dnor}
} -body {
    burail::uses dnor
    info procs ::burail::gen::dnor::devices
} -result ::burail::gen::dnor::devices

test uses-global {uses from inside another namespace still loads into ::burail::gen} -setup {
    if {[namespace exists ::burail::gen::dnor]} {namespace delete ::burail::gen::dnor}
} -body {
    namespace eval ::probe {burail::uses dnor}
    list [namespace exists ::probe::burail] [llength [info procs ::burail::gen::dnor::devices]]
} -cleanup {
    namespace delete ::probe
} -result {0 1}

test uses-unknown {a family with no generator} -body {
    burail::uses nokit
} -returnCodes error -match glob -result {burail::uses: no generator nokit.tcl for "nokit"*}

test uses-garbled {a family name that is not lower case} -body {
    burail::uses Nokit
} -returnCodes error -match glob -result {*family "Nokit" must be lower case*}

# Pins
test pin-stacked-contact {a pin over li1 beside a stacked poly contact and mcon is made a port} -body {
    burail::ports {DIS}
    burail::pin DIS [stacked_pad]
    lmap label [dict get [layout::parse [layout::saved]] labels] {lreplace $label 1 1}
} -result {{locali DIS {nsew signal input}}}

test pin-stacked-clean {the stacked contact under the pin paints clean} -body {
    burail::ports {DIS}
    burail::pin DIS [stacked_pad]
    layout::violations
} -result {}

test pin-shared-pad {a second pin over the same pad cannot be made a port} -body {
    burail::ports {DIS OTHER}
    set pad [stacked_pad]
    burail::pin DIS $pad
    burail::pin OTHER $pad
} -returnCodes error -match glob -result {*label OTHER at 1.390 1.190 1.720 1.360 could not be made port 2}
