# NSDDL 2:1 multiplexer generator

burail::uses dnor

namespace eval burail::gen::nsddl_mux2 {
    variable drives {1}

    # Sizes by drive: sites, nfet W, pfet W
    variable sizes {
        1 {sites 14 wn 0.42 wp 0.42}
    }

    # DNOR inputs by rail, left DNOR first. The false block takes A and B in the other order.
    variable inputs {
        T {A_T B_T}
        F {B_F A_F}
    }

    # AOI select gates by rail: G1 pairs with the right DNOR, G2 with the left one
    variable selects {
        T {G1 S_T G2 S_F}
        F {G1 S_F G2 S_T}
    }

    # DNOR gate contacts: A and PRE as in burail_dnor_1, DIS drawn here
    variable contacts {
        m3 {-gate n -gy 0.005}
        m2 {-gate n -gy 0.59 -gx -0.125}
        m4 {-gate none}
        m1 {-gate s -gx -0.125}
    }

    # Gate columns of the AOI (n1, G2, G1, n2) and the start of its diffusions, row x in um
    variable aoi {start 2.255 n1 2.52 G2 2.95 G1 3.645 n2 4.075}
}

# A poly contact centred at x y with its li1 pad turned across, so it stays off the tracks
# above and below
proc burail::gen::nsddl_mux2::contact {x y} {
    return [burail::via poly li1 -at [list $x $y] -turn li1]
}

# A rectangle mirrored about x = width / 2
proc burail::gen::nsddl_mux2::flip {rect width} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
}

# One DNOR and its own wiring, in row coordinates from x = 0. PRE and DIS reach the met1
# buses through contacts; DIS also crosses to the other row when cross is set. Returns the
# pin pads and the output strap.
proc burail::gen::nsddl_mux2::side {drive tag cross} {
    variable contacts
    set dnor [burail::gen::dnor::devices $drive $tag $contacts]
    set top [dict get $dnor top]

    # PRE poly on to the centre line, pad and via to the PRE bus. Magic shrinks a label to the
    # li1 beside a via stacked on a contact, so the pins are taken on plain li1.
    burail::wire poly [list 0.845 $top 0.995 2.72]
    burail::wire li1 {0.6 1.365 0.88 1.695}
    set pre [dict create layer li1 rect {0.6 1.365 0.71 1.695}]
    burail::via li1 met1 -at {0.795 1.53}

    # DIS gate up to a contact in the channel, and via down to the DIS bus
    burail::wire poly {1.275 0.655 1.425 1.11}
    burail::wire poly {1.275 1.11 1.69 1.44}
    contact 1.555 1.275
    burail::via li1 met1 -at {1.555 1.275} -turn li1
    burail::wire met1 {1.41 0.38 1.70 1.42}
    burail::wire li1 {1.39 1.19 1.72 1.70}
    set dis [dict create layer li1 rect {1.39 1.365 1.72 1.70}]
    if {$cross} {
        burail::wire poly {1.34 1.44 1.49 2.72}
    }

    set a [burail::wire li1 {0.2 0.78 0.575 1.11}]
    return [dict create A $a PRE $pre DIS $dis Y [dict get $dnor y]]
}

# One block of the multiplexer in row coordinates: the left DNOR, the S_T crossing, the
# AOI22 and the right DNOR mirrored about the cell's right edge. Returns the pins by name.
proc burail::gen::nsddl_mux2::block {drive rail} {
    variable sizes
    variable inputs
    variable selects
    variable aoi
    set width [expr {[dict get $sizes $drive sites] * [burail::T pitch]}]
    set wn [dict get $sizes $drive wn]
    set wp [dict get $sizes $drive wp]
    lassign [dict get $inputs $rail] left right
    set pins [dict create]

    # DNORs, the right one mirrored about the cell's right edge
    set one [side $drive ${rail}1 1]
    set two [burail::frame [list -1 $width 1 0] {side $drive ${rail}2 0}]
    dict lappend pins $left [dict get $one A rect]
    dict lappend pins $right [flip [dict get $two A rect] $width]
    foreach name {PRE DIS} {
        dict lappend pins $name [dict get $one $name rect] [flip [dict get $two $name rect] $width]
    }

    # S_T crossing to the other row
    contact 2.055 1.275
    burail::wire poly {1.98 1.44 2.13 2.72}

    # AOI nfets: n1 and G2 in series to Y, G1 and n2 in series to ground
    set x0 [dict get $aoi start]
    set n1 [dict get $aoi n1]
    set g2 [dict get $aoi G2]
    set g1 [dict get $aoi G1]
    set n2 [dict get $aoi n2]
    set yn 0.235
    set yp 1.85
    set na [burail::fet nfet_01v8 -w $wn -l 0.15 -name na1$rail -at [list $x0 $yn] -gate none -bare 1]
    set nb [burail::fet nfet_01v8 -w $wn -l 0.15 -name na2$rail -at [list [expr {$g2 - 0.265}] $yn] \
        -gate none -bare 0]
    burail::fet nfet_01v8 -w $wn -l 0.15 -name na3$rail -at [list [expr {$g1 - 0.265}] $yn] \
        -gate none -bare {0 1}
    burail::fet nfet_01v8 -w $wn -l 0.15 -name na4$rail -at [list [expr {$n2 - 0.265}] $yn] \
        -gate none -bare {0 1}

    # AOI pfets: n1 and G2 in parallel from VPWR, G1 and n2 in parallel to Y
    set pa [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name pa1$rail -at [list $x0 $yp] -gate none]
    set pb [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name pa2$rail -at [list [expr {$g2 - 0.265}] $yp] \
        -gate none -bare 0]
    set pc [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name pa3$rail -at [list [expr {$g1 - 0.265}] $yp] \
        -gate none -bare 0]
    set pd [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name pa4$rail -at [list [expr {$n2 - 0.265}] $yp] \
        -gate none -bare 0]

    # Close the diffusion between G2 and G1, and run the ground side on into the right DNOR
    set gap1 [expr {$g2 + 0.415}]
    set gap2 [expr {$g1 - 0.265}]
    burail::wire ndiff [list $gap1 $yn $gap2 [expr {$yn + $wn}]]
    burail::wire pdiff [list $gap1 $yp $gap2 [expr {$yp + $wp}]]
    burail::wire ndiff [list [expr {$n2 + 0.415}] $yn [expr {$width - 1.69}] [expr {$yn + $wn}]]

    # Gate columns through the channel
    foreach x [list $n1 $g2 $g1 $n2] {
        burail::wire poly [list $x [expr {$yn + $wn}] [expr {$x + 0.15}] $yp]
    }

    # Rail straps: ground at the n1 source, supply at the shared n1 and G2 source
    lassign [dict get $na s0 rect] x1 y1 x2 y2
    burail::wire li1 [list $x1 0 $x2 $y2]
    lassign [dict get $pa d0 rect] x1 y1 x2 y2
    burail::wire li1 [list $x1 $y1 $x2 2.72]

    # Inner node of the pull-up on met1, over the pfets
    set m [list [dict get $pa s0] [dict get $pb d0] [dict get $pd d0]]
    foreach term $m {
        lassign [dict get $term rect] x1 y1 x2 y2
        burail::via li1 met1 -at [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set left [expr {[lindex [dict get [lindex $m 0] rect] 0] - 0.06}]
    set right [expr {[lindex [dict get [lindex $m end] rect] 2] + 0.06}]
    burail::wire met1 [list $left 1.915 $right 2.205]

    # Output: the nfet drain up to a jog under G1, then up to the pfet drain
    lassign [dict get $nb d0 rect] x1 y1 x2 y2
    burail::wire li1 [list $x1 $y1 $x2 0.95]
    lassign [dict get $pc d0 rect] px1 py1 px2 py2
    set y [burail::wire li1 [list $x1 0.78 $px2 0.95]]
    burail::wire li1 [list $px1 0.78 $px2 $py2]
    dict lappend pins Y_$rail [dict get $y rect]

    # DNOR outputs to n1 and n2 on the lowest channel track
    contact [expr {$n1 + 0.015}] 0.935
    burail::wire li1 [list 1.05 0.78 [expr {$n1 + 0.18}] 0.95]
    contact [expr {$n2 + 0.28}] 0.935
    burail::wire poly [list $n2 0.77 [expr {$n2 + 0.415}] 1.10]
    burail::wire li1 [list [expr {$n2 + 0.115}] 0.78 [expr {$width - 1.05}] 0.95]

    # Select contacts on the second track: the true row takes S_T at G1, the false row takes S_T
    # at G2 and S_F at G1
    set g1pad [contact [expr {$g1 - 0.13}] 1.275]
    burail::wire poly [list [expr {$g1 - 0.265}] 1.11 [expr {$g1 + 0.15}] 1.44]
    if {[dict get $selects $rail G1] eq "S_T"} {
        set route [burail::wire li1 [list 1.89 1.19 [expr {$g1 + 0.035}] 1.36]]
    } else {
        contact [expr {$g2 + 0.065}] 1.275
        set route [burail::wire li1 [list 1.89 1.19 [expr {$g2 + 0.23}] 1.36]]
        dict lappend pins S_F [dict get $g1pad rect]
    }
    dict lappend pins S_T [dict get $route rect]

    # Met1 buses: DIS over the nfets, PRE along the top of the channel
    burail::wire met1 [list 1.41 0.38 [expr {$width - 1.41}] 0.52]
    burail::wire met1 [list 0.65 1.56 [expr {$width - 0.65}] 1.70]
    return $pins
}

# The S_F crossing: the true row's G2 runs down through the band to the false row's G1
proc burail::gen::nsddl_mux2::crossing {} {
    variable aoi
    set g2 [dict get $aoi G2]
    set g1 [dict get $aoi G1]
    burail::wire poly [list $g2 2.645 [expr {$g2 + 0.15}] 3.04]
    burail::wire poly [list $g2 2.645 [expr {$g1 + 0.15}] 2.795]
    burail::wire poly [list $g1 2.40 [expr {$g1 + 0.15}] 2.795]
}

proc burail::gen::nsddl_mux2::build {drive} {
    variable sizes
    burail::ports {A_T A_F B_T B_F S_T S_F PRE DIS VGND VNB VPB VPWR Y_T Y_F}
    burail::outline [dict get $sizes $drive sites] -npc {0.75 1.715}

    # True block in the upper row, false block as its mirror in the lower row
    foreach {rail frame} [list T {1 0 -1 5.44} F {1 0 1 0}] {
        burail::frame $frame {
            dict for {name rects} [block $drive $rail] {
                set direction [expr {[string match Y_* $name] ? "output" : "input"}]
                foreach rect $rects {
                    burail::pin $name [dict create layer li1 rect $rect] $direction
                }
            }
        }
    }
    crossing
}
