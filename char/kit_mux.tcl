# Kit multiplexer beside its Liberty and beside burail_nsddl_mux2_1

set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]

namespace eval kit_mux {
    variable cell sky130_fd_sc_hd__mux2i_1
    variable ours burail_nsddl_mux2_1

    # Input transitions in ns; the loads are the description's
    variable slews {0.01 0.15 1.5}

    # The point of the side-by-side table, the middle of the burail tables
    variable point {0.15 0.004}

    # Time in ns of the first input edge
    variable start 0.2
}

# Copies of a static cell: for each input and each level of the other inputs at which that
# input switches an output, {pin P side LEVELS switching {OUTPUT DIRECTION}} with the output's
# direction at the input's rise
proc kit_mux::copies {cell} {
    set description [char::cell $cell]
    set inputs [dict get $description inputs]
    set copies {}
    foreach pin $inputs {
        set side [lmap input $inputs {expr {$input eq $pin ? [continue] : $input}}]
        foreach levels [char::combinations $side] {
            set switching {}
            dict for {output expression} [dict get $description outputs] {
                set low [char::value $expression [dict merge $levels [list $pin 0]]]
                set high [char::value $expression [dict merge $levels [list $pin 1]]]
                if {$low != $high} {
                    dict set switching $output [expr {$high ? "rise" : "fall"}]
                }
            }
            if {[dict size $switching]} {
                lappend copies [dict create pin $pin side $levels switching $switching]
            }
        }
    }
    if {[llength $copies] == 0} {
        error "$cell: no input switches an output"
    }
    return $copies
}

# Times of one point in ns: the rise and fall of every input and the end of the transient
proc kit_mux::times {cell corner slew load} {
    variable start
    set ramp [expr {$slew / 0.6}]
    set hold [expr {1.0 + $load * [dict get [char::cell $cell] settle] * [dict get [char::corner $corner] slowness]}]
    set fall [expr {$start + $ramp + $hold}]
    return [list $start $fall [expr {$fall + $ramp + $hold}]]
}

# Points of a piecewise-linear input at one point, in seconds and volts
proc kit_mux::wave {cell corner slew load} {
    set vdd [dict get [char::corner $corner] vdd]
    set ramp [expr {$slew / 0.6}]
    lassign [kit_mux::times $cell $corner $slew $load] rise fall
    return [list 0 0 [expr {$rise * 1e-9}] 0 [expr {($rise + $ramp) * 1e-9}] $vdd \
        [expr {$fall * 1e-9}] $vdd [expr {($fall + $ramp) * 1e-9}] 0]
}

# Deck of every copy at every slew and load: each input rises and then falls, and its delay,
# the output's transition and the input's charge are measured at both edges. Returns the
# text and the measures, each {name copy output what}.
proc kit_mux::deck {cell corner netlist copies} {
    variable slews
    set loads [dict get [char::cell $cell] loads]
    set ports [char::ports $netlist $cell]
    set lines [char::Header "$cell, every arc, $corner" $cell $corner $netlist]
    lappend lines ".param load=[lindex $loads 0]p"
    set wave [kit_mux::wave $cell $corner [lindex $slews 0] [lindex $loads 0]]
    set measures {}
    set index 0
    foreach copy $copies {
        set nodes [dict create [dict get $copy pin] in$index]
        dict for {pin level} [dict get $copy side] {
            dict set nodes $pin [expr {$level ? "hi" : "0"}]
        }
        lappend lines "vin$index in$index 0 pwl($wave)" "vp$index vp$index 0 {vdd}" \
            [char::Instance $cell $ports $index $nodes]
        dict for {output direction} [dict get $copy switching] {
            set node [string tolower o${index}_$output]
            lappend lines "c$node $node 0 {load}"
            set back [expr {$direction eq "rise" ? "fall" : "rise"}]
            foreach {edge outcome} [list rise $direction fall $back] {
                set tag [string tolower ${edge}_${index}_$output]
                lappend measures [list d_$tag $index $output delay \
                    "trig v(in$index) val=HALF $edge=1 targ v($node) val=HALF $outcome=1"]
                set from [expr {$outcome eq "rise" ? "LOW" : "HIGH"}]
                set to [expr {$outcome eq "rise" ? "HIGH" : "LOW"}]
                lappend measures [list s_$tag $index $output slew \
                    "trig v($node) val=$from $outcome=1 targ v($node) val=$to $outcome=1"]
            }
        }
        lappend measures [list q_rise_$index $index "" charge "integ i(vin$index) from=RISE to=FALL"] \
            [list q_fall_$index $index "" charge "integ i(vin$index) from=FALL to=END"]
        incr index
    }

    # One transient for each load and slew
    lappend lines ".control" "set num_threads=1"
    set vdd [dict get [char::corner $corner] vdd]
    foreach load $loads {
        lappend lines "alterparam load=${load}p" "reset"
        foreach slew $slews {
            set wave [kit_mux::wave $cell $corner $slew $load]
            for {set at 0} {$at < [llength $copies]} {incr at} {
                lappend lines "alter @vin$at\[pwl\] = \[ $wave \]"
            }
            lassign [kit_mux::times $cell $corner $slew $load] rise fall end
            set marks [list HALF [expr {$vdd / 2}] LOW [expr {0.2 * $vdd}] HIGH [expr {0.8 * $vdd}] \
                RISE [format %.6gn $rise] FALL [format %.6gn $fall] END [format %.6gn $end]]
            lappend lines "echo @point $slew $load" \
                "tran [set char::step]n [format %.6gn $end] 0 [set char::step]n"
            foreach measure $measures {
                lappend lines "meas tran [lindex $measure 0] [string map $marks [lindex $measure 4]]"
            }
            lappend lines "echo @end $slew $load"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n [lmap measure $measures {lrange $measure 0 3}]]
}

# Deck of every input state at its operating point, whose supply currents give the leakage
proc kit_mux::leakage_deck {cell corner netlist} {
    set ports [char::ports $netlist $cell]
    set lines [char::Header "$cell, leakage, $corner" $cell $corner $netlist]
    set commands {}
    set states [char::combinations [dict get [char::cell $cell] inputs]]
    set index 0
    foreach levels $states {
        set nodes {}
        dict for {pin level} $levels {
            dict set nodes $pin [expr {$level ? "hi" : "0"}]
        }
        lappend lines "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $nodes]
        lappend commands "let l_$index = i(vp$index)" "print l_$index"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "echo @point leakage" "op" {*}$commands \
        "echo @end leakage" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $states]
}

# Figures of one corner from the outputs of its decks: the slowest delay and its transition
# for each {pin output edge} at each point, the capacitance of each input in pF, and the
# leakage of each state in nW
proc kit_mux::figures {cell corner copies measures arcs_text states leakage_text} {
    variable slews
    variable point
    set vdd [dict get [char::corner $corner] vdd]
    set loads [dict get [char::cell $cell] loads]
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    set results [char::table_results $arcs_text $measures $cell "arcs at $corner" $points]

    # Slowest copy of each output edge
    set delays {}
    foreach point_key $points {
        foreach measure $measures {
            lassign $measure name copy output what
            if {$what ne "delay"} continue
            set edge [lindex [split $name _] 1]
            set pin [dict get [lindex $copies $copy] pin]
            set direction [dict get [lindex $copies $copy] switching $output]
            if {$edge eq "fall"} {
                set direction [expr {$direction eq "rise" ? "fall" : "rise"}]
            }
            set delay [expr {[dict get $results $point_key $name] * 1e9}]
            set slew [expr {[dict get $results $point_key s[string range $name 1 end]] * 1e9}]
            if {$delay <= 0 || $slew <= 0} {
                error "$cell $pin $edge at $corner, [join $point_key {, }]: delay $delay and transition $slew"
            }
            set key [list $pin $output $direction $point_key]
            if {![dict exists $delays $key] || [lindex [dict get $delays $key] 0] < $delay} {
                dict set delays $key [list $delay $slew]
            }
        }
    }

    # Input capacitance, the mean over each pin's copies of its rise and fall charge
    set charges {}
    set index 0
    foreach copy $copies {
        set rise [expr {-[dict get $results $point q_rise_$index] / $vdd * 1e12}]
        set fall [expr {[dict get $results $point q_fall_$index] / $vdd * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            error "$cell [dict get $copy pin] at $corner: the input charge has the wrong sign"
        }
        dict lappend charges [dict get $copy pin] $rise $fall
        incr index
    }
    set capacitance {}
    dict for {pin values} $charges {
        dict set capacitance $pin [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    # Leakage of each state
    set names {}
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend names l_$index
    }
    set values [char::point_results $leakage_text $names $cell "leakage at $corner"]
    set leakage {}
    foreach levels $states name $names {
        lappend leakage [list [expr {-$vdd * [dict get $values $name] * 1e9}] $levels]
    }
    return [dict create delays $delays capacitance $capacitance leakage $leakage]
}

# Slowest delay of a cell's Liberty from any of some related pins to any of some outputs
# with an edge, at a point, taken from the timing groups without a when condition or, with
# fastest, the least over the groups that have one. Returns {value related output}.
proc kit_mux::liberty_delay {body related_pins outputs edge slew load {fastest 0}} {
    set best ""
    foreach pin [specify::Children $body group pin] {
        set name [string trim [lindex [dict get $pin args] 0] \"]
        if {$name ni $outputs} continue
        foreach timing [specify::Children [dict get $pin body] group timing] {
            set timing_body [dict get $timing body]
            set related [string trim [specify::Attribute $timing_body related_pin] \"]
            if {$related ni $related_pins} continue
            set when [specify::Attribute $timing_body when]
            if {($when ne "") != $fastest} continue
            foreach group [specify::Children $timing_body group cell_$edge] {
                set table [kit_mux::Table $group]
                set value [kit::at $table $slew $load]
                if {$best eq "" || ($fastest ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
                    set best [list $value $related $name [kit::exact $table $slew $load]]
                }
            }
        }
    }
    if {$best eq ""} {
        error "no cell_$edge from [join $related_pins {, }] to [join $outputs {, }]"
    }
    return $best
}

# Table dict of a Liberty table group with its own indices
proc kit_mux::Table {group} {
    set table {}
    foreach key {index_1 index_2} {
        set items [specify::Children [dict get $group body] complex $key]
        if {[llength $items] == 0} {
            error "a [dict get $group name] table has no $key"
        }
        dict set table $key [specify::Items {*}[dict get [lindex $items 0] args]]
    }
    set values [specify::Children [dict get $group body] complex values]
    if {[llength $values] == 0} {
        error "a [dict get $group name] table has no values"
    }
    dict set table values [lmap row [dict get [lindex $values 0] args] {specify::Items $row}]
    return $table
}

# Capacitance of each named pin and the leakage states of a cell group
proc kit_mux::liberty_pins {body pins} {
    set result {}
    foreach pin [specify::Children $body group pin] {
        set name [string trim [lindex [dict get $pin args] 0] \"]
        if {$name in $pins} {
            dict set result $name [specify::Attribute [dict get $pin body] capacitance]
        }
    }
    foreach pin $pins {
        if {![string is double -strict [dict get $result $pin]]} {
            error "pin $pin has no capacitance"
        }
    }
    return $result
}

proc kit_mux::liberty_leakage {body} {
    set states [lmap group [specify::Children $body group leakage_power] {
        list [specify::Attribute [dict get $group body] value] [specify::Attribute [dict get $group body] when]
    }]
    if {[llength $states] == 0} {
        error "no leakage_power group"
    }
    set values [lmap state $states {lindex $state 0}]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
        [specify::Attribute $body cell_leakage_power]]
}

# Measure the kit multiplexer at each corner, print it beside its Liberty, and print it
# beside burail_nsddl_mux2_1's Liberty at the point of the comparison
proc kit_mux::main {arguments} {
    variable cell
    variable ours
    variable slews
    variable point
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set options [burail::Options kit_mux.tcl [list -jobs [char::cores] -corners [dict keys $char::corners] \
        -extracted build/kit -work build/kit/mux2i -lib lib \
        -kit [file join $root sky130A libs.ref sky130_fd_sc_hd lib]] $arguments]
    set netlist [file join [dict get $options -extracted] $cell.spice]
    if {![file readable $netlist]} {
        error "$cell: netlist $netlist is missing; run signoff extract signoff/burail.toml $cell --to [dict get $options -extracted]"
    }

    # Decks of every corner
    set copies [kit_mux::copies $cell]
    set jobs {}
    set plan {}
    foreach corner [dict get $options -corners] {
        set folder [file join [dict get $options -work] $corner]
        lassign [kit_mux::deck $cell $corner $netlist $copies] text measures
        char::Write [file join $folder arcs deck.sp] $text
        lappend jobs [list "$cell arcs $corner" [file join $folder arcs] [file join $folder arcs deck.sp]]
        lassign [kit_mux::leakage_deck $cell $corner $netlist] text states
        char::Write [file join $folder leakage deck.sp] $text
        lappend jobs [list "$cell leakage $corner" [file join $folder leakage] [file join $folder leakage deck.sp]]
        dict set plan $corner [list $measures $states]
    }
    puts "kit_mux: [llength $jobs] decks, [llength $copies] copies of $cell, [dict get $options -jobs] workers"
    flush stdout
    set outputs [char::pool $jobs [dict get $options -jobs]]

    # The measured cell beside its own Liberty
    set measured {}
    puts [format "%-13s %-18s %-20s %10s %10s %10s" corner arc point burail kit difference]
    foreach corner [dict get $options -corners] {
        lassign [dict get $plan $corner] measures states
        set figures [kit_mux::figures $cell $corner $copies $measures [dict get $outputs "$cell arcs $corner"] \
            $states [dict get $outputs "$cell leakage $corner"]]
        dict set measured $corner $figures
        set body [kit::cell_tree [file join [dict get $options -kit] sky130_fd_sc_hd__$corner.lib] $cell]
        set arcs [lsort -unique [lmap key [dict keys [dict get $figures delays]] {lrange $key 0 2}]]
        set keys {}
        foreach arc $arcs {
            foreach slew $slews {
                foreach load [dict get [char::cell $cell] loads] {
                    lappend keys [concat $arc [list [list $slew $load]]]
                }
            }
        }
        foreach key $keys {
            lassign $key pin output direction at
            lassign $at slew load
            lassign [kit_mux::liberty_delay $body [list $pin] [list $output] $direction $slew $load] theirs - - exact
            set value [lindex [dict get $figures delays $key] 0]
            puts [format "%-13s %-18s %-20s %10.4f %10.4f %+7.1f ps" $corner "$pin to $output $direction" \
                "$slew ns, [expr {$load * 1e3}] fF[expr {$exact ? "" : " *"}]" $value $theirs \
                [expr {($value - $theirs) * 1e3}]]
        }
        set capacitance [kit_mux::liberty_pins $body [dict keys [dict get $figures capacitance]]]
        dict for {pin value} [dict get $figures capacitance] {
            set theirs [dict get $capacitance $pin]
            puts [format "%-13s %-18s %-20s %10.3f %10.3f %+7.0f %%" $corner "capacitance, $pin" fF \
                [expr {$value * 1e3}] [expr {$theirs * 1e3}] [expr {100.0 * ($value - $theirs) / $theirs}]]
        }
        lassign [kit_mux::liberty_leakage $body] least greatest mean
        set values [lmap state [dict get $figures leakage] {lindex $state 0}]
        foreach label {least greatest mean} ours_value [list [tcl::mathfunc::min {*}$values] \
                [tcl::mathfunc::max {*}$values] [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]] \
                theirs [list $least $greatest $mean] {
            puts [format "%-13s %-18s %-20s %10.4g %10.4g" $corner "leakage, $label" nW $ours_value $theirs]
        }
    }
    puts "* the kit's table holds no such point, and its value is a straight line between its neighbours"

    # burail_nsddl_mux2_1 beside the measured kit cell
    lassign $point slew load
    puts ""
    puts "$ours from [dict get $options -lib], $cell measured, at $slew ns and [expr {$load * 1e3}] fF"
    puts [format "%-13s %-46s %10s %s" corner figure ns from]
    foreach corner [dict get $options -corners] {
        set file [file join [dict get $options -lib] burail__$corner.lib]
        set body [kit::cell_tree $file $ours]
        set rows {}
        lappend rows "evaluation, data to Y rise" [kit_mux::liberty_delay $body {A_T A_F B_T B_F} {Y_T Y_F} rise $slew $load]
        lappend rows "evaluation, PRE rise to Y rise" [kit_mux::liberty_delay $body PRE {Y_T Y_F} rise $slew $load]
        lappend rows "precharge, PRE fall to Y fall" [kit_mux::liberty_delay $body PRE {Y_T Y_F} fall $slew $load]
        lappend rows "discharge, DIS rise to Y rise, slowest" [kit_mux::liberty_delay $body DIS {Y_T Y_F} rise $slew $load]
        lappend rows "discharge, DIS rise to Y rise, fastest" [kit_mux::liberty_delay $body DIS {Y_T Y_F} rise $slew $load 1]
        foreach {figure best} $rows {
            puts [format "%-13s %-46s %10.4f %s to %s" $corner "$ours $figure" [lindex $best 0] \
                [lindex $best 1] [lindex $best 2]]
        }
        set delays [dict get $measured $corner delays]
        foreach {label pins} {"data" {A0 A1} "select" {S}} {
            foreach direction {rise fall} {
                set best ""
                dict for {key value} $delays {
                    lassign $key pin output edge at
                    if {$pin ni $pins || $edge ne $direction || $at ne $point} continue
                    if {$best eq "" || [lindex $value 0] > [lindex $best 0]} {
                        set best [list [lindex $value 0] $pin]
                    }
                }
                puts [format "%-13s %-46s %10.4f %s to Y" $corner "$cell $label to Y $direction, slowest" \
                    {*}$best]
            }
        }
        set pins [kit_mux::liberty_pins $body {A_T A_F B_T B_F S_T S_F PRE DIS}]
        dict for {pin value} $pins {
            puts [format "%-13s %-46s %10.3f fF" $corner "$ours capacitance, $pin" [expr {$value * 1e3}]]
        }
        dict for {pin value} [dict get $measured $corner capacitance] {
            puts [format "%-13s %-46s %10.3f fF" $corner "$cell capacitance, $pin, measured" [expr {$value * 1e3}]]
        }
        lassign [kit_mux::liberty_leakage $body] least greatest mean
        puts [format "%-13s %-46s %s to %s nW, cell_leakage_power %s nW" $corner "$ours leakage" $least $greatest $mean]
        set values [lmap state [dict get $measured $corner leakage] {lindex $state 0}]
        puts [format "%-13s %-46s %.4g to %.4g nW, mean %.4g nW" $corner "$cell leakage, measured" \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
            [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]]
    }
    puts [char::spent_table [char::spent $char::records] [list $cell] [dict get $options -corners]]
    return $measured
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_mux::main $argv} message]} {
        puts stderr "kit_mux: $message"
        exit 1
    }
}
