# burail core

namespace eval burail {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]

    # Current frame: x' = sx*x + dx, y' = sy*y + dy
    variable frame {1 0 1 0}

    # Devices painted so far, by cell and name
    variable painted [dict create]

    # Ports of the current cell, in order
    variable ports {}

    # Outline of the cell being built, um
    variable outline {}

    namespace export fet tap ring via cell layouts views
}

source [file join $burail::home rules.tcl]

# Read options against a spec of {-name default}; options in required must be given
proc burail::Options {cmd spec arglist {required {}}} {
    set result [dict create {*}$spec]
    set given {}
    set names [dict keys $spec]
    for {set i 0} {$i < [llength $arglist]} {incr i} {
        set opt [lindex $arglist $i]
        if {$opt ni $names} {
            error "$cmd: unknown option \"$opt\"; expected one of [join $names {, }]"
        }
        if {$i + 1 >= [llength $arglist]} {
            error "$cmd: option $opt needs a value"
        }
        incr i
        dict set result $opt [lindex $arglist $i]
        lappend given $opt
    }
    foreach name $required {
        if {$name ni $given} {
            error "$cmd: option $name is required"
        }
    }
    return $result
}

# Check a length in um: a number on the grid, at least min
proc burail::Length {cmd name value {min ""} {what ""}} {
    variable grid
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$cmd: $name \"$value\" is not a number"
    }
    if {abs($value) > 100000} {
        error "$cmd: $name $value is beyond 100000 um"
    }
    set units [expr {$value / $grid}]
    if {abs($units - round($units)) > 1e-6} {
        error "$cmd: $name $value is off the $grid um grid"
    }
    if {$min ne "" && round($units) < round($min / $grid)} {
        set limit "the minimum $min um"
        if {$what ne ""} {append limit " for $what"}
        error "$cmd: $name $value is below $limit"
    }
    return [Round $value]
}

# Check a count: a plain decimal integer of at least 1, returned as a number
proc burail::Count {cmd name value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        error "$cmd: $name \"$value\" must be a positive integer (at least 1)"
    }
    return [scan $value %d]
}

# Check an index: a plain decimal integer from 0 to last, returned as a number. The digits are
# compared as a whole number, because scan wraps one past 2^63 round to a negative one.
proc burail::Index {cmd name value last} {
    set digits [string trimleft $value 0]
    if {$digits eq ""} {set digits 0}
    if {![regexp {^[0-9]+$} $value] || [expr {$digits > $last}]} {
        error "$cmd: $name \"$value\" must be an integer from 0 to $last"
    }
    return $digits
}

# Check a point {x y} on the grid
proc burail::Point {cmd name value} {
    if {[llength $value] != 2} {
        error "$cmd: $name \"$value\" is not a point {x y}"
    }
    lassign $value x y
    return [list [Length $cmd "$name x" $x] [Length $cmd "$name y" $y]]
}

# Rule value, um
proc burail::R {name} {
    variable rule
    return [dict get $rule $name]
}

# Template value
proc burail::T {name} {
    variable template
    return [dict get $template $name]
}

# Snap a length in um to the grid, rounding down or up
proc burail::Snap {value {mode floor}} {
    variable grid
    set units [expr {$value / $grid}]
    if {$mode eq "floor"} {
        set units [expr {floor($units + 1e-9)}]
    } else {
        set units [expr {ceil($units - 1e-9)}]
    }
    return [Round [expr {$units * $grid}]]
}

# Internal Magic units for a length in um
proc burail::Unit {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

# Map a rectangle from the frame to the cell
proc burail::Map {rect} {
    variable frame
    lassign $frame sx dx sy dy
    lassign $rect x1 y1 x2 y2
    set a [expr {$sx * $x1 + $dx}]
    set b [expr {$sx * $x2 + $dx}]
    set c [expr {$sy * $y1 + $dy}]
    set d [expr {$sy * $y2 + $dy}]
    return [list [Round [expr {min($a, $b)}]] [Round [expr {min($c, $d)}]] \
        [Round [expr {max($a, $b)}]] [Round [expr {max($c, $d)}]]]
}

proc burail::Round {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Map a rectangle from the cell back to the frame
proc burail::Unmap {rect} {
    variable frame
    lassign $frame sx dx sy dy
    lassign $rect x1 y1 x2 y2
    set a [expr {($x1 - $dx) / $sx}]
    set b [expr {($x2 - $dx) / $sx}]
    set c [expr {($y1 - $dy) / $sy}]
    set d [expr {($y2 - $dy) / $sy}]
    return [list [Round [expr {min($a, $b)}]] [Round [expr {min($c, $d)}]] \
        [Round [expr {max($a, $b)}]] [Round [expr {max($c, $d)}]]]
}

# Run a script in a frame composed with the current one
proc burail::frame {transform script} {
    variable frame
    lassign $frame sx dx sy dy
    lassign $transform tsx tdx tsy tdy
    set saved $frame
    set frame [list [expr {$sx * $tsx}] [expr {$sx * $tdx + $dx}] \
        [expr {$sy * $tsy}] [expr {$sy * $tdy + $dy}]]
    set code [catch {uplevel 1 $script} result options]
    set frame $saved
    return -options $options $result
}

# Mirror about the horizontal line y = axis, within the current frame
proc burail::mirrored {axis script} {
    tailcall frame [list 1 0 -1 [expr {2.0 * $axis}]] $script
}

# Shift by dx, dy within the current frame
proc burail::shifted {dx dy script} {
    tailcall frame [list 1 $dx 1 $dy] $script
}

# Paint a Magic type over a rectangle given in the frame; returns the rectangle as given
proc burail::Paint {type rect} {
    lassign [Map $rect] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "burail: empty $type rectangle $rect"
    }
    Box $x1 $y1 $x2 $y2
    paint $type
    return [lmap value $rect {Round $value}]
}

# Set Magic's box from um, in internal units; a bare number would take the snap unit
proc burail::Box {x1 y1 x2 y2} {
    box values [Unit $x1]i [Unit $y1]i [Unit $x2]i [Unit $y2]i
}

# Grow a rectangle by dx and dy on each side
proc burail::Grow {rect dx {dy ""}} {
    if {$dy eq ""} {set dy $dx}
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# An n-well over a rectangle grown by the well's enclosure, and at least its least width
proc burail::Well {rect} {
    set well [Grow $rect [R well_diff]]
    lassign $well x1 y1 x2 y2
    set dx [expr {max(0, ([R nwell_width] - ($x2 - $x1)) / 2.0)}]
    set dy [expr {max(0, ([R nwell_width] - ($y2 - $y1)) / 2.0)}]
    return [lmap value [Grow $well $dx $dy] {Round $value}]
}

# Bounding box of rectangles
proc burail::Span {args} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $args {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# A terminal: a layer and a rectangle in the frame
proc burail::Term {layer rect} {
    return [dict create layer $layer rect $rect]
}

# Magic's paint type for a layer name of the stack
proc burail::Layer {name} {
    variable magiclayer
    return [dict get $magiclayer $name]
}

# Paint a rectangle of diffusion, poly or a metal layer (ndiff, li1, met1, ...) in the frame
proc burail::wire {layer rect} {
    variable magiclayer
    if {![dict exists $magiclayer $layer]} {
        error "burail::wire: unknown layer \"$layer\"; expected one of [join [dict keys $magiclayer] {, }]"
    }
    return [Term $layer [Paint [Layer $layer] $rect]]
}

# The cell being painted, the window's root; "cellname list self" gives the selected cell
proc burail::Here {} {
    return [cellname list window]
}

# Devices painted in the edit cell, by name
proc burail::Devices {} {
    variable painted
    set here [Here]
    if {[dict exists $painted $here]} {return [dict get $painted $here]}
    return [dict create]
}

# Forget the devices and ports of the edit cell, and leave any frame
proc burail::Reset {} {
    variable painted
    variable ports
    variable frame
    variable outline
    dict unset painted [Here]
    set ports {}
    set frame {1 0 1 0}
    set outline {}
}

# Check the technology and unlock the standard-cell gate types, which the kit locks
proc burail::Setup {} {
    if {[info commands ::tech] eq ""} {return}
    if {[tech name] ne "sky130A"} {
        error "burail: Magic's technology is [tech name]; start Magic with the sky130A magicrc"
    }
    variable devices
    dict for {name spec} $devices {
        tech unlock [dict get $spec type]
    }
}

source [file join $burail::home devices.tcl]
source [file join $burail::home template.tcl]
source [file join $burail::home cell.tcl]

burail::Setup
package provide burail $burail::version
