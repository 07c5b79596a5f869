# DNOR generator

namespace eval burail::gen::dnor {
    variable drives {1}

    # Sizes by drive: sites, nfet W, pfet W
    variable sizes {
        1 {sites 4 wn 0.42 wp 0.42}
    }

    # Gate contacts of burail_dnor_1: A and DIS low in the channel, PRE shared by M2 and M1
    variable contacts {
        m3 {-gate n -gy 0.005}
        m2 {-gate n -gy 0.59 -gx -0.125}
        m4 {-gate n -gy 0.005 -gx 0.125}
        m1 {-gate s -gx -0.125}
    }
}

# The four devices of one DNOR with their rail and output straps, in row coordinates (outer
# VGND rail at y = 0, VPWR at y = 2.72) from x = 0. M3 (A), M2 (PRE) and M4 (DIS) share one
# diffusion; M1 (PRE) sits over M2 and its drain column is Y. contacts gives each device's
# gate options. Returns the terminals of m1 to m4, the output strap y and the pfet's top edge.
proc burail::gen::dnor::devices {drive tag contacts} {
    variable sizes
    set wn [dict get $sizes $drive wn]
    set wp [dict get $sizes $drive wp]
    set yn 0.235
    set yp 1.85

    # Evaluate stack and discharge device
    set m3 [burail::fet nfet_01v8 -w $wn -l 0.15 -name m3$tag -at [list 0.15 $yn] {*}[dict get $contacts m3]]
    set m2 [burail::fet nfet_01v8 -w $wn -l 0.15 -name m2$tag -at [list 0.58 $yn] {*}[dict get $contacts m2]]
    set m4 [burail::fet nfet_01v8 -w $wn -l 0.15 -name m4$tag -at [list 1.01 $yn] {*}[dict get $contacts m4]]

    # Precharge device
    set m1 [burail::fet pfet_01v8_hvt -w $wp -l 0.15 -name m1$tag -at [list 0.58 $yp] {*}[dict get $contacts m1]]

    # Ground and supply straps to the rails
    foreach term [list [dict get $m3 s0] [dict get $m4 d0]] {
        lassign [dict get $term rect] x1 y1 x2 y2
        burail::wire li1 [list $x1 0 $x2 $y2]
    }
    lassign [dict get $m1 s0 rect] x1 y1 x2 y2
    burail::wire li1 [list $x1 $y1 $x2 2.72]

    # Output strap from the stack to the precharge drain
    lassign [dict get $m4 s0 rect] x1 y1 x2 y2
    set y [burail::wire li1 [list $x1 $y1 $x2 [lindex [dict get $m1 d0 rect] 3]]]
    return [dict create m1 $m1 m2 $m2 m3 $m3 m4 $m4 y $y top [expr {$yp + $wp}]]
}

# One DNOR of burail_dnor_1. PRE and DIS poly run on to the centre line, where the mirrored
# block meets them.
proc burail::gen::dnor::block {drive tag} {
    variable contacts
    set dnor [devices $drive $tag $contacts]
    set top [dict get $dnor top]

    # PRE and DIS poly on to the centre line
    burail::wire poly [list 0.845 $top 0.995 2.72]
    burail::wire poly {1.34 1.11 1.49 2.72}

    # Pin pads widened onto the tracks
    set a [burail::wire li1 {0.2 0.78 0.575 1.11}]
    set pre [burail::wire li1 {0.6 1.365 0.88 1.695}]
    set dis [burail::wire li1 {1.39 0.78 1.7 1.11}]
    return [dict create A $a PRE $pre DIS $dis Y [dict get $dnor y]]
}

proc burail::gen::dnor::build {drive} {
    variable sizes
    burail::ports {A_T A_F PRE DIS VGND VNB VPB VPWR Y_T Y_F}
    burail::outline [dict get $sizes $drive sites] -npc {0.76 1.715}

    # True block in the upper row, false block as its mirror in the lower row
    foreach {rail frame} [list T {1 0 -1 5.44} F {1 0 1 0}] {
        burail::frame $frame {
            set pins [block $drive $rail]
            burail::pin A_$rail [dict get $pins A] input
            burail::pin PRE [dict get $pins PRE] input
            burail::pin DIS [dict get $pins DIS] input
            burail::pin Y_$rail [dict get $pins Y] output
        }
    }
}
