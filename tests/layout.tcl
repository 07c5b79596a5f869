# Layout probes for the Magic tests

namespace eval layout {
    # Internal unit of a .mag file written with magscale 1 2, um
    variable unit 0.005

    # Sections of a .mag file that carry each layer, contacts included
    variable images {
        poly  {poly polycont scnmos scpmos scpmoshvt}
        li1   {locali ndiffc pdiffc polycont viali nsubdiffcont psubdiffcont}
        met1  {metal1 viali via1}
        met2  {metal2 via1 via2}
        met3  {metal3 via2 via3}
        met4  {metal4 via3 via4}
        met5  {metal5 via4}
        pwell {pwell}
        nwell {nwell}
    }

    # DRC reasons that every lone cell shows, having no taps or wells around it
    variable lone {*LU.* *nwell.4*}

    variable count 0
}

# Check with the full rule deck and Euclidean distances
drc euclidean on
drc style drc(full)

# Load an empty cell of a new name as the edit cell
proc layout::fresh {} {
    variable count
    incr count
    load burail_test_$count -silent
    return burail_test_$count
}

# Save the edit cell into the scratch folder and return the file
proc layout::saved {} {
    global scratch
    set name [cellname list window]

    # Save from inside the folder, because save with a path renames the cell
    set here [pwd]
    cd $scratch
    set code [catch {save $name} message]
    cd $here
    if {$code} {error "saving $name failed: $message"}
    return [file join $scratch $name.mag]
}

# Read a .mag file into a dict: section -> tiles, labels, properties; all in internal units
# Magic writes lambda (0.01 um) and leaves out magscale when every coordinate is even.
proc layout::parse {file} {
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    set result [dict create labels {} properties {}]
    set section ""
    set scale 2
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -glob -- $line {
            "magscale *" {
                set scale [expr {2 * [lindex $line 1] / [lindex $line 2]}]
            }
            "rect *" {
                dict lappend result $section [Scale [lrange $line 1 4] $scale]
            }
            "flabel *" {
                set fields [lrange $line 2 end]
                if {[lindex $fields 0] eq "s"} {set fields [lrange $fields 1 end]}
                set label [list [lindex $line 1] [Scale [lrange $fields 0 3] $scale] [lindex $line end]]
            }
            "port *" {
                dict lappend result labels [linsert $label end [lrange $line 2 end]]
            }
            "string FIXED_BBOX *" -
            "string MASKHINTS_* *" {
                dict lappend result properties [lindex $line 1] [Scale [lrange $line 2 end] $scale]
            }
            "string *" {
                dict lappend result properties [lindex $line 1] [lrange $line 2 end]
            }
        }
    }
    return $result
}

# Scale coordinates to internal units
proc layout::Scale {values scale} {
    return [lmap value $values {expr {$value * $scale}}]
}

# Drawn sections only: no checkpaint, DRC error marks, labels or properties
proc layout::layers {mag} {
    return [lsearch -all -inline -not -regexp [dict keys $mag] {^(checkpaint|error_.*|labels|properties)$}]
}

# The edit cell's paint as one comparable value
proc layout::snapshot {} {
    set mag [parse [saved]]
    set paint {}
    foreach section [lsort [layers $mag]] {
        lappend paint $section [lsort [dict get $mag $section]]
    }
    lappend paint labels [lsort [dict get $mag labels]]
    return $paint
}

# Every tile of the sections that carry a layer
proc layout::tiles {mag layer} {
    variable images
    return [sections $mag [dict get $images $layer]]
}

# Every tile of the named sections, absent ones counting as empty
proc layout::sections {mag sections} {
    set tiles {}
    foreach section $sections {
        if {[dict exists $mag $section]} {
            lappend tiles {*}[dict get $mag $section]
        }
    }
    return $tiles
}

# A rectangle in um as internal units
proc layout::units {rect} {
    variable unit
    return [lmap value $rect {expr {round($value / $unit)}}]
}

# True when the union of tiles covers a rectangle, all in internal units
proc layout::covers {tiles rect} {
    lassign $rect x1 y1 x2 y2

    # Cut the rectangle into strips at every tile edge inside it
    set xs [list $x1 $x2]
    foreach tile $tiles {
        foreach x [list [lindex $tile 0] [lindex $tile 2]] {
            if {$x > $x1 && $x < $x2} {lappend xs $x}
        }
    }
    set xs [lsort -integer -unique $xs]

    # Walk up each strip over the tiles that span it
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set spans {}
        foreach tile $tiles {
            lassign $tile tx1 ty1 tx2 ty2
            if {$tx1 <= $a && $tx2 >= $b && $ty2 > $y1 && $ty1 < $y2} {
                lappend spans [list $ty1 $ty2]
            }
        }
        set reach $y1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span s1 s2
            if {$s1 > $reach} break
            set reach [expr {max($reach, $s2)}]
        }
        if {$reach < $y2} {return 0}
    }
    return 1
}

# Bounding box of tiles
proc layout::bbox {tiles} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach tile $tiles {
        lassign $tile a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# DRC reasons in the edit cell, less the lone-cell ones
proc layout::violations {} {
    variable lone
    drc check
    drc catchup
    select top cell
    set reasons {}
    foreach {why boxes} [drc listall why] {
        set ignored 0
        foreach pattern $lone {
            if {[string match $pattern $why]} {set ignored 1}
        }
        if {!$ignored} {lappend reasons $why}
    }

    # Drop the selection, which Magic's cellname self would report in place of the edit cell
    select clear
    return $reasons
}

# Terminals not on paint of their layer, then DRC reasons; terms is a dict name -> terminal
# Terminals are given in the current burail frame and mapped to the cell here.
proc layout::problems {terms} {
    set mag [parse [saved]]
    set found {}
    dict for {name term} $terms {
        set layer [dict get $term layer]
        set rect [units [burail::Map [dict get $term rect]]]
        if {![covers [tiles $mag $layer] $rect]} {
            lappend found "$name not on $layer"
        }
    }
    return [concat $found [violations]]
}

# Run a call that must fail and return its message; raise an error if it passes or paints
proc layout::refuse {script} {
    set before [snapshot]
    set code [catch {uplevel 1 $script} message]
    set after [snapshot]
    if {$code != 1} {
        error "no error: $message"
    }
    if {$before ne $after} {
        error "painted before failing: $message"
    }
    return $message
}

# Flip tiles about y = axis, all in internal units
proc layout::flip {tiles axis} {
    return [lmap tile $tiles {
        lassign $tile x1 y1 x2 y2
        list $x1 [expr {2 * $axis - $y2}] $x2 [expr {2 * $axis - $y1}]
    }]
}
