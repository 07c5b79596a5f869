# burail rule table

namespace eval burail {

    # Drawing grid and Magic's internal unit, in um
    variable grid 0.005

    # Devices the package can paint
    # kind: n or p; type: Magic's standard-cell gate type; diff, contact: S/D layer and its contact;
    # well: the body layer; wmin: least W under areaid.standardc
    variable devices {
        nfet_01v8     {kind n type scnfet    diff ndiff contact ndc well pwell wmin 0.36}
        pfet_01v8     {kind p type scpfet    diff pdiff contact pdc well nwell wmin 0.42}
        pfet_01v8_hvt {kind p type scpfethvt diff pdiff contact pdc well nwell wmin 0.42}
    }

    # Taps: diffusion, contact and the well that holds them
    variable taps {
        ptap {diff psd contact psc well pwell}
        ntap {diff nsd contact nsc well nwell}
    }

    # Layer rules, um (sky130 periphery rules)
    variable rule {
        lmin            0.15
        nfmax           64
        gate_endcap     0.13
        licon           0.17
        licon_space     0.17
        licon_gate      0.055
        diff_licon      0.04
        diff_licon_dir  0.06
        tap_licon       0.12
        diff_space      0.27
        poly_licon      0.05
        poly_licon_dir  0.08
        pc_diff         0.19
        pc_pdiff        0.235
        li_licon_dir    0.08
        li_width        0.17
        li_space        0.17
        well_diff       0.18
        nwell_width     0.84
        nwell_ndiff     0.34
        mcon            0.17
    }

    # Via stack, bottom to top: Magic's contact type, its drawn size, and the pads below and above
    # Sizes are the drawn contact plus each layer's enclosure, grown where a pad must meet its
    # minimum area (li1 0.0561, met1 0.083, met3 and met4 0.24, met5 4.0 um2).
    variable stack {poly li1 met1 met2 met3 met4 met5}
    variable magiclayer {
        ndiff ndiffusion pdiff pdiffusion poly poly li1 locali met1 metal1 met2 metal2 met3 metal3
        met4 metal4 met5 metal5
    }
    variable vias {
        poly {type pc   cut 0.17 below {0.27 0.33} above {0.17 0.33}}
        li1  {type mcon cut 0.17 below {0.17 0.33} above {0.29 0.29}}
        met1 {type v1   cut 0.26 below {0.26 0.32} above {0.26 0.32}}
        met2 {type v2   cut 0.28 below {0.28 0.37} above {0.49 0.49}}
        met3 {type v3   cut 0.32 below {0.49 0.49} above {0.49 0.49}}
        met4 {type v4   cut 1.18 below {1.18 1.18} above {2.00 2.00}}
    }

    # Double-height template, um
    variable template {
        site        burail_dbl
        pitch       0.46
        row         2.72
        height      5.44
        rail        0.48
        li_rail     0.17
        track_x0    0.23
        track_y0    0.17
        track_dy    0.34
        nwell_edge  1.305
        nwell_out   0.19
        nsdm_out    0.19
        nsdm_top    1.015
        psdm_edge   1.355
        hvtp_edge   1.25
        npc_band    {0.975 1.345}
    }
}
