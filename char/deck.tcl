# ngspice decks

namespace eval char {
    # Times of a deck in ns: the first preamble edge, the least time between edges, and the
    # least time after an edge that moves an output, one phase of the datapath at 100 MHz
    variable preamble_at 0.2
    variable preamble_step 0.3
    variable phase 2.5

    # Time in ns from the start of a table point, which takes the state its walk left, to the
    # measured edge
    variable lead 0.1
}

# Text of a file that an earlier make target writes, or an error naming the cell and target
proc char::Read {file cell what target} {
    if {![file readable $file]} {
        error "$cell: $what $file is missing; run make $target"
    }
    set in [open $file]
    set text [read $in]
    close $in
    return $text
}

# Ports of a subcircuit in the order its .subckt line gives
proc char::ports {netlist cell} {
    set text [regsub -all {\n\+} [char::Read $netlist $cell netlist extract] " "]
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$cell: netlist $netlist holds no .subckt $cell"
}

# Nets of a subcircuit other than its ports, in the order its lines first name them
proc char::inner_nets {netlist cell} {
    set text [regsub -all {\n\+} [char::Read $netlist $cell netlist extract] " "]
    set ports {}
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq "" || [string index $key 0] eq "*"} continue
        if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [string tolower [lrange $words 2 end]]
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} {
            return $nets
        }

        # Terminals come before the parameters, and on a subcircuit line before its name
        set terminals [lmap word [lrange $words 1 end] {
            expr {[string first = $word] < 0 ? $word : [break]}
        }]
        switch -glob -- $key {
            x* {set terminals [lrange $terminals 0 end-1]}
            m* {set terminals [lrange $terminals 0 3]}
            c* - r* - d* {set terminals [lrange $terminals 0 1]}
            default {error "$cell: netlist $netlist: cannot read the nets of \"[string trim $line]\""}
        }
        if {[llength $terminals] < 2} {
            error "$cell: netlist $netlist: cannot read the nets of \"[string trim $line]\""
        }
        foreach net $terminals {
            if {[string tolower $net] ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {$inside} {
        error "$cell: netlist $netlist has no .ends for .subckt $cell"
    }
    error "$cell: netlist $netlist holds no .subckt $cell"
}

# Model lines of a process: the FET part of the corner section of the kit's combined library,
# and the special nfet and hvt pfet that Magic extracts from the kit's own cells. The rest of
# that section (corners/PROCESS.spice) loads the legacy discrete models, several seconds of every
# ngspice start, and a device outside these files must fail on its unknown model.
proc char::models {process} {
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $root sky130A libs.tech combined continuous]
    set primitives [file join $root sky130A libs.ref sky130_fd_pr spice]
    set files {}
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global models_fet] {
        lappend files [file join $combined $name.spice]
    }
    foreach device {special_nfet_01v8 special_pfet_01v8_hvt} {
        lappend files [file join $primitives sky130_fd_pr__${device}__$process.pm3.spice] \
            [file join $primitives sky130_fd_pr__${device}__mismatch.corner.spice]
    }

    # Switches as the corner section sets them, then its files in its order
    set lines {}
    foreach {name value} {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1} {
        lappend lines ".param $name=$value"
    }
    foreach file $files {
        if {![file readable $file]} {
            error "model file $file of process $process is missing"
        }
        lappend lines ".include \"$file\""
    }
    return $lines
}

# Corner settings
proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name; known: [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# Title, models, netlist and supplies common to every deck
proc char::Header {title cell corner netlist} {
    set settings [char::corner $corner]
    set vdd [dict get $settings vdd]
    lappend lines "* $title" {*}[char::models [dict get $settings process]] \
        ".include \"[file normalize $netlist]\"" \
        ".temp [dict get $settings temp]" \
        ".option nomod klu" \
        ".param vdd=$vdd" \
        "vhi hi 0 {vdd}"
    return $lines
}

# One instance line: inputs from nodes named in a dict, supplies from vp$k, outputs o$k_NAME
proc char::Instance {cell ports copy nodes} {
    set words [list x$copy]
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend words vp$copy}
            VGND - VNB {lappend words 0}
            default {
                if {[dict exists $nodes $port]} {
                    lappend words [dict get $nodes $port]
                } elseif {$port in [dict get [char::cell $cell] inputs]} {
                    error "$cell: input $port of copy $copy is not driven"
                } else {
                    lappend words [string tolower o${copy}_$port]
                }
            }
        }
    }
    lappend words $cell
    return [join $words]
}

# A logic level as a source value
proc char::Level {level} {
    return [expr {$level ? "{vdd}" : "0"}]
}

# Time in ns for an output to settle under a load in pF: each preamble step lasts this long,
# and so does a table transient after its input ramp, because the outputs must reach their
# levels before the measured edge and the supply current must have ended before the
# transient does
proc char::settle_time {cell corner load} {
    variable preamble_step
    set settle [expr {[dict get [char::cell $cell] settle] * [dict get [char::corner $corner] slowness]}]
    return [expr {$preamble_step + $load * $settle}]
}

# Length of each preamble step in ns. A step in which an output moves lasts a phase, or until
# the load has settled if that is longer, because the AOI's inner nodes settle slowly and the
# multiplexer's Y_F rise at ss_100C_1v60 came out 5% fast after a 0.5 ns precharge. Any other
# step lasts the least time.
proc char::step_times {cell corner scenario load} {
    variable preamble_step
    variable phase
    set long [expr {max($phase, [char::settle_time $cell $corner $load])}]
    return [lmap moves [char::moving $cell $scenario] {expr {$moves ? $long : $preamble_step}}]
}

# Time of the measured edge in ns, after the preamble
proc char::edge_time {cell corner scenario load} {
    variable preamble_at
    return [expr {$preamble_at + [tcl::mathop::+ 0 {*}[char::step_times $cell $corner $scenario $load]]}]
}

# Time in ns from the measured edge to the end of a table transient
proc char::window {cell corner slew load} {
    return [expr {$slew / 0.6 + 0.7 + [char::settle_time $cell $corner $load]}]
}

# Piecewise-linear points of the phase pins and the measured pin at one table point, in
# seconds and volts: a dict of source name to its list of points
proc char::waves {cell corner scenario slew load} {
    variable preamble_at
    variable edge
    set vdd [dict get [char::corner $corner] vdd]
    set pin [dict get $scenario pin]
    set rising [expr {[dict get $scenario edge] eq "rise"}]
    set times [char::step_times $cell $corner $scenario $load]
    set t0 [char::edge_time $cell $corner $scenario $load]
    set waves {}
    foreach phase {PRE DIS} {
        set level [dict get $scenario start $phase]
        set points [list 0 [expr {$level * $vdd}]]
        set time $preamble_at
        foreach change [dict get $scenario preamble] step $times {
            if {[dict exists $change $phase] && [dict get $change $phase] != $level} {
                set next [dict get $change $phase]
                lappend points [expr {$time * 1e-9}] [expr {$level * $vdd}] \
                    [expr {($time + $edge) * 1e-9}] [expr {$next * $vdd}]
                set level $next
            }
            set time [expr {$time + $step}]
        }
        dict set waves [string tolower $phase] $points
    }
    if {$pin in {PRE DIS}} {
        set points [dict get $waves [string tolower $pin]]
        dict unset waves [string tolower $pin]
    } else {
        set points [list 0 [expr {!$rising * $vdd}]]
    }
    if {[lindex $points end] != !$rising * $vdd} {
        error "$cell [dict get $scenario name]: $pin is not [expr {$rising ? "low" : "high"}] before its edge"
    }
    lappend points [expr {$t0 * 1e-9}] [expr {!$rising * $vdd}] \
        [expr {($t0 + $slew / 0.6) * 1e-9}] [expr {$rising * $vdd}]
    dict set waves pin $points
    return $waves
}

# Piecewise-linear points of the phase pins and the measured pin at one table point that
# starts from the state its walk left: the phase pins stay at the levels the walk ends at, and
# the measured pin moves at lead
proc char::edge_waves {cell corner scenario slew} {
    variable lead
    set vdd [dict get [char::corner $corner] vdd]
    set pin [dict get $scenario pin]
    set rising [expr {[dict get $scenario edge] eq "rise"}]
    set levels [dict get $scenario start]
    foreach change [dict get $scenario preamble] {
        set levels [dict merge $levels $change]
    }
    set waves {}
    foreach phase {PRE DIS} {
        set volts [expr {[dict get $levels $phase] * $vdd}]
        dict set waves [string tolower $phase] [list 0 $volts [expr {$lead * 1e-9}] $volts]
    }
    if {$pin in {PRE DIS}} {
        if {[dict get $levels $pin] != !$rising} {
            error "$cell [dict get $scenario name]: $pin is not [expr {$rising ? "low" : "high"}] before its edge"
        }
        dict unset waves [string tolower $pin]
    }
    dict set waves pin [list 0 [expr {!$rising * $vdd}] [expr {$lead * 1e-9}] [expr {!$rising * $vdd}] \
        [expr {($lead + $slew / 0.6) * 1e-9}] [expr {$rising * $vdd}]]
    return $waves
}

# Lines of the copies of a scenario, each on its own supply with every output loaded by
# {load}, and their measures, each {name copy output what text}, with the measured edge at T0
# and the window's end at END. Returns the lines, the measures and the nodes that no source
# drives: the outputs and the nets inside each copy.
proc char::Copies {cell scenario netlist copies} {
    set ports [char::ports $netlist $cell]
    set inner [char::inner_nets $netlist $cell]
    set pin [dict get $scenario pin]
    set edge [dict get $scenario edge]
    if {[llength $copies] == 0} {
        error "$cell [dict get $scenario name]: no side state switches an output"
    }
    set lines {}
    set measures {}
    set nodes {}
    set index 0
    foreach copy $copies {
        set inputs [dict create $pin pin PRE pre DIS dis]
        if {$pin eq "PRE"} {dict set inputs PRE pin}
        if {$pin eq "DIS"} {dict set inputs DIS pin}
        dict for {side level} [dict get $copy side] {
            dict set inputs $side [expr {$level ? "hi" : "0"}]
        }
        lappend lines "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $inputs]
        foreach output [dict keys [dict get [char::cell $cell] outputs]] {
            set node [string tolower o${index}_$output]
            lappend lines "c$node $node 0 {load}"
            lappend nodes $node
        }
        foreach net $inner {
            lappend nodes [string tolower x$index.$net]
        }
        lappend measures {*}[char::edge_measures $index $index [dict get $copy switching] pin $edge T0 END]
        incr index
    }
    return [list $lines $measures $nodes]
}

# Measure lines of one point, with the edge and the end of its window in ns
proc char::Measure {corner measures t0 end} {
    set vdd [dict get [char::corner $corner] vdd]
    set marks [list HALF [expr {$vdd / 2}] LOW [expr {0.2 * $vdd}] HIGH [expr {0.8 * $vdd}] \
        T0 [format %.6gn $t0] END [format %.6gn $end]]
    return [lmap measure $measures {
        lassign $measure label copy output what text
        string cat "meas tran $label " [string map $marks $text]
    }]
}

# Deck that screens the copies of a scenario at one point: one transient that walks the
# phases and makes the measured edge. Returns the deck text and its measures, each
# {name copy output what}.
proc char::screen_deck {cell corner scenario netlist step copies point} {
    lassign $point slew load
    set name [dict get $scenario name]
    set lines [char::Header "$cell, $name screen ([dict get $scenario pin] [dict get $scenario edge]), $corner" \
        $cell $corner $netlist]
    lappend lines ".param load=${load}p"
    dict for {source wave} [char::waves $cell $corner $scenario $slew $load] {
        lappend lines "v$source $source 0 pwl($wave)"
    }
    lassign [char::Copies $cell $scenario $netlist $copies] instances measures
    lappend lines {*}$instances
    set t0 [char::edge_time $cell $corner $scenario $load]
    set end [expr {$t0 + [char::window $cell $corner $slew $load]}]
    lappend lines ".control" "set num_threads=1" "echo @point $slew $load" \
        "tran ${step}n [format %.6gn $end] 0 ${step}n" {*}[char::Measure $corner $measures $t0 $end] \
        "echo @end $slew $load" "quit" ".endc" ".end"
    return [list [join $lines \n]\n [lmap measure $measures {lrange $measure 0 3}]]
}

# Deck that sweeps one scenario over the whole table, by default in every copy. Each load has
# one walk through the phases from discharge up to the measured edge, and every node's
# voltage there becomes its .ic, so each slew starts from the walk's own state, held charges
# included, and makes its edge at lead. Because the .ic holds at the start of a walk too, the
# walks run first, all from the operating point of discharge, with the loads altered in
# place; then each load takes its walk's state with alterparam and reset, one reset a load,
# and each slew moves the sources with alter. Measures run in the control block, each over
# its own point's window. Returns the deck text, a list of measures, each {name copy output
# what} where what is delay, slew or charge, and the copies.
proc char::table_deck {cell corner scenario netlist {step ""} {copies ""}} {
    variable slews
    variable lead
    if {$step eq ""} {
        set step $char::step
    }
    if {$copies eq ""} {
        set copies [char::copies $cell $scenario]
    }
    set loads [dict get [char::cell $cell] loads]
    set name [dict get $scenario name]
    set lines [char::Header "$cell, $name arc ([dict get $scenario pin] [dict get $scenario edge]), $corner" \
        $cell $corner $netlist]
    lappend lines ".param load=[lindex $loads 0]p"
    dict for {source wave} [char::waves $cell $corner $scenario [lindex $slews 0] [lindex $loads 0]] {
        lappend lines "v$source $source 0 pwl($wave)"
    }
    lassign [char::Copies $cell $scenario $netlist $copies] instances measures nodes
    lappend lines {*}$instances
    set loaded [lmap node $nodes {expr {[string match o* $node] ? "c$node" : [continue]}}]

    # Every node that no source drives starts a transient at a parameter
    set count [llength $nodes]
    for {set at 0} {$at < $count} {incr at} {
        lappend lines ".param ic$at=0" ".ic v([lindex $nodes $at])={ic$at}"
    }

    # Operating point of discharge, where every walk starts
    lappend lines ".control" "set num_threads=1" "op"
    for {set at 0} {$at < $count} {incr at} {
        lappend lines "let dc$at = v([lindex $nodes $at])" "alterparam ic$at = \$&dc$at"
    }
    lappend lines "reset"

    # A walk for each load to just past its edge, keeping each node's voltage at the edge
    set index 0
    foreach load $loads {
        set t0 [format %.6gn [char::edge_time $cell $corner $scenario $load]]
        foreach capacitor $loaded {
            lappend lines "alter $capacitor = ${load}p"
        }
        dict for {source wave} [char::waves $cell $corner $scenario [lindex $slews 0] $load] {
            lappend lines "alter @v$source\[pwl\] = \[ $wave \]"
        }
        lappend lines "echo @walk $load" \
            "tran ${step}n [format %.6gn [expr {[char::edge_time $cell $corner $scenario $load] + $step}]] 0 ${step}n"
        for {set at 0} {$at < $count} {incr at} {
            lappend lines "meas tran w$at find v([lindex $nodes $at]) at=$t0" "set held${index}_$at = \"\$&w$at\""
        }
        incr index
    }

    # Each load from its walk's state, and each slew from there
    set index 0
    foreach load $loads {
        lappend lines "alterparam load=${load}p"
        for {set at 0} {$at < $count} {incr at} {
            lappend lines "alterparam ic$at = \$held${index}_$at"
        }
        lappend lines "reset"
        foreach slew $slews {
            dict for {source wave} [char::edge_waves $cell $corner $scenario $slew] {
                lappend lines "alter @v$source\[pwl\] = \[ $wave \]"
            }
            set end [expr {$lead + [char::window $cell $corner $slew $load]}]
            lappend lines "echo @point $slew $load" "tran ${step}n [format %.6gn $end] 0 ${step}n" \
                {*}[char::Measure $corner $measures $lead $end] "echo @end $slew $load"
        }
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n [lmap measure $measures {lrange $measure 0 3}] $copies]
}

# Measures of one copy's edge in an instance of the cell: the delay from the trigger node's
# edge to each output that switches, and its slew, after the time mark at, and the supply's
# charge from at to ends. Each is {name copy output what text}.
proc char::edge_measures {copy instance switching trigger edge at ends} {
    set measures {}
    dict for {output direction} $switching {
        set node [string tolower o${instance}_$output]
        set tag [string tolower ${copy}_$output]
        lappend measures [list d_$tag $copy $output delay \
            "trig v($trigger) val=HALF td=$at $edge=1 targ v($node) val=HALF td=$at $direction=1"]
        if {$direction eq "rise"} {
            lappend measures [list s_$tag $copy $output slew \
                "trig v($node) val=LOW td=$at rise=1 targ v($node) val=HIGH td=$at rise=1"]
        } else {
            lappend measures [list s_$tag $copy $output slew \
                "trig v($node) val=HIGH td=$at fall=1 targ v($node) val=LOW td=$at fall=1"]
        }
    }
    lappend measures [list q_$copy $copy "" charge "integ i(vp$instance) from=$at to=$ends"]
    return $measures
}

# Copies that switch each output edge: a dict of {output direction} to copy indices
proc char::switchers {copies} {
    set result {}
    set index 0
    foreach copy $copies {
        dict for {output direction} [dict get $copy switching] {
            dict lappend result [list $output $direction] $index
        }
        incr index
    }
    return $result
}

# Source of a pin that rises at 1 ns and falls at 3 ns, or the reverse
proc char::Toggle {name node first slew} {
    set ramp [expr {$slew / 0.6}]
    lassign [expr {$first eq "rise" ? {0 {{vdd}}} : {{{vdd}} 0}}] from to
    set up [format %.6gn [expr {1 + $ramp}]]
    set down [format %.6gn [expr {3 + $ramp}]]
    return "v$name $node 0 pwl(0 $from 1n $from $up $to 3n $to $down $from)"
}

# Deck for the capacitance of every input pin and the energy of pins that switch no output.
# Each pin has a copy of its own: it rises at 1 ns and falls at 3 ns (a select pair moves
# together, in precharge). Data pins move in evaluation, and PRE falls at 2 ns between.
proc char::pins_deck {cell corner netlist} {
    variable pin_slew
    set description [char::cell $cell]
    set ports [char::ports $netlist $cell]
    set inputs [dict get $description inputs]
    set pairs [expr {[dict exists $description pairs] ? [dict get $description pairs] : {}}]
    set lines [char::Header "$cell, pin capacitance, $corner" $cell $corner $netlist]
    lappend lines "vpre1 pre1 0 pwl(0 0 0.2n 0 0.25n {vdd} 2n {vdd} 2.05n 0)" \
        "vpre2 pre2 0 pwl(0 0 0.2n 0 0.25n {vdd})"

    set measures {}
    set index 0
    set done {}
    foreach pin $inputs {
        if {$pin in $done} continue
        set nodes {PRE 0 DIS 0}
        foreach input $inputs {
            if {$input ni {PRE DIS}} {dict set nodes $input 0}
        }

        # Each pair starts with its first pin high, which the state must allow
        foreach {first second} $pairs {
            dict set nodes $first hi
        }
        set moving [list $pin rise]
        set at [lsearch -exact $pairs $pin]
        if {$at >= 0} {
            set partner [lindex $pairs [expr {$at % 2 ? $at - 1 : $at + 1}]]
            set moving [list $pin rise $partner fall]
            if {$at % 2 == 0} {
                set moving [list $pin fall $partner rise]
            }
        } elseif {$pin eq "DIS"} {
            dict set nodes PRE pre2
        } elseif {$pin ne "PRE"} {
            dict set nodes PRE pre1
        }
        dict for {name first} $moving {
            set node [string tolower p${index}_$name]
            dict set nodes $name $node
            lappend lines [char::Toggle $node $node $first $pin_slew]
            lappend lines ".meas tran a_$node integ i(v$node) from=0.95n to=1.95n" \
                ".meas tran b_$node integ i(v$node) from=2.95n to=3.95n"
            lappend measures [list a_$node $name $first] \
                [list b_$node $name [expr {$first eq "rise" ? "fall" : "rise"}]]
            lappend done $name
        }
        lappend lines "vp$index vp$index 0 {vdd}" [char::Instance $cell $ports $index $nodes]
        lappend lines ".meas tran a_supply$index integ i(vp$index) from=0.95n to=1.95n" \
            ".meas tran b_supply$index integ i(vp$index) from=2.95n to=3.95n"
        foreach output [dict keys [dict get $description outputs]] {
            set node [string tolower o${index}_$output]
            lappend lines "c$node $node 0 0.5f"
        }
        incr index
    }
    lappend lines ".control" "set num_threads=1" "echo @point pins" "tran [set char::step]n 4n 0 [set char::step]n" \
        "echo @end pins" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $measures]
}

# Every legal input state, as dicts of pin levels
proc char::leakage_states {cell} {
    set description [char::cell $cell]
    set inputs [dict get $description inputs]
    set side [lmap input $inputs {expr {$input in {PRE DIS} ? [continue] : $input}}]
    set states {}
    foreach phase {{0 0} {1 0} {1 1}} {
        lassign $phase pre dis
        foreach combination [char::combinations $side] {
            set levels [dict merge [dict create PRE $pre DIS $dis] $combination]
            if {[char::value [dict get $description legal] $levels]} {
                lappend states $levels
            }
        }
    }
    return $states
}
