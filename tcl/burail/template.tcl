# burail double-height template

# Port order of the current cell; each label takes its index from here
proc burail::ports {names} {
    variable ports
    set ports $names
}

proc burail::PortIndex {name} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "burail: port $name is not in the cell's port list ([join $ports {, }])"
    }
    return [expr {$index + 1}]
}

# Label a port over a rectangle of a Magic layer, in cell coordinates
proc burail::Label {name type rect direction use {shape ""}} {
    lassign $rect x1 y1 x2 y2
    Box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $type

    # Pick the new label alone: a one-unit box at a corner, else the whole box. Magic shrinks a
    # label to the part of its box that holds its type, such as the li1 beside a stacked contact.
    set index [PortIndex $name]
    set corners [list \
        [list [Round [expr {$x2 - 0.005}]] [Round [expr {$y2 - 0.005}]] $x2 $y2] \
        [list $x1 $y1 [Round [expr {$x1 + 0.005}]] [Round [expr {$y1 + 0.005}]]]]
    foreach pick [concat $corners [list $rect]] {
        Box {*}$pick
        port make $index
        if {[port index] eq $index} break
    }
    if {[port index] ne $index} {
        error "burail: the label $name at $rect could not be made port $index"
    }
    port class $direction
    port use $use
    if {$shape ne ""} {port shape $shape}
}

# True when a rectangle covers an hd track crossing
proc burail::OnTrack {rect} {
    lassign $rect x1 y1 x2 y2
    set dx [T pitch]
    set dy [T track_dy]
    set kx [expr {ceil(($x1 - [T track_x0]) / $dx - 1e-9)}]
    set ky [expr {ceil(($y1 - [T track_y0]) / $dy - 1e-9)}]
    set x [expr {[T track_x0] + $kx * $dx}]
    set y [expr {[T track_y0] + $ky * $dy}]
    return [expr {$x <= $x2 + 1e-9 && $y <= $y2 + 1e-9}]
}

# A signal pin on an li1 terminal in the frame; it must cover a track crossing
proc burail::pin {name term {direction input}} {
    if {$direction ni {input output inout}} {
        error "burail::pin: direction \"$direction\" must be input, output or inout"
    }
    if {[dict get $term layer] ne "li1"} {
        error "burail::pin: $name is on [dict get $term layer]; signal pins are on li1"
    }
    set rect [Map [dict get $term rect]]
    if {![OnTrack $rect]} {
        error "burail::pin: $name at $rect covers no hd track crossing"
    }
    Label $name locali $rect $direction signal
    return $term
}

# Outline of a cell SITES wide: rails, n-well, p-wells, implant bands, body labels and LEF
# properties. The npc band is given in row coordinates, outer rail at 0.
proc burail::outline {sites args} {
    set cmd burail::outline
    set sites [Count $cmd sites $sites]
    set opts [Options $cmd [list -npc [T npc_band] -hvt 1] $args]
    if {[llength [dict get $opts -npc]] != 2} {
        error "$cmd: -npc \"[dict get $opts -npc]\" must be two heights {y1 y2}"
    }
    lassign [dict get $opts -npc] npc1 npc2
    set npc1 [Length $cmd "-npc y1" $npc1]
    set npc2 [Length $cmd "-npc y2" $npc2]
    if {$npc2 <= $npc1} {
        error "$cmd: -npc $npc1 $npc2 is empty"
    }
    set width [Round [expr {$sites * [T pitch]}]]
    set height [T height]
    set row [T row]
    variable frame
    variable outline
    set frame {1 0 1 0}

    # Rails: met1 over li1, joined by mcons on the tracks
    set rails {}
    foreach {y net use} [list 0 VGND ground $row VPWR power $height VGND ground] {
        set half [expr {[T rail] / 2.0}]
        set lihalf [expr {[T li_rail] / 2.0}]
        Paint locali [list 0 [Round [expr {$y - $lihalf}]] $width [Round [expr {$y + $lihalf}]]]
        set rail [Paint metal1 [list 0 [Round [expr {$y - $half}]] $width [Round [expr {$y + $half}]]]]
        set cut [expr {[R mcon] / 2.0}]
        for {set k 0} {$k < $sites} {incr k} {
            set x [expr {[T track_x0] + $k * [T pitch]}]
            Paint mcon [list [Round [expr {$x - $cut}]] [Round [expr {$y - $cut}]] \
                [Round [expr {$x + $cut}]] [Round [expr {$y + $cut}]]]
        }
        lappend rails $net $use $rail
    }

    # One n-well across the centre rail, p-wells by the outer rails
    set edge [T nwell_edge]
    set out [T nwell_out]
    Paint nwell [list -$out $edge [Round [expr {$width + $out}]] [Round [expr {$height - $edge}]]]
    set top [Round [expr {$edge - [R nwell_ndiff]}]]
    Paint pwell [list 0 0 $width $top]
    Paint pwell [list 0 [Round [expr {$height - $top}]] $width $height]

    # Body labels beside the first track, before the rail labels that cover them
    set x [T track_x0]
    set spot [list [Round [expr {$x - 0.085}]] 0 [Round [expr {$x + 0.085}]] 0.17]
    Label VNB pwell $spot inout ground
    Label VNB pwell [list [lindex $spot 0] [Round [expr {$height - 0.17}]] [lindex $spot 2] $height] inout ground
    Label VPB nwell [list [lindex $spot 0] [Round [expr {$row - 0.085}]] [lindex $spot 2] \
        [Round [expr {$row + 0.085}]]] inout power
    foreach {net use rail} $rails {
        Label $net metal1 $rail inout $use abutment
    }

    # Implant bands across the whole width as in the kit's cells, so neighbours merge with them
    set hints [dict create \
        NSDM [list 0 [expr {-[T nsdm_out]}] $width [T nsdm_top] \
                  0 [expr {$height - [T nsdm_top]}] $width [expr {$height + [T nsdm_out]}]] \
        PSDM [list 0 [T psdm_edge] $width [expr {$height - [T psdm_edge]}]] \
        NPC  [list 0 $npc1 $width $npc2 0 [expr {$height - $npc2}] $width [expr {$height - $npc1}]]]
    if {[dict get $opts -hvt]} {
        dict set hints HVTP [list 0 [T hvtp_edge] $width [expr {$height - [T hvtp_edge]}]]
    }

    dict for {layer rects} $hints {
        Geometry MASKHINTS_$layer $rects
    }
    Geometry FIXED_BBOX [list 0 0 $width $height]
    set outline [list 0 0 $width $height]
    property LEFclass CORE
    property LEFsite [T site]
    property LEFsymmetry Y
    return $outline
}

# Set a property of rectangles given in um. Magic reads such values in the snap unit, and
# keeps mask hints only when they come as separate words, so both are set here.
proc burail::Geometry {name rects} {
    set units [units]
    set snap [snap]
    units internal
    snap internal
    set code [catch {property $name {*}[lmap value $rects {Unit $value}]} message options]
    snap $snap
    units $units
    return -options $options $message
}

# Erase the p-well that device bodies grew past the cell's sides, so VNB stays inside the
# outline in the LEF; p-well is no mask layer, and the neighbours' wells stand there
proc burail::TrimWells {} {
    variable outline
    if {$outline eq ""} return
    lassign $outline x1 y1 x2 y2
    foreach side [list [list -10 -10 $x1 [expr {$y2 + 10}]] [list $x2 -10 [expr {$x2 + 10}] [expr {$y2 + 10}]]] {
        Box {*}$side
        erase pwell
    }
}

# The site's LEF
proc burail::site_lef {file} {
    set out [open $file w]
    puts $out "# Generated by burail::site_lef from tcl/burail/rules.tcl; do not edit"
    puts $out "VERSION 5.7 ;"
    puts $out "BUSBITCHARS \"\[\]\" ;"
    puts $out "DIVIDERCHAR \"/\" ;"
    puts $out ""
    puts $out "SITE [T site]"
    puts $out "  CLASS CORE ;"
    puts $out "  SYMMETRY Y ;"
    puts $out [format "  SIZE %.3f BY %.3f ;" [T pitch] [T height]]
    puts $out "END [T site]"
    puts $out ""
    puts $out "END LIBRARY"
    close $out
    return $file
}
