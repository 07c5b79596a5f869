# burail devices, taps, rings and vias

# Lower-left corner of Magic's box, um, in the frame
proc burail::BoxCorner {} {
    variable grid
    if {[catch {box values} values] || [llength $values] != 4} {
        return {0 0}
    }
    lassign $values x1 y1 x2 y2
    set cell [lmap value [list $x1 $y1 $x2 $y2] {Round [expr {$value * $grid}]}]
    return [lrange [Unmap $cell] 0 1]
}

# Cut positions along a span: as many cuts as fit with margin at each end, centred
proc burail::Cuts {from to size space margin} {
    set room [expr {$to - $from - 2.0 * $margin}]
    set count [expr {int(floor(($room + $space) / ($size + $space) + 1e-9))}]
    if {$count < 1} {set count 1}
    set span [expr {$count * $size + ($count - 1) * $space}]
    set start [Snap [expr {$from + ($to - $from - $span) / 2.0}]]
    set cuts {}
    for {set i 0} {$i < $count} {incr i} {
        set a [Round [expr {$start + $i * ($size + $space)}]]
        lappend cuts [list $a [Round [expr {$a + $size}]]]
    }
    return $cuts
}

# Next free device name in the current cell
proc burail::NewName {prefix} {
    set devices [Devices]
    set i 1
    while {[dict exists $devices $prefix$i]} {incr i}
    return $prefix$i
}

proc burail::fet {args} {
    variable devices
    set cmd burail::fet
    set known [join [dict keys $devices] {, }]
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        error "$cmd: missing device; expected one of $known"
    }
    set device [lindex $args 0]
    if {![dict exists $devices $device]} {
        error "$cmd: unknown device \"$device\"; expected one of $known"
    }
    set spec [dict get $devices $device]
    set opts [Options $cmd {-w "" -l "" -nf 1 -name "" -at "" -gate s -gx 0 -gy 0 -bare {}} \
        [lrange $args 1 end] {-w -l}]

    # Check every argument before painting
    set w [Length $cmd -w [dict get $opts -w] [dict get $spec wmin] $device]
    set l [Length $cmd -l [dict get $opts -l] [R lmin] $device]
    set nf [Count $cmd -nf [dict get $opts -nf]]
    if {$nf > [R nfmax]} {
        error "$cmd: -nf $nf is above the maximum [R nfmax]"
    }
    set side [string index [dict get $opts -gate] 0]
    if {[dict get $opts -gate] eq "none"} {set side none}
    if {[dict get $opts -gate] ni {s n south north none}} {
        error "$cmd: -gate \"[dict get $opts -gate]\" must be s, n or none"
    }
    set bare {}
    foreach column [dict get $opts -bare] {
        set index [Index $cmd -bare $column $nf]
        if {$index ni $bare} {lappend bare $index}
    }
    set gx [Length $cmd -gx [dict get $opts -gx]]
    set gy [Length $cmd -gy [dict get $opts -gy] 0]
    if {[dict get $opts -at] eq ""} {
        lassign [BoxCorner] x0 y0
    } else {
        lassign [Point $cmd -at [dict get $opts -at]] x0 y0
    }
    set name [dict get $opts -name]
    if {$name eq ""} {
        set name [NewName [expr {[dict get $spec kind] eq "n" ? "mn" : "mp"}]]
    } elseif {[dict exists [Devices] $name]} {
        error "$cmd: -name $name is already used in this cell"
    }

    # Columns along x: end contact, gate, inner contact, gate, ..., end contact
    set cut [R licon]
    set endsd [expr {[R licon_gate] + $cut + [R diff_licon]}]
    set innersd [expr {2 * [R licon_gate] + $cut}]
    set length [Round [expr {2 * $endsd + $nf * $l + ($nf - 1) * $innersd}]]
    set y1 [Round [expr {$y0 + $w}]]
    set diffrect [list $x0 $y0 [Round [expr {$x0 + $length}]] $y1]
    set gates {}
    set columns [list [Round [expr {$x0 + [R diff_licon]}]]]
    for {set i 0} {$i < $nf} {incr i} {
        set gl [Round [expr {$x0 + $endsd + $i * ($l + $innersd)}]]
        lappend gates [list $gl [Round [expr {$gl + $l}]]]
        lappend columns [Round [expr {$gl + $l + [R licon_gate]}]]
    }
    set rows [Cuts $y0 $y1 $cut [R licon_space] [R diff_licon_dir]]

    # Gate contacts beyond the diffusion, at the larger of the contact's own clearance and the
    # distance that keeps the pad's li1 a space from the source and drain li1 beside the gate
    set clear [R [expr {[dict get $spec kind] eq "p" ? "pc_pdiff" : "pc_diff"}]]
    set sdli [expr {[lindex $rows 0 0] - $y0 - [R li_licon_dir]}]
    set beside [expr {[R licon_gate] - ($cut - $l) / 2.0}]
    if {$nf > 1} {set beside 0}
    set rise [Snap [expr {sqrt(max(0, [R li_space] ** 2 - $beside ** 2))}] ceil]
    set clear [expr {max($clear, $rise + [R li_licon_dir] - $sdli)}]
    if {$side eq "n"} {
        set cy1 [Round [expr {$y1 + $clear + $gy}]]
    } else {
        set cy1 [Round [expr {$y0 - $clear - $gy - $cut}]]
    }
    set cy2 [Round [expr {$cy1 + $cut}]]

    set terms [dict create]
    set extent $diffrect

    # Body well
    if {[dict get $spec well] eq "nwell"} {
        set well [Well $diffrect]
    } else {
        set well [Grow $diffrect [R well_diff]]
    }
    set body [Paint [dict get $spec well] $well]
    dict set terms body [Term [dict get $spec well] $body]

    # Diffusion and channel
    Paint [dict get $spec diff] $diffrect
    foreach gate $gates {
        lassign $gate gl gr
        Paint [dict get $spec type] [list $gl $y0 $gr $y1]
    }

    # Source and drain contacts with li1
    set sd {}
    foreach cx $columns {
        if {[llength $sd] in $bare} {
            lappend sd ""
            continue
        }
        set cx2 [Round [expr {$cx + $cut}]]
        set ly1 [Round [expr {[lindex $rows 0 0] - [R li_licon_dir]}]]
        set ly2 [Round [expr {[lindex $rows end 1] + [R li_licon_dir]}]]
        set li [Paint locali [list $cx $ly1 $cx2 $ly2]]
        foreach row $rows {
            lassign $row ry1 ry2
            Paint [dict get $spec contact] [list $cx $ry1 $cx2 $ry2]
        }
        lappend sd [Term li1 $li]
    }

    # Bare gates: an endcap on each side, and the gate as its terminal
    if {$side eq "none"} {
        set index 0
        foreach gate $gates {
            lassign $gate gl gr
            set poly [list $gl [Round [expr {$y0 - [R gate_endcap]}]] $gr [Round [expr {$y1 + [R gate_endcap]}]]]
            Paint poly $poly
            set extent [Span $extent $poly]
            dict set terms g$index [Term poly $poly]
            incr index
        }
        set gates {}
    }

    # Gates: endcap, strap to the contact, contact pad
    set pads {}
    foreach gate $gates {
        lassign $gate gl gr
        set centre [expr {($gl + $gr) / 2.0}]
        set cx1 [Round [expr {$centre + $gx - $cut / 2.0}]]
        set cx2 [Round [expr {$cx1 + $cut}]]
        set pad [list [Round [expr {$cx1 - [R poly_licon]}]] [Round [expr {$cy1 - [R poly_licon_dir]}]] \
            [Round [expr {$cx2 + [R poly_licon]}]] [Round [expr {$cy2 + [R poly_licon_dir]}]]]
        if {$side eq "n"} {
            set cap [list $gl [Round [expr {$y0 - [R gate_endcap]}]] $gr $y0]
            set strap [list $gl $y1 $gr [lindex $pad 3]]
        } else {
            set cap [list $gl $y1 $gr [Round [expr {$y1 + [R gate_endcap]}]]]
            set strap [list $gl [lindex $pad 1] $gr $y0]
        }
        Paint poly $cap
        Paint poly $strap
        Paint poly $pad
        set bridge [list [expr {min($gl, [lindex $pad 0])}] [lindex $pad 1] \
            [expr {max($gr, [lindex $pad 2])}] [lindex $pad 3]]
        Paint poly $bridge
        set extent [Span $extent $cap $pad]
        lappend pads [list $cx1 $cy1 $cx2 $cy2]
    }
    if {[llength $pads] > 1} {
        set first [lindex $pads 0]
        set last [lindex $pads end]
        Paint poly [list [Round [expr {[lindex $first 0] - [R poly_licon]}]] \
            [Round [expr {$cy1 - [R poly_licon_dir]}]] \
            [Round [expr {[lindex $last 2] + [R poly_licon]}]] [Round [expr {$cy2 + [R poly_licon_dir]}]]]
        Paint locali [list [lindex $first 0] [Round [expr {$cy1 - [R li_licon_dir]}]] \
            [lindex $last 2] [Round [expr {$cy2 + [R li_licon_dir]}]]]
    }
    set glist {}
    foreach pad $pads {
        lassign $pad cx1 cy1 cx2 cy2
        set li [Paint locali [list $cx1 [Round [expr {$cy1 - [R li_licon_dir]}]] \
            $cx2 [Round [expr {$cy2 + [R li_licon_dir]}]]]]
        Paint pc $pad
        lappend glist [Term li1 $li]
    }

    # Terminals by finger: S D S D ... along the columns; bare columns have none
    for {set i 0} {$i < $nf} {incr i} {
        set left [lindex $sd $i]
        set right [lindex $sd [expr {$i + 1}]]
        if {[llength $glist]} {
            dict set terms g$i [lindex $glist $i]
        }
        foreach {key term} [expr {$i % 2 == 0 ? [list s$i $left d$i $right] : [list d$i $left s$i $right]}] {
            if {$term ne ""} {dict set terms $key $term}
        }
    }

    variable painted
    dict set painted [Here] $name [dict create device $device kind [dict get $spec kind] \
        extent [Map $extent] terms $terms]
    return $terms
}

proc burail::tap {args} {
    variable taps
    set cmd burail::tap
    set known [join [dict keys $taps] {, }]
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        error "$cmd: missing tap kind; expected one of $known"
    }
    set kind [lindex $args 0]
    if {![dict exists $taps $kind]} {
        error "$cmd: unknown tap \"$kind\"; expected one of $known"
    }
    set opts [Options $cmd {-w "" -at ""} [lrange $args 1 end] {-w}]
    set wmin [Round [expr {[R licon] + 2 * [R diff_licon]}]]
    set w [Length $cmd -w [dict get $opts -w] $wmin $kind]
    if {[dict get $opts -at] eq ""} {
        lassign [BoxCorner] x0 y0
    } else {
        lassign [Point $cmd -at [dict get $opts -at]] x0 y0
    }
    return [TapBar $kind [list $x0 $y0 [Round [expr {$x0 + $w}]] \
        [Round [expr {$y0 + [R licon] + 2 * [R tap_licon]}]]]]
}

# A tap bar over a rectangle, contacts along its long side kept margin from its ends;
# returns its li1 terminal
proc burail::TapBar {kind rect {margin ""}} {
    variable taps
    if {$margin eq ""} {set margin [R diff_licon]}
    set spec [dict get $taps $kind]
    lassign $rect x1 y1 x2 y2
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    if {$kind eq "ntap"} {
        Paint nwell [Well $rect]
    }
    Paint [dict get $spec diff] $rect
    set cut [R licon]
    if {$horizontal} {
        set cuts [Cuts $x1 $x2 $cut [R licon_space] $margin]
        set cy1 [Snap [expr {($y1 + $y2 - $cut) / 2.0}]]
        set cy2 [Round [expr {$cy1 + $cut}]]
        set li [list [Round [expr {[lindex $cuts 0 0] - [R li_licon_dir]}]] $cy1 \
            [Round [expr {[lindex $cuts end 1] + [R li_licon_dir]}]] $cy2]
        set li [Paint locali $li]
        foreach c $cuts {
            Paint [dict get $spec contact] [list [lindex $c 0] $cy1 [lindex $c 1] $cy2]
        }
    } else {
        set cuts [Cuts $y1 $y2 $cut [R licon_space] $margin]
        set cx1 [Snap [expr {($x1 + $x2 - $cut) / 2.0}]]
        set cx2 [Round [expr {$cx1 + $cut}]]
        set li [list $cx1 [Round [expr {[lindex $cuts 0 0] - [R li_licon_dir]}]] \
            $cx2 [Round [expr {[lindex $cuts end 1] + [R li_licon_dir]}]]]
        set li [Paint locali $li]
        foreach c $cuts {
            Paint [dict get $spec contact] [list $cx1 [lindex $c 0] $cx2 [lindex $c 1]]
        }
    }
    return [Term li1 $li]
}

proc burail::ring {args} {
    variable taps
    set cmd burail::ring
    set known [join [dict keys $taps] {, }]
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        error "$cmd: missing tap kind; expected one of $known"
    }
    set kind [lindex $args 0]
    if {![dict exists $taps $kind]} {
        error "$cmd: unknown tap \"$kind\"; expected one of $known"
    }
    set gapmin [R diff_space]
    set opts [Options $cmd [list -around "" -gap $gapmin] [lrange $args 1 end] {-around}]
    set gap [Length $cmd -gap [dict get $opts -gap] $gapmin]

    # Devices of the group: names, glob patterns, or all nfets or pfets
    set devices [Devices]
    set members {}
    foreach pattern [dict get $opts -around] {
        dict for {name device} $devices {
            set hit [string match $pattern $name]
            if {$pattern eq "nfets" && [dict get $device kind] eq "n"} {set hit 1}
            if {$pattern eq "pfets" && [dict get $device kind] eq "p"} {set hit 1}
            if {$hit && $name ni $members} {lappend members $name}
        }
    }
    if {[llength $members] == 0} {
        error "$cmd: -around \"[dict get $opts -around]\" names no device painted in this cell"
    }
    set extents {}
    foreach name $members {
        lappend extents [dict get $devices $name extent]
    }
    lassign [Span {*}$extents] x1 y1 x2 y2

    # Ring edges around the group, in cell coordinates
    set width [Round [expr {[R licon] + 2 * [R tap_licon]}]]
    set ix1 [Round [expr {$x1 - $gap}]]
    set iy1 [Round [expr {$y1 - $gap}]]
    set ix2 [Round [expr {$x2 + $gap}]]
    set iy2 [Round [expr {$y2 + $gap}]]
    set ox1 [Round [expr {$ix1 - $width}]]
    set oy1 [Round [expr {$iy1 - $width}]]
    set ox2 [Round [expr {$ix2 + $width}]]
    set oy2 [Round [expr {$iy2 + $width}]]

    # Four bars in the caller's frame; the extents are kept in cell coordinates
    lassign [Unmap [list $ox1 $oy1 $ox2 $oy2]] ox1 oy1 ox2 oy2
    lassign [Unmap [list $ix1 $iy1 $ix2 $iy2]] ix1 iy1 ix2 iy2
    if {$kind eq "ntap"} {
        Paint nwell [Well [list $ox1 $oy1 $ox2 $oy2]]
    }
    TapBar $kind [list $ox1 $oy1 $ox2 $iy1]
    TapBar $kind [list $ox1 $iy2 $ox2 $oy2]

    # Keep the side bars' end contacts a contact space from those of the top and bottom bars
    set margin [Round [expr {[R licon_space] - [R tap_licon]}]]
    TapBar $kind [list $ox1 $iy1 $ix1 $iy2] $margin
    TapBar $kind [list $ix2 $iy1 $ox2 $iy2] $margin

    # Close the li1 loop along the bars' centre lines
    set half [expr {[R li_width] / 2.0}]
    set xl [expr {($ox1 + $ix1) / 2.0}]
    set xr [expr {($ix2 + $ox2) / 2.0}]
    set yb [expr {($oy1 + $iy1) / 2.0}]
    set yt [expr {($iy2 + $oy2) / 2.0}]
    set result {}
    foreach rect [list \
            [list [expr {$xl - $half}] [expr {$yb - $half}] [expr {$xr + $half}] [expr {$yb + $half}]] \
            [list [expr {$xl - $half}] [expr {$yt - $half}] [expr {$xr + $half}] [expr {$yt + $half}]] \
            [list [expr {$xl - $half}] [expr {$yb - $half}] [expr {$xl + $half}] [expr {$yt + $half}]] \
            [list [expr {$xr - $half}] [expr {$yb - $half}] [expr {$xr + $half}] [expr {$yt + $half}]]] {
        lappend result [Term li1 [Paint locali [lmap value $rect {Round $value}]]]
    }
    return $result
}

proc burail::via {args} {
    variable stack
    variable vias
    set cmd burail::via
    if {[llength $args] < 2 || [string match -* [lindex $args 0]] || [string match -* [lindex $args 1]]} {
        error "$cmd: needs two layers, FROM and TO, from [join $stack {, }]"
    }
    lassign $args from to
    foreach layer [list $from $to] {
        if {$layer ni $stack} {
            error "$cmd: unknown layer \"$layer\"; expected one of [join $stack {, }]"
        }
    }
    set bottom [lsearch $stack $from]
    set top [lsearch $stack $to]
    if {$top <= $bottom} {
        error "$cmd: $to does not stack above $from; the order is [join $stack {, }]"
    }
    set opts [Options $cmd {-at "" -turn {} -pad {}} [lrange $args 2 end] {-at}]
    lassign [Point $cmd -at [dict get $opts -at]] x y
    set turn [dict get $opts -turn]
    foreach layer $turn {
        if {$layer ni [lrange $stack $bottom $top]} {
            error "$cmd: -turn names $layer, which is not a pad of this via ([join [lrange $stack $bottom $top] {, }])"
        }
    }

    # Pad on each layer: the larger of the pads that meet there
    set pads [dict create]
    for {set i $bottom} {$i < $top} {incr i} {
        set layer [lindex $stack $i]
        set upper [lindex $stack [expr {$i + 1}]]
        foreach {on size} [list $layer [dict get $vias $layer below] $upper [dict get $vias $layer above]] {
            if {$on in $turn} {
                lassign $size ph pw
            } else {
                lassign $size pw ph
            }
            if {[dict exists $pads $on]} {
                lassign [dict get $pads $on] ow oh
                set pw [expr {max($pw, $ow)}]
                set ph [expr {max($ph, $oh)}]
            }
            dict set pads $on [list $pw $ph]
        }
    }
    # Pads sized by the caller, each at least as large as the cuts it holds
    set sized [dict get $opts -pad]
    if {[llength $sized] % 2} {
        error "$cmd: -pad \"$sized\" must pair layers with sizes {w h}"
    }
    foreach {layer size} $sized {
        if {![dict exists $pads $layer]} {
            error "$cmd: -pad names $layer, which is not a pad of this via ([join [lrange $stack $bottom $top] {, }])"
        }
        if {[llength $size] != 2} {
            error "$cmd: -pad $layer \"$size\" must be two lengths {w h}"
        }
        set index [lsearch $stack $layer]
        set cut 0
        foreach i [list [expr {$index - 1}] $index] {
            if {$i >= $bottom && $i < $top} {
                set cut [expr {max($cut, [dict get $vias [lindex $stack $i] cut])}]
            }
        }
        lassign $size pw ph
        set pw [Length $cmd "-pad $layer w" $pw $cut "the cut it holds"]
        set ph [Length $cmd "-pad $layer h" $ph $cut "the cut it holds"]
        dict set pads $layer [list $pw $ph]
    }

    set result ""
    dict for {layer size} $pads {
        lassign $size pw ph
        set rect [list [Round [expr {$x - $pw / 2.0}]] [Round [expr {$y - $ph / 2.0}]] \
            [Round [expr {$x + $pw / 2.0}]] [Round [expr {$y + $ph / 2.0}]]]
        set pad [Paint [Layer $layer] $rect]
        if {$layer eq $to} {set result [Term $to $pad]}
    }
    for {set i $bottom} {$i < $top} {incr i} {
        set layer [lindex $stack $i]
        set c [dict get $vias $layer cut]
        Paint [dict get $vias $layer type] [list [Round [expr {$x - $c / 2.0}]] [Round [expr {$y - $c / 2.0}]] \
            [Round [expr {$x + $c / 2.0}]] [Round [expr {$y + $c / 2.0}]]]
    }
    return $result
}
