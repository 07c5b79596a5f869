# Phase generator

namespace eval burail::gen::phasegen {
    variable drives {1}

    variable sizes {
        1 {sites 21 shift 2.5}
    }

    # Left edges of the gate columns before the shift. Bit 0 fills the lower row and bit 1 the
    # upper row, drawn in opposite orders: each row's master clock columns run on across the
    # centre rail into the other row's slave, and the CP columns are joined there by a bar.
    # spine is the second buffer's CN gate, carried on into the upper row; ft and s2 are one
    # column, S2_1 coming down; cps is CP's stub and rbft RESET_B's feedthrough.
    variable columns {
        clk -2.085 spine -1.525 ft -1.035
        c0 -0.43 c1 0 c2 0.43 c3 0.86 cps 1.35 c4 1.905 c5 2.865 c6 3.295 c7 3.725 c8 4.33 c9 4.76
        rbft 5.25 c10 5.74 pa 6.17 pb 6.60
        si -2.015 s2 -1.035 rba -0.605 cna 0 cpa 0.43 rbb 0.86 m1 1.88
        m0 2.865 cpb 3.295 cnb 3.725 m3 4.155 nr1 5.74 nr2 6.60
    }

    # Heights in a row: diffusions, contact levels in the channel (a and h) and met1 tracks
    variable yn 0.235
    variable yp 1.85
    variable w 0.42
    variable levels {t1 0.525 a 0.93 h 1.47 t4 1.795 t5 2.12}
}

# Cell x of a column, plus an offset
proc burail::gen::phasegen::x {name {offset 0}} {
    variable columns
    variable shift
    return [expr {[dict get $columns $name] + $shift + $offset}]
}

# Height of a contact level or met1 track
proc burail::gen::phasegen::y {name} {
    variable levels
    if {[dict exists $levels $name]} {return [dict get $levels $name]}
    return $name
}

# A diffusion strip of one-finger devices on the gates named in order. contacts lists the
# nodes that get a contact, 0 being the left end and N the right; an inner node takes its
# contact beside the gate on its left, or beside the gate on its right when written with r.
# Returns the contacts' li1 rectangles by node number.
proc burail::gen::phasegen::strip {kind tag gates contacts} {
    variable yn
    variable yp
    variable w
    set device [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8_hvt"}]
    set y [expr {$kind eq "n" ? $yn : $yp}]
    set layer [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set count [llength $gates]
    set nodes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set g [x [lindex $gates $i]]
        set left $i
        set right [expr {$i + 1}]
        set bare {}
        if {!($i == 0 && 0 in $contacts) && "${left}r" ni $contacts} {lappend bare 0}
        if {$right ni $contacts} {lappend bare 1}
        set terms [burail::fet $device -w $w -l 0.15 -name $kind$tag$i -at [list [expr {$g - 0.265}] $y] \
            -gate none -bare $bare]
        if {0 ni $bare} {dict set nodes $left [dict get $terms s0 rect]}
        if {1 ni $bare} {dict set nodes $right [dict get $terms d0 rect]}

        # Fill the diffusion to the next gate
        if {$i + 1 < $count} {
            set next [x [lindex $gates [expr {$i + 1}]]]
            if {$next - 0.265 > $g + 0.415} {
                burail::wire $layer [list [expr {$g + 0.415}] $y [expr {$next - 0.265}] [expr {$y + $w}]]
            }
        }
    }
    return $nodes
}

# Strap a contact's li1 to the rail of its row
proc burail::gen::phasegen::rail {rect} {
    lassign $rect x1 y1 x2 y2
    if {$y1 < 1} {
        burail::wire li1 [list $x1 0 $x2 $y2]
    } else {
        burail::wire li1 [list $x1 $y1 $x2 2.72]
    }
}

# Strap an nfet contact to the pfet contact above it
proc burail::gen::phasegen::strap {n p} {
    lassign $n x1 y1 x2 y2
    lassign $p px1 py1 px2 py2
    burail::wire li1 [list $x1 $y1 $x2 $py2]
}

# Poly across the channel, and from a height up to the centre line
proc burail::gen::phasegen::through {name} {
    burail::wire poly [list [x $name] 0.785 [x $name 0.15] 1.72]
}
proc burail::gen::phasegen::rise {name {from 2.27}} {
    burail::wire poly [list [x $name] $from [x $name 0.15] 2.72]
}

# Poly contact at column offset dx on a level, its li1 pad across or upright
proc burail::gen::phasegen::pc {name dx level {across 0}} {
    set at [list [x $name $dx] [y $level]]
    if {$across} {
        return [burail::via poly li1 -at $at -turn li1]
    }
    return [burail::via poly li1 -at $at]
}

# Mcon at x on a level or track, with a met1 pad of the least size, wide or tall
proc burail::gen::phasegen::mc {xc level {pad {0.29 0.23}}} {
    return [burail::via li1 met1 -at [list $xc [y $level]] -pad [list li1 {0.17 0.17} met1 $pad]]
}

# Met1 along a track from x1 to x2, and met1 up or down a column from one level to another
proc burail::gen::phasegen::track {level x1 x2} {
    set yc [y $level]
    burail::wire met1 [list [expr {min($x1, $x2) - 0.07}] [expr {$yc - 0.07}] [expr {max($x1, $x2) + 0.07}] \
        [expr {$yc + 0.07}]]
}
proc burail::gen::phasegen::drop {xc from to} {
    set y1 [expr {min([y $from], [y $to])}]
    set y2 [expr {max([y $from], [y $to])}]
    burail::wire met1 [list [expr {$xc - 0.07}] [expr {$y1 - 0.07}] [expr {$xc + 0.07}] [expr {$y2 + 0.07}]]
}

# Li1 rectangle from a column offset at its lower left to one at its upper right
proc burail::gen::phasegen::li {from dx1 y1 to dx2 y2} {
    return [burail::wire li1 [list [x $from $dx1] $y1 [x $to $dx2] $y2]]
}

# Bit 0: clock buffers, master, slave, slave inverter and the PRE NAND
proc burail::gen::phasegen::bit0 {} {
    set pins [dict create]

    # Devices
    set nb [strip n 0b {clk spine} {0 1 2}]
    set pb [strip p 0b {clk spine} {0 1 2}]
    set n [strip n 0m {c0 c1 c2 c3 c4 c5 c6 c7 c8 c9} {0 2 4 6 7 10}]
    set no [strip n 0o {c10 pa pb} {0 1 3}]
    set pm [strip p 0m {c0 c1 c2 c3} {0 2 4}]
    set ps [strip p 0s {c4 c5 c6 c7 c8 c9} {0 1 2 3 4 5 6}]
    set po [strip p 0o {c10 pa pb} {0 1 2 3}]

    # Rails and straps
    foreach {strip node} [list $nb 1 $pb 1 $n 0 $n 4 $n 10 $no 1 $pm 0 $pm 4 $ps 1 $ps 5 $po 1 $po 3] {
        rail [dict get $strip $node]
    }
    strap [dict get $nb 0] [dict get $pb 0]
    strap [dict get $nb 2] [dict get $pb 2]
    strap [dict get $n 2] [dict get $pm 2]
    strap [dict get $n 7] [dict get $ps 3]
    strap [dict get $no 0] [dict get $po 0]

    # Gate poly: columns across the channel, and those that run on into the other row
    foreach name {clk spine c1 c2 c4 c5 c6 c7 c8 c9 c10 pa pb} {through $name}
    foreach name {spine c1 c2 c6 c7 c10 pb} {rise $name}

    # S2_1 comes down the feedthrough and a bar under the channel to the master's input nfet
    rise ft 0.73
    burail::wire poly [list [x ft] 0.73 [x c0 0.15] 0.88]
    burail::wire poly [list [x c0] 0.785 [x c0 0.15] 0.88]

    # Split columns: the nfet and the pfet gates of c0 and c3 differ
    burail::wire poly [list [x c0] 1.47 [x c0 0.15] 1.72]
    burail::wire poly [list [x c3] 0.785 [x c3 0.15] 0.93]
    burail::wire poly [list [x c3] 1.47 [x c3 0.15] 1.72]

    # CP bar across the centre rail, and its stub down into the gap
    burail::wire poly [list [x c2] 2.61 [x c6 0.15] 2.76]
    rise cps 1.47

    # RESET_B feedthrough to the upper row, and S1_0 bar to the NAND
    rise rbft 1.47
    burail::wire poly [list [x c10] 1.305 [x pa 0.15] 1.635]

    # CLK input and CN into the second buffer
    dict set pins CLK [pc clk 0.2 0.99]
    burail::via poly li1 -at [list [x spine -0.05] 1.53]
    li clk -0.225 1.44 spine 0.035 1.61

    # CN along track 1 to CN_B, whose contact drops its li1 under the channel
    mc [x clk -0.14] t1
    track t1 [x clk -0.14] [x c7 0.2]
    pc c7 0.2 a
    li c7 0.115 0.44 c7 0.285 1.015
    mc [x c7 0.2] t1

    # CP from the second buffer to the stub
    mc [x spine 0.29] t4
    track t4 [x spine 0.29] [x cps 0.075]
    drop [x cps 0.075] h t4
    pc cps 0.075 h
    mc [x cps 0.075] h

    # S2_1 into the master: the feedthrough's contact, then met1 up to c3's pfet
    pc ft 0.14 a
    mc [x ft 0.14] a
    drop [x ft 0.14] a h
    track h [x ft 0.14] [x c3 0.075]
    pc c3 0.075 h 1
    mc [x c3 0.075] h

    # M2 from c0's pfet: li1 round to lane A, met1 over M1 to c3's nfet
    pc c0 0.075 h 1
    li c0 -0.09 1.385 c0 0.385 1.555
    li c0 0.215 0.845 c0 0.385 1.555
    mc [x c0 0.3] a
    track a [x c0 0.3] [x c3 0.075]
    pc c3 0.075 a 1
    mc [x c3 0.075] a

    # M2 along lane A past the gap, then met1 across to the slave's M2 nodes
    li c3 -0.09 0.845 c4 0.655 1.015
    li c4 -0.225 0.845 c4 -0.055 1.895
    li c4 0.485 0.845 c4 0.655 1.555
    mc [x c4 0.57] h {0.23 0.29}
    li c5 0.205 0.61 c5 0.375 1.555
    mc [x c5 0.29] h
    li c7 0.205 1.385 c7 0.375 1.895
    mc [x c7 0.29] h
    track h [x c4 0.57] [x c7 0.29]

    # M1 from the strap along track 5 to c4
    mc [x c1 0.29] t5
    track t5 [x c1 0.29] [x c4 0.2]
    drop [x c4 0.2] h t5
    pc c4 0.2 h
    mc [x c4 0.2] h {0.23 0.29}

    # RESET_B across the slave on met1, up to the feedthrough. The pin takes plain li1 above
    # the mcon, because Magic shrinks a label to the li1 beside a stacked via.
    pc c5 -0.05 a
    mc [x c5 -0.05] a
    dict set pins RESET_B [li c5 -0.135 1.02 c5 0.035 1.36]
    pc c8 0.075 a
    mc [x c8 0.075] a
    track a [x c5 -0.05] [x rbft 0.01]
    drop [x rbft 0.01] a h
    pc rbft 0.01 h
    mc [x rbft 0.01] h

    # G on track 5
    mc [x c5 0.29] t5
    mc [x c9 0.29] t5
    track t5 [x c5 0.29] [x c9 0.29]

    # S2_0 to c9, and S1_0 along track 4.5 to the bar
    pc c9 0.135 a 1
    li c9 -0.03 0.845 c10 -0.055 1.015
    mc [x c6 0.29] t4
    track t4 [x c6 0.29] [x c10 0.29]
    drop [x c10 0.29] h t4
    burail::via poly li1 -at [list [x c10 0.29] [y h]]
    mc [x c10 0.29] h

    # PRE from the NAND's pfet and nfet drains
    li pa 0.205 1.525 pa 0.375 1.895
    dict set pins PRE [li pa 0.205 1.525 pb 0.375 1.695]
    li pb 0.205 0.61 pb 0.375 1.695
    return $pins
}

# Bit 1: slave inverter, slave, master and the DIS NOR
proc burail::gen::phasegen::bit1 {} {
    set pins [dict create]

    # Devices
    set ni [strip n 1i {si} {0 1}]
    set pi [strip p 1i {si} {0 1}]
    set n [strip n 1m {s2 rba cna cpa rbb m1 m0 cpb cnb m3 nr1 nr2} {0 3 4 6r 8 10 11 12}]
    set ps [strip p 1s {s2 rba cna cpa rbb m1} {0 1 2r 3 4 5r 6}]
    set pm [strip p 1m {m0 cpb cnb m3} {0 2 4}]
    set po [strip p 1o {nr1 nr2} {0 2}]

    # Rails and straps
    foreach {strip node} [list $ni 0 $pi 0 $n 0 $n 6 $n 10 $n 12 $ps 1 $ps 5 $pm 0 $pm 4 $po 0] {
        rail [dict get $strip $node]
    }
    strap [dict get $ni 1] [dict get $pi 1]
    strap [dict get $n 3] [dict get $ps 3]
    strap [dict get $n 8] [dict get $pm 2]

    # Gate poly
    foreach name {si s2 rba cna cpa rbb m1 cpb cnb nr1 nr2} {through $name}
    foreach name {s2 cna cpa cpb cnb nr1 nr2} {rise $name}
    rise spine 1.47
    rise rbft 1.47

    # Split columns of the master, and S1_0's bar from the NOR to the master's input nfet
    burail::wire poly [list [x m3] 0.73 [x nr1 0.15] 0.88]
    burail::wire poly [list [x m3] 0.785 [x m3 0.15] 0.88]
    burail::wire poly [list [x m3] 1.47 [x m3 0.15] 1.72]
    burail::wire poly [list [x m0] 0.785 [x m0 0.15] 0.93]
    burail::wire poly [list [x m0] 1.47 [x m0 0.15] 1.72]

    # CN from the spine along track 1 to CN_A
    pc spine 0.14 h
    mc [x spine 0.14] h
    drop [x spine 0.14] t1 h
    track t1 [x spine 0.14] [x cna -0.05]
    pc cna -0.05 a
    li cna -0.135 0.44 cna 0.035 1.015
    mc [x cna -0.05] t1

    # S2_1 to s2 on lane A
    pc s2 0.015 a 1
    li si 0.205 0.845 s2 0.165 1.015

    # S1_1 along track 4.5 from the strap to the slave inverter, and on track 5 past G to the
    # NOR, over M1 which takes track 4.5 there
    mc [x cna 0.29] t4
    track t4 [x si -0.065] [x rbb 0.34]
    drop [x si -0.065] h t4
    pc si -0.065 h
    mc [x si -0.065] h
    drop [x rbb 0.34] t4 t5
    track t5 [x rbb 0.34] [x nr2 0.075]
    drop [x nr2 0.075] a t5
    pc nr2 0.075 a 1
    mc [x nr2 0.075] a

    # RESET_B between the two slave columns on met1, then along track 1 to the feedthrough
    pc rba 0.075 a
    mc [x rba 0.075] a
    pc rbb 0.2 a
    mc [x rbb 0.2] a
    track a [x rba 0.075] [x rbb 0.2]
    drop [x rbb 0.2] t1 a
    track t1 [x rbb 0.2] [x rbft 0.075]
    pc rbft 0.075 h
    li rbft -0.01 0.44 rbft 0.16 1.635
    mc [x rbft 0.075] t1

    # S1_0 into the master: contact by the NOR, met1 from there to m0's pfet
    pc nr1 -0.05 a
    li nr1 -0.135 0.765 nr1 0.035 1.555
    mc [x nr1 -0.05] h
    track h [x nr1 -0.05] [x m0 0.075]
    pc m0 0.075 h 1
    mc [x m0 0.075] h

    # M2 from m3's pfet: li1 round to lane A, met1 over M1 to m0's nfet
    pc m3 0.075 h 1
    li m3 -0.235 1.385 m3 0.24 1.555
    li m3 -0.235 0.845 m3 -0.065 1.555
    mc [x m3 -0.15] a
    track a [x m3 -0.15] [x m0 0.075]
    pc m0 0.075 a 1
    mc [x m0 0.075] a

    # M2 along lane A past the gap, then met1 across to the slave's M2 nodes
    li m1 -0.565 0.845 m0 0.24 1.015
    li m1 0.205 0.845 m1 0.375 1.895
    li m1 -0.565 0.845 m1 -0.395 1.555
    mc [x m1 -0.48] h
    li cpa 0.205 0.61 cpa 0.375 1.555
    mc [x cpa 0.29] h
    li cna -0.225 1.385 cna -0.055 1.895
    mc [x cna -0.14] h
    track h [x cna -0.14] [x m1 -0.48]

    # M1 from the strap along track 4.5 to m1
    mc [x cpb 0.29] t4
    track t4 [x m1 -0.05] [x cpb 0.29]
    drop [x m1 -0.05] h t4
    pc m1 -0.05 h
    mc [x m1 -0.05] h

    # G on track 5
    mc [x s2 -0.14] t5
    mc [x cpa 0.29] t5
    track t5 [x s2 -0.14] [x cpa 0.29]

    # DIS from the NOR's nfet and pfet drains
    li nr1 0.205 0.61 nr1 0.375 1.355
    dict set pins DIS [li nr1 0.205 1.185 nr2 0.375 1.355]
    li nr2 0.205 1.185 nr2 0.375 1.895
    return $pins
}

proc burail::gen::phasegen::build {drive} {
    variable sizes
    variable shift [dict get $sizes $drive shift]
    burail::ports {CLK RESET_B VGND VNB VPB VPWR PRE DIS}
    burail::outline [dict get $sizes $drive sites] -npc {0.745 1.715}

    # Bit 0 in the lower row, bit 1 mirrored into the upper row
    burail::frame {1 0 1 0} {
        set pins [bit0]
        burail::pin CLK [dict get $pins CLK] input
        burail::pin RESET_B [dict get $pins RESET_B] input
        burail::pin PRE [dict get $pins PRE] output
    }
    burail::frame {1 0 -1 5.44} {
        set pins [bit1]
        burail::pin DIS [dict get $pins DIS] output
    }
}
