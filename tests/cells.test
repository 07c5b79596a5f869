# Template and cell tests

# Check a double-height cell's size: FIXED_BBOX at the origin, whole sites by 5.44 um
proc size_problems {mag} {
    set found {}
    lassign [dict get [dict get $mag properties] FIXED_BBOX] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {lappend found "origin at $x1 $y1"}
    if {$x2 <= 0 || $x2 % 92 != 0} {lappend found "width $x2 units is not a multiple of 0.46 um"}
    if {$y2 != 1088} {lappend found "height $y2 units is not 5.44 um"}
    return $found
}

# Check the met1 rails: labelled, painted, 0.48 um wide, at y = 0, 2.72 and 5.44
proc rail_problems {mag} {
    set found {}
    set width [lindex [dict get [dict get $mag properties] FIXED_BBOX] 2]
    set metal [layout::tiles $mag met1]
    set labels [lmap label [dict get $mag labels] {
        if {[lindex $label 0] ne "metal1"} continue
        lrange $label 1 2
    }]
    foreach {y net} {0 VGND 544 VPWR 1088 VGND} {
        set rail [list 0 [expr {$y - 48}] $width [expr {$y + 48}]]
        if {[list $rail $net] ni $labels} {lappend found "no $net label over $rail"}
        if {![layout::covers $metal $rail]} {lappend found "$net rail $rail not painted"}
        foreach strip [list [list 0 [expr {$y + 48}] $width [expr {$y + 49}]] \
                [list 0 [expr {$y - 49}] $width [expr {$y - 48}]]] {
            if {[layout::covers $metal $strip]} {lappend found "$net rail wider than 0.48 um"}
        }
    }
    return $found
}

# Check every li1 signal pin: on li1 paint, over a track crossing
proc pin_problems {mag} {
    set found {}
    set pins 0
    set li [layout::tiles $mag li1]
    foreach label [dict get $mag labels] {
        lassign $label layer rect name port
        if {$layer ne "locali" || "signal" ni $port} continue
        incr pins
        lassign $rect x1 y1 x2 y2

        # Find the first crossing at or past the lower left corner: x = 46 + 92i, y = 34 + 68j
        set x [expr {46 + 92 * int(ceil(($x1 - 46) / 92.0))}]
        set y [expr {34 + 68 * int(ceil(($y1 - 34) / 68.0))}]
        if {$x > $x2 || $y > $y2} {lappend found "$name at $rect covers no track crossing"}
        if {![layout::covers $li $rect]} {lappend found "$name at $rect not on li1"}
    }
    if {$pins == 0} {lappend found "no signal pins on li1"}
    return $found
}

# Check the lower row flipped about y = 2.72 against the upper row, section by section
proc mirror_problems {mag} {
    set found {}
    foreach section [layout::layers $mag] {
        set tiles [dict get $mag $section]
        foreach tile [layout::flip $tiles 544] {
            if {![layout::covers $tiles $tile]} {
                lappend found "$section [layout::flip [list $tile] 544] has no mirror image"
            }
        }
    }
    return $found
}

# Check the labels flipped about y = 2.72, with _T and _F exchanged, against the labels
proc label_problems {mag} {
    set labels [lmap label [dict get $mag labels] {
        lassign $label layer rect name port
        list $layer $rect $name [lrange $port 1 end]
    }]
    set flipped [lmap label $labels {
        lassign $label layer rect name port
        list $layer [lindex [layout::flip [list $rect] 544] 0] [string map {_T _F _F _T} $name] $port
    }]
    set found {}
    foreach label $flipped {
        if {$label ni $labels} {lappend found "no label for [lindex $label 2] at [lindex $label 1]"}
    }
    return $found
}

# Check the nsdm, psdm, hvtp and npc mask hints: present, and each band across the whole width
proc band_problems {mag} {
    set properties [dict get $mag properties]
    set width [lindex [dict get $properties FIXED_BBOX] 2]
    set found {}
    foreach layer {NSDM PSDM HVTP NPC} {
        set rects {}
        if {[dict exists $properties MASKHINTS_$layer]} {
            set rects [dict get $properties MASKHINTS_$layer]
        }
        if {[llength $rects] == 0 || [llength $rects] % 4} {
            lappend found "MASKHINTS_$layer holds \"$rects\""
            continue
        }
        foreach {x1 y1 x2 y2} $rects {
            if {$x1 != 0 || $x2 != $width} {lappend found "$layer band $x1 $y1 $x2 $y2 is not full width"}
        }
    }
    return $found
}

# List the p-well tiles that lie past the cell's sides
proc pwell_problems {mag} {
    set width [lindex [dict get [dict get $mag properties] FIXED_BBOX] 2]
    set found {}
    foreach tile [layout::tiles $mag pwell] {
        lassign $tile x1 y1 x2 y2
        if {$x1 < 0 || $x2 > $width} {lappend found $tile}
    }
    return $found
}

# Check the device layers alone, flipped about y = 2.72: diffusion, gates and their contacts
proc device_mirror_problems {mag} {
    set found {}
    foreach section {ndiff pdiff scnmos scpmoshvt ndiffc pdiffc} {
        if {![dict exists $mag $section]} {
            lappend found "no $section"
            continue
        }
        set tiles [dict get $mag $section]
        foreach tile [layout::flip $tiles 544] {
            if {![layout::covers $tiles $tile]} {
                lappend found "$section [layout::flip [list $tile] 544] has no mirror image"
            }
        }
    }
    return $found
}

# Names of the labels that are ports, each once
proc port_names {mag} {
    return [lsort -unique [lmap label [dict get $mag labels] {lindex $label 2}]]
}

# Device widths of a schematic below 0.42 um, or a note that it holds no device
proc narrow_devices {file} {
    set in [open $file]
    set found {}
    set count 0
    foreach line [split [read $in] \n] {
        if {[regexp -nocase {^x(\S+) .* w=([0-9.eE+-]+)} $line -> device w]} {
            incr count
            if {$w < 0.42} {lappend found "$device w=$w"}
        }
    }
    close $in
    if {$count == 0} {lappend found "no devices in $file"}
    return $found
}

# Template alone
test template-outline {an outline of three sites has the size and rails of the template} -body {
    layout::fresh
    burail::ports {VGND VNB VPB VPWR}
    burail::outline 3
    set mag [layout::parse [layout::saved]]
    concat [size_problems $mag] [rail_problems $mag]
} -result {}

test template-mirror {the outline is its own mirror about the centre rail} -body {
    set mag [layout::parse [layout::saved]]
    concat [mirror_problems $mag] [label_problems $mag]
} -result {}

test template-drc {the outline alone is clean} -body {
    layout::violations
} -result {}

test template-sites-below {an outline of no sites} -body {
    layout::fresh
    layout::refuse {burail::outline 0}
} -match glob -result {*sites "0"*positive integer*}

# DNOR cell
test cell-dnor {burail::cell builds burail_dnor_1 at the least drive} -body {
    burail::cell dnor -drive 1
} -result burail_dnor_1

test layouts-dnor {burail::layouts writes the mag, gds and lef views} -body {
    set views [file join $scratch views]
    burail::layouts dnor -to $views
    set dnor [layout::parse [file join $views mag burail_dnor_1.mag]]
    lmap kind {mag gds lef} {file size [file join $views $kind burail_dnor_1.$kind]}
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* [1-9][0-9]*$}

test dnor-size {burail_dnor_1 is whole sites wide and 5.44 um high} -body {
    size_problems $dnor
} -result {}

test dnor-lef-size {the LEF size is whole sites by 5.44 um} -body {
    set in [open [file join $views lef burail_dnor_1.lef]]
    set text [read $in]
    close $in
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height
    list [expr {round($width * 1000) % 460}] $height
} -result {0 5.440}

test dnor-rails {burail_dnor_1 has its met1 rails at 0, 2.72 and 5.44 um} -body {
    rail_problems $dnor
} -result {}

test dnor-pins {every signal pin of burail_dnor_1 is on li1 over a track crossing} -body {
    pin_problems $dnor
} -result {}

test dnor-mirror {the lower row is the upper row flipped about y = 2.72 on every layer} -body {
    mirror_problems $dnor
} -result {}

test dnor-labels {the labels flip with _T and _F exchanged} -body {
    label_problems $dnor
} -result {}

test dnor-implant-bands {the saved view keeps its nsdm, psdm, hvtp and npc bands across the width} -body {
    band_problems $dnor
} -result {}

test dnor-pwell-inside {no p-well of burail_dnor_1 lies past its sides, so VNB stays in the outline} -body {
    pwell_problems $dnor
} -result {}

test dnor-schematic-w {every device of the schematic is at least 0.42 um wide} -body {
    narrow_devices [file join $root cells burail_dnor_1.spice]
} -result {}

test dnor-drc {burail_dnor_1 is clean} -body {
    load burail_dnor_1 -silent
    layout::violations
} -result {}

test cell-rebuild {building burail_dnor_1 again gives the same layout} -body {
    load burail_dnor_1 -silent
    set before [layout::snapshot]
    list [burail::cell dnor] [expr {[layout::snapshot] eq $before}]
} -result {burail_dnor_1 1}

# Multiplexer cell
test cell-mux {burail::cell builds burail_nsddl_mux2_1, drawing its DNORs with the DNOR generator} -body {
    burail::cell nsddl_mux2 -drive 1
} -result burail_nsddl_mux2_1

test layouts-mux {burail::layouts writes the multiplexer's mag, gds and lef views} -body {
    burail::layouts nsddl_mux2 -to $views
    set mux [layout::parse [file join $views mag burail_nsddl_mux2_1.mag]]
    lmap kind {mag gds lef} {file size [file join $views $kind burail_nsddl_mux2_1.$kind]}
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* [1-9][0-9]*$}

test mux-size {burail_nsddl_mux2_1 is whole sites wide, at most 14, and 5.44 um high} -body {
    set width [lindex [dict get [dict get $mux properties] FIXED_BBOX] 2]
    list [size_problems $mux] [expr {$width <= 14 * 92}]
} -result {{} 1}

test mux-rails {burail_nsddl_mux2_1 has its met1 rails at 0, 2.72 and 5.44 um} -body {
    rail_problems $mux
} -result {}

test mux-pins {every signal pin of burail_nsddl_mux2_1 is on li1 over a track crossing} -body {
    pin_problems $mux
} -result {}

test mux-ports {every port of the multiplexer has a labelled pin} -body {
    port_names $mux
} -result [lsort {A_T A_F B_T B_F S_T S_F PRE DIS VGND VNB VPB VPWR Y_T Y_F}]

test mux-device-mirror {the false block's devices are the true block's flipped about y = 2.72} -body {
    device_mirror_problems $mux
} -result {}

test mux-select-wiring {the selects' wiring is where the two blocks differ, so the whole layout is no mirror} -body {
    expr {[mirror_problems $mux] ne ""}
} -result 1

test mux-implant-bands {the multiplexer keeps its nsdm, psdm, hvtp and npc bands across the width} -body {
    band_problems $mux
} -result {}

test mux-pwell-inside {no p-well of burail_nsddl_mux2_1 lies past its sides} -body {
    pwell_problems $mux
} -result {}

test mux-schematic-w {every device of the multiplexer's schematic is at least 0.42 um wide} -body {
    narrow_devices [file join $root cells burail_nsddl_mux2_1.spice]
} -result {}

test mux-drc {burail_nsddl_mux2_1 is clean} -body {
    load burail_nsddl_mux2_1 -silent
    layout::violations
} -result {}

test mux-rebuild {building the multiplexer again, after a DNOR, gives the same layout} -body {
    load burail_nsddl_mux2_1 -silent
    set before [layout::snapshot]
    burail::cell dnor
    list [burail::cell nsddl_mux2] [expr {[layout::snapshot] eq $before}]
} -result {burail_nsddl_mux2_1 1}

# Dual-rail TSPC register
test cell-dff {burail::cell builds burail_drtspc_dff_1 at the least drive} -body {
    burail::cell drtspc_dff -drive 1
} -result burail_drtspc_dff_1

test layouts-dff {burail::layouts writes the register's mag, gds and lef views} -body {
    burail::layouts drtspc_dff -to $views
    set dff [layout::parse [file join $views mag burail_drtspc_dff_1.mag]]
    lmap kind {mag gds lef} {file size [file join $views $kind burail_drtspc_dff_1.$kind]}
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* [1-9][0-9]*$}

test dff-size {burail_drtspc_dff_1 is whole sites wide, at most 12, and 5.44 um high} -body {
    set width [lindex [dict get [dict get $dff properties] FIXED_BBOX] 2]
    list [size_problems $dff] [expr {$width <= 12 * 92}]
} -result {{} 1}

test dff-rails {burail_drtspc_dff_1 has its met1 rails at 0, 2.72 and 5.44 um} -body {
    rail_problems $dff
} -result {}

test dff-pins {every signal pin of burail_drtspc_dff_1 is on li1 over a track crossing} -body {
    pin_problems $dff
} -result {}

test dff-ports {every port of the register has a labelled pin} -body {
    port_names $dff
} -result [lsort {D_T D_F CLK VGND VNB VPB VPWR Q_T Q_F}]

test dff-mirror {the false register is the true one flipped about y = 2.72 on every layer} -body {
    mirror_problems $dff
} -result {}

test dff-labels {the register's labels flip with _T and _F exchanged} -body {
    label_problems $dff
} -result {}

test dff-implant-bands {the register keeps its nsdm, psdm, hvtp and npc bands across the width} -body {
    band_problems $dff
} -result {}

test dff-pwell-inside {no p-well of burail_drtspc_dff_1 lies past its sides} -body {
    pwell_problems $dff
} -result {}

test dff-schematic-w {every device of the register's schematic is at least 0.42 um wide} -body {
    narrow_devices [file join $root cells burail_drtspc_dff_1.spice]
} -result {}

test dff-drc {burail_drtspc_dff_1 is clean} -body {
    load burail_drtspc_dff_1 -silent
    layout::violations
} -result {}

test dff-rebuild {building the register again gives the same layout} -body {
    load burail_drtspc_dff_1 -silent
    set before [layout::snapshot]
    list [burail::cell drtspc_dff] [expr {[layout::snapshot] eq $before}]
} -result {burail_drtspc_dff_1 1}

# Phase generator
test cell-phasegen {burail::cell builds burail_phasegen_1 at the least drive} -body {
    burail::cell phasegen -drive 1
} -result burail_phasegen_1

test layouts-phasegen {burail::layouts writes the phase generator's mag, gds and lef views} -body {
    burail::layouts phasegen -to $views
    set phase [layout::parse [file join $views mag burail_phasegen_1.mag]]
    lmap kind {mag gds lef} {file size [file join $views $kind burail_phasegen_1.$kind]}
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* [1-9][0-9]*$}

# The kit counter it replaces, two sky130_fd_sc_hd__dfrtp_1, an inv_1, an or2_1 and an and2_1,
# covers 66.3 um2, which is about 26 of these sites
test phasegen-size {burail_phasegen_1 is whole sites wide, at most 21, and 5.44 um high} -body {
    set width [lindex [dict get [dict get $phase properties] FIXED_BBOX] 2]
    list [size_problems $phase] [expr {$width <= 21 * 92}]
} -result {{} 1}

test phasegen-lef-size {the phase generator's LEF size is whole sites by 5.44 um} -body {
    set in [open [file join $views lef burail_phasegen_1.lef]]
    set text [read $in]
    close $in
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height
    list [expr {round($width * 1000) % 460}] $height
} -result {0 5.440}

test phasegen-rails {burail_phasegen_1 has its met1 rails at 0, 2.72 and 5.44 um} -body {
    rail_problems $phase
} -result {}

test phasegen-pins {every signal pin of burail_phasegen_1 is on li1 over a track crossing} -body {
    pin_problems $phase
} -result {}

test phasegen-ports {every port of the phase generator has a labelled pin} -body {
    port_names $phase
} -result [lsort {CLK RESET_B VGND VNB VPB VPWR PRE DIS}]

# The mirror checks do not apply: the rows hold different bits of the counter, the upper row is
# drawn in the opposite column order so that its clock columns meet the lower row's, and the
# ports come in no _T and _F pairs. The test holds that the layout is indeed no mirror image.
test phasegen-no-mirror {the phase generator's rows are no mirror images, on any layer, devices or labels} -body {
    list [expr {[mirror_problems $phase] ne ""}] [expr {[device_mirror_problems $phase] ne ""}] \
        [expr {[label_problems $phase] ne ""}]
} -result {1 1 1}

test phasegen-implant-bands {the phase generator keeps its nsdm, psdm, hvtp and npc bands across the width} -body {
    band_problems $phase
} -result {}

test phasegen-pwell-inside {no p-well of burail_phasegen_1 lies past its sides} -body {
    pwell_problems $phase
} -result {}

test phasegen-schematic-w {every device of the phase generator's schematic is at least 0.42 um wide} -body {
    narrow_devices [file join $root cells burail_phasegen_1.spice]
} -result {}

test phasegen-drc {burail_phasegen_1 is clean} -body {
    load burail_phasegen_1 -silent
    layout::violations
} -result {}

test phasegen-rebuild {building the phase generator again gives the same layout} -body {
    load burail_phasegen_1 -silent
    set before [layout::snapshot]
    list [burail::cell phasegen] [expr {[layout::snapshot] eq $before}]
} -result {burail_phasegen_1 1}

# Cell and view errors
test cell-drive-zero {a drive of 0} -body {
    layout::fresh
    layout::refuse {burail::cell dnor -drive 0}
} -match glob -result {*-drive "0"*at least 1*}

test cell-drive-not-offered {a drive the generator does not offer} -body {
    layout::fresh
    layout::refuse {burail::cell dnor -drive 2}
} -match glob -result {*-drive 2 is not offered*offered: 1*}

test cell-drive-garbled {a word for the drive} -body {
    layout::fresh
    layout::refuse {burail::cell dnor -drive strong}
} -match glob -result {*-drive "strong"*integer*}

test cell-drive-missing-value {-drive with nothing after it} -body {
    layout::fresh
    layout::refuse {burail::cell dnor -drive}
} -match glob -result {*-drive needs a value*}

test cell-unknown-family {a family with no generator} -body {
    layout::fresh
    layout::refuse {burail::cell nokit}
} -match glob -result {*no generator nokit.tcl*}

test layouts-unbuilt {layouts of a family never built} -body {
    burail::layouts nokit -to [file join $scratch unbuilt]
} -returnCodes error -match glob -result {burail::layouts: no cell of nokit is built*}

test views-unbuilt {views of a family never built} -body {
    burail::views nokit
} -returnCodes error -match glob -result {burail::views: no cell of nokit is built*}

test views-jobs-garbled {a word for the worker count} -body {
    burail::views dnor -jobs many
} -returnCodes error -match glob -result {*-jobs "many"*positive integer*}

# A project copy with no schematics: the layout is written into the copy, and views stops at the
# CDL step before anything is extracted
test views-step-named {a step that fails stops views and is named} -body {
    set copy [file join $scratch project]
    file mkdir $copy
    file copy [file join $root tcl] [file join $root char] $copy
    burail::cell dnor
    set saved $burail::root
    set burail::root $copy
    set code [catch {burail::views dnor} message]
    set burail::root $saved
    list $code $message [file exists [file join $copy build mag burail_dnor_1.mag]] \
        [file exists [file join $copy build views dnor extracted]]
} -match glob -result {1 {burail::views: step cdl failed: cdl: no schematic of burail_dnor_1 *} 1 0}

test cell-faulty-generator {a generator that fails leaves no cell and no views} -body {
    lappend burail::cellpath [file join $root tests cases]
    set code [catch {burail::cell faulty} message]
    list $code $message [expr {"burail_faulty_1" in [cellname list allcells]}] \
        [catch {burail::layouts faulty -to [file join $scratch faulty]}]
} -match glob -result {1 {*-w 0.3 *} 0 1}
