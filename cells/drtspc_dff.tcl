# Dual-rail TSPC register generator

namespace eval burail::gen::drtspc_dff {
    variable drives {1}

    # Sizes by drive. N4 (ln4) and the output inverter (lq) are long to keep the least CLK-to-Q
    # above 0.25 ns at tt_025C_1v80, and the inverter's pfet (wq) is wide to speed a loaded
    # rise. Avoid lq = 0.6, where the kit's ss model of a 0.42 um pfet_01v8_hvt fails its checks.
    variable sizes {
        1 {sites 11 wn 0.42 wp 0.42 ln4 0.5 ly 0.3 lq 0.5 wq 0.6}
    }

    # Left edges of the gate columns, row x
    variable columns {d 0.44 p2 0.87 n2 1.39 clk 1.82 n4 2.25 y 3.03 qb 4.13}

    # Channel lanes between nfets and pfets; poly contacts fit on A and B only
    variable lanes {A {0.845 1.015} B {1.185 1.355} C {1.525 1.695}}
}

# Centre of a lane, row y
proc burail::gen::drtspc_dff::lane {name} {
    variable lanes
    lassign [dict get $lanes $name] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Poly contact on a lane, optionally stacked up to met1
proc burail::gen::drtspc_dff::contact {x name {met1 0}} {
    set to [expr {$met1 ? "met1" : "li1"}]
    return [burail::via poly $to -at [list $x [lane $name]] -turn li1]
}

# One TSPC register in row coordinates (outer VGND rail at y = 0, VPWR at y = 2.72); returns
# the pin pads
proc burail::gen::drtspc_dff::block {drive tag} {
    variable sizes
    variable columns
    set wn [dict get $sizes $drive wn]
    set wp [dict get $sizes $drive wp]
    set ln4 [dict get $sizes $drive ln4]
    set ly [dict get $sizes $drive ly]
    set lq [dict get $sizes $drive lq]
    set wq [dict get $sizes $drive wq]
    dict for {name x} $columns {set c$name $x}
    set yn 0.235
    set yp 1.85
    set ntop [expr {$yn + $wn}]
    set ptop [expr {$yp + $wp}]
    set end 0.265

    # Nfets
    set n1 [burail::fet nfet_01v8 -w $wn -l 0.15 -name n1$tag -at [list [expr {$cd - $end}] $yn] -gate none]
    set n2 [burail::fet nfet_01v8 -w $wn -l 0.15 -name n2$tag -at [list [expr {$cn2 - $end}] $yn] \
        -gate none -bare 1]
    set n3 [burail::fet nfet_01v8 -w $wn -l 0.15 -name n3$tag -at [list [expr {$cclk - $end}] $yn] \
        -gate none -bare 0]
    burail::fet nfet_01v8 -w $wn -l $ln4 -name n4$tag -at [list [expr {$cn4 - $end}] $yn] \
        -gate none -bare {0 1}
    set n5 [burail::fet nfet_01v8 -w $wn -l $ly -name n5$tag -at [list [expr {$cy - $end}] $yn] \
        -gate none -bare 0]
    set n6 [burail::fet nfet_01v8 -w $wn -l $lq -name n6$tag -at [list [expr {$cqb - $end}] $yn] -gate none]

    # Pfets
    set p1 [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name p1$tag -at [list [expr {$cd - $end}] $yp] \
        -gate none -bare 1]
    set p2 [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name p2$tag -at [list [expr {$cp2 - $end}] $yp] \
        -gate none -bare 0]
    set p3 [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name p3$tag -at [list [expr {$cclk - $end}] $yp] \
        -gate none]
    set p4 [burail::fet pfet_01v8_hvt -w $wp -l $ly -name p4$tag -at [list [expr {$cy - $end}] $yp] \
        -gate none -bare 0]
    set p6 [burail::fet pfet_01v8_hvt -w $wq -l $lq -name p6$tag -at [list [expr {$cqb - $end}] $yp] -gate none]
    burail::wire pdiff [list [expr {$cclk + 0.15 + $end}] $yp [expr {$cy - $end}] $ptop]

    # Rail straps
    foreach term [list [dict get $n1 s0] [dict get $n3 d0] [dict get $n6 s0]] {
        lassign [dict get $term rect] x1 y1 x2 y2
        burail::wire li1 [list $x1 0 $x2 $y2]
    }
    foreach term [list [dict get $p1 s0] [dict get $p3 d0] [dict get $p6 s0]] {
        lassign [dict get $term rect] x1 y1 x2 y2
        burail::wire li1 [list $x1 $y1 $x2 2.72]
    }

    # Shared gate columns
    set nend [expr {$ntop + 0.13}]
    set pend [expr {$yp - 0.13}]
    foreach {x l} [list $cd 0.15 $cclk 0.15 $cy $ly $cqb $lq] {
        burail::wire poly [list $x $nend [expr {$x + $l}] $pend]
    }

    # CLK bar over the pfets, which joins the mirrored register's on the centre line, and bridge
    # from N3 to N4 with the pin's contact
    burail::wire poly [list $cp2 $ptop [expr {$cp2 + 0.15}] 2.72]
    burail::wire poly [list $cclk $ptop [expr {$cclk + 0.15}] 2.72]
    burail::wire poly [list $cp2 [expr {$ptop + 0.075}] [expr {$cclk + 0.15}] 2.72]
    burail::wire poly [list $cclk 0.765 [expr {$cn4 + $ln4}] 1.095]
    set clkpad [contact [expr {($cclk + 0.15 + $cn4) / 2.0}] A]

    # D contact and pin pad
    contact [expr {$cd + 0.075}] B
    set dpad [burail::wire li1 [list [expr {$cd - 0.09}] 1.185 [expr {$cd + 0.26}] 1.355]]

    # X along lane A
    contact [expr {$cn2 + 0.075}] A
    lassign [dict get $n1 d0 rect] x1 y1 x2 y2
    burail::wire li1 [list $x1 $y1 $x2 1.015]
    lassign [dict get $p2 d0 rect] px1 py1 px2 py2
    burail::wire li1 [list $px1 0.845 $px2 $py2]
    burail::wire li1 [list $x1 0.845 [expr {$cn2 + 0.24}] 1.015]

    # Y on met1, because the X straps block li1
    lassign [dict get $n2 s0 rect] x1 y1 x2 y2
    set nx [expr {($x1 + $x2) / 2.0}]
    burail::via li1 met1 -at [list $nx 0.525] -turn li1
    lassign [dict get $p3 s0 rect] x1 y1 x2 y2
    set px [expr {($x1 + $x2) / 2.0}]
    burail::via li1 met1 -at [list $px [expr {($y1 + $y2) / 2.0}]]
    set gx [expr {$cy + $ly / 2.0}]
    contact $gx B 1
    burail::wire met1 [list [expr {$nx - 0.145}] 0.38 [expr {$nx - 0.005}] 2.205]
    burail::wire met1 [list [expr {$nx - 0.145}] 2.065 [expr {$gx - 0.005}] 2.205]
    burail::wire met1 [list [expr {$gx - 0.145}] 1.125 [expr {$gx - 0.005}] 2.205]

    # QB along lanes A and C, round the Y contact on lane B
    lassign [dict get $n5 d0 rect] x1 y1 x2 y2
    burail::wire li1 [list $x1 $y1 $x2 1.015]
    lassign [dict get $p4 d0 rect] px1 py1 px2 py2
    burail::wire li1 [list $px1 1.525 $px2 $py2]
    set qx [expr {$cqb + 0.2}]
    contact $qx B
    burail::wire li1 [list $x1 0.845 [expr {$qx + 0.005}] 1.015]
    burail::wire li1 [list $x1 1.525 [expr {$qx + 0.005}] 1.695]
    burail::wire li1 [list [expr {$qx - 0.165}] 0.845 [expr {$qx + 0.005}] 1.695]

    # Q strap and pin
    lassign [dict get $n6 d0 rect] x1 y1 x2 y2
    lassign [dict get $p6 d0 rect] px1 py1 px2 py2
    burail::wire li1 [list $x1 $y1 $x2 $py2]
    set qpad [dict create layer li1 rect [list $x1 1.185 $x2 1.355]]

    return [dict create D $dpad CLK $clkpad Q $qpad]
}

proc burail::gen::drtspc_dff::build {drive} {
    variable sizes
    burail::ports {D_T D_F CLK VGND VNB VPB VPWR Q_T Q_F}
    burail::outline [dict get $sizes $drive sites] -npc {0.745 1.455}

    # True register in the upper row, false register mirrored below
    foreach {rail frame} [list T {1 0 -1 5.44} F {1 0 1 0}] {
        burail::frame $frame {
            set pins [block $drive $rail]
            burail::pin D_$rail [dict get $pins D] input
            burail::pin CLK [dict get $pins CLK] input
            burail::pin Q_$rail [dict get $pins Q] output
        }
    }
}
