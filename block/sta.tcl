# Timing bounds of the routed block

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file normalize [info script]]
source [file join $root block bounds.tcl]
source [file join $root block command.tcl]
source [file join $root block netlist.tcl]
set usage "usage: tclsh block/sta.tcl ?-corner CORNER? ?-block FOLDER? ?-extracted FOLDER?"

# Datapath register cell and pins
set register [dict create cell burail_drtspc_dff_1 clock CLK data {D_T D_F} outputs {Q_T Q_F}]

# Inside OpenSTA

# Read a setting the wrapper passes in the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this file through tclsh block/sta.tcl"
    }
    return $::env($name)
}

# Convert a time in OpenSTA's units to ps. OpenSTA keeps the unit in single precision, so
# round it before scaling, or 1 ns comes out as 999.99997 ps.
proc ps {value} {
    set scale [format %.6g [expr {1e12 * [sta::unit_scale time]}]]
    return [format %.3f [expr {$value * $scale}]]
}

# Find the rising arrival of one clock at a pin, in ps, from the min or max analysis
proc clock_arrival {pin clock min_max} {
    set clocks [lmap found [get_property $pin clocks] {get_property $found name}]
    if {$clocks ne $clock} {
        error "[get_full_name $pin] is reached by clocks {$clocks}, not by $clock alone"
    }
    set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise $min_max]
    if {$path eq "NULL"} {
        error "no rising [string toupper $clock] arrival at [get_full_name $pin]"
    }
    return [format %.3f [expr {[$path arrival] * 1e12}]]
}

# Find the early rising DIS arrival at a pin, in ps
proc dis_arrival {pin} {
    return [clock_arrival $pin dis min]
}

# List a clock's rising edges in the first period, in ps
proc rises {clock} {
    set rises {}
    foreach {rise fall} [[get_clocks $clock] waveform] {
        lappend rises [format %.3f [expr {$rise * 1e12}]]
    }
    return $rises
}

# Find an instance's pin by its Liberty name
proc pin_of {instance name} {
    set pins [get_pins -of_objects $instance -filter "lib_pin_name == $name"]
    if {[llength $pins] != 1} {
        error "[get_full_name $instance] has no pin $name"
    }
    return [lindex $pins 0]
}

# List the graph edges of one role between two pins
proc edges {from to role} {
    set found {}
    foreach edge [get_timing_edges -from $from -to $to] {
        if {[$edge role] eq $role} {
            lappend found $edge
        }
    }
    return $found
}

# List the graph edges of one role into a pin
proc edges_into {pin role} {
    set found {}
    foreach edge [get_timing_edges -to $pin] {
        if {[$edge role] eq $role} {
            lappend found $edge
        }
    }
    return $found
}

# Find the one edge of a role between two pins
proc edge {from to role} {
    set found [edges $from $to $role]
    if {[llength $found] != 1} {
        set between "[get_full_name $from] to [get_full_name $to]"
        error "[llength $found] $role edges from $between, not one"
    }
    return [lindex $found 0]
}

# List the output transitions of an edge's arcs from one input transition
proc transitions {edge from} {
    set found {}
    foreach arc [$edge timing_arcs] {
        if {[$arc from_edge_name] eq $from} {
            lappend found [$arc to_edge_name]
        }
    }
    return $found
}

# Read the delay of an edge's arc in ps, from the min or max analysis
proc arc_delay {edge from to min_max} {
    if {$to ni [transitions $edge $from]} {
        error "[get_full_name $edge] has no $from to $to arc"
    }
    return [ps [get_property $edge delay_${min_max}_$to]]
}

# Find the one DIS to output edge with a when condition, or the one without
proc dis_edge {instance output conditional} {
    set found {}
    foreach edge [edges [pin_of $instance DIS] $output combinational] {
        if {([$edge cond] ne "") == $conditional} {
            lappend found $edge
        }
    }
    set kind [expr {$conditional ? "with a when condition" : "without a when condition"}]
    if {[llength $found] != 1} {
        error "[llength $found] DIS to [get_full_name $output] timing groups $kind, not one"
    }
    set edge [lindex $found 0]
    if {[llength [transitions $edge rise]] != 1} {
        error "[get_full_name $edge] does not have one arc from a rising DIS"
    }
    return $edge
}

# List the pins on a pin's net, in one direction
proc net_pins {pin direction} {
    return [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == $direction"]
}

# Find an instance and check its cell
proc checked_cell {name cell} {
    set found [get_cells -quiet $name]
    if {[llength $found] != 1} {
        error "the netlist has no instance $name"
    }
    if {[get_property $found ref_name] ne $cell} {
        error "$name is a [get_property $found ref_name], not a $cell"
    }
    return $found
}

# Check whether a pin is one of the register's pins of a kind (data or outputs)
proc register_pin {pin kind} {
    global register
    set instance [$pin instance]
    if {[get_property $instance ref_name] ne [dict get $register cell]} {
        return 0
    }
    return [expr {[get_property $pin lib_pin_name] in [dict get $register $kind]}]
}

# Find the one timing check of a role (setup or hold) at a register's data pin, from its clock
proc register_check {pin role} {
    global register
    set checks [edges_into $pin $role]
    if {[llength $checks] != 1} {
        error "[get_full_name $pin] has [llength $checks] $role checks, not one"
    }
    set check [lindex $checks 0]
    if {[get_property [$check from_pin] lib_pin_name] ne [dict get $register clock]} {
        error "the $role check at [get_full_name $pin] is not from the register's clock pin"
    }
    return $check
}

# Check whether an instance is a precharged cell, one with PRE and DIS pins
proc dynamic {instance} {
    set names [lmap pin [get_pins -of_objects $instance] {get_property $pin lib_pin_name}]
    return [expr {"PRE" in $names && "DIS" in $names}]
}

# Find the one pin that drives a pin's net
proc driver {pin} {
    set drivers [net_pins $pin output]
    if {[llength $drivers] != 1} {
        error "[get_full_name $pin] has [llength $drivers] driving pins, not one"
    }
    return [lindex $drivers 0]
}

# Find the cell output behind a pin, looking back through cells of one input and one output
# such as buffers, or nothing for a pin that a port drives
proc origin {pin} {
    set drivers [net_pins $pin output]
    if {[llength $drivers] == 0} {
        return ""
    }
    set source [driver $pin]
    set instance [$source instance]
    set inputs [arc_inputs $source]
    set outputs [get_pins -of_objects $instance -filter "direction == output"]
    if {[dynamic $instance] || [register_pin $source outputs] || [llength $inputs] != 1
            || [llength $outputs] != 1} {
        return $source
    }
    return [origin [lindex $inputs 0]]
}

# Trace a pin back to the register output that drives it, through cells of one input such as
# the buffers that the flow puts on a long net. Returns the register output and the hops from
# it to the pin, each a list of from pin, to pin and edge role (wire or combinational).
proc hops {pin} {
    set hops {}
    set current $pin
    while 1 {
        set source [driver $current]
        set hops [linsert $hops 0 [list $source $current wire]]
        if {[register_pin $source outputs]} {
            return [list $source $hops]
        }
        set instance [$source instance]
        set inputs [arc_inputs $source]
        if {[dynamic $instance] || [llength $inputs] != 1} {
            error "[get_full_name $pin] is driven by [get_full_name $source], which is no register\
                and no cell of one input"
        }
        set hops [linsert $hops 0 [list [lindex $inputs 0] $source combinational]]
        set current [lindex $inputs 0]
    }
}

# Add up the least delay in ps along hops for a transition at their start
proc hops_delay {hops change} {
    set total 0.0
    foreach hop $hops {
        lassign $hop from to role
        set hop_edge [edge $from $to $role]
        set changes [transitions $hop_edge $change]
        if {[llength $changes] != 1} {
            error "[get_full_name $hop_edge] does not have one arc from a $change at its input"
        }
        set next [lindex $changes 0]
        set total [expr {$total + [arc_delay $hop_edge $change $next min]}]
        set change $next
    }
    return [format %.3f $total]
}

# Find the one output of a cell that is not a register or a precharged cell, such as a buffer
proc buffer_output {instance} {
    global register
    set name [get_full_name $instance]
    if {[get_property $instance ref_name] eq [dict get $register cell] || [dynamic $instance]} {
        error "$name is a register or a precharged cell, not a buffer"
    }
    set outputs [get_pins -of_objects $instance -filter "direction == output"]
    if {[llength $outputs] != 1} {
        error "$name has [llength $outputs] outputs, not one"
    }
    return [lindex $outputs 0]
}

# List the input pins with combinational arcs to an output, in name order
proc arc_inputs {output} {
    set inputs [dict create]
    foreach edge [edges_into $output combinational] {
        dict set inputs [get_full_name [$edge from_pin]] [$edge from_pin]
    }
    return [lmap name [lsort [dict keys $inputs]] {dict get $inputs $name}]
}

# Read the slowest delay in ps over the timing groups between two pins, for one input and
# one output transition, as a group without a when condition would give it
proc slowest {from to from_change to_change} {
    set delays {}
    foreach edge [edges $from $to combinational] {
        if {$to_change in [transitions $edge $from_change]} {
            lappend delays [arc_delay $edge $from_change $to_change max]
        }
    }
    if {[llength $delays] == 0} {
        error "no $from_change to $to_change arc from [get_full_name $from] to [get_full_name $to]"
    }
    return [bounds::greatest $delays]
}

# List the register data pins that an output reaches through wires and buffers, each with
# the delay to it and the transition there. A cell with no output, such as an antenna
# diode, is passed over.
proc reach {output change min_max} {
    set found {}
    foreach load [net_pins $output input] {
        set wire [arc_delay [edge $output $load wire] $change $change $min_max]
        if {[register_pin $load data]} {
            lappend found [list $load $wire $change]
            continue
        }
        set instance [$load instance]
        if {[llength [get_pins -of_objects $instance -filter "direction == output"]] == 0} {
            continue
        }
        set next [buffer_output $instance]
        set cell_edge [edge $load $next combinational]
        set changes [transitions $cell_edge $change]
        if {[llength $changes] != 1} {
            error "[get_full_name $cell_edge] does not have one arc from a $change at its input"
        }
        set next_change [lindex $changes 0]
        set delay [arc_delay $cell_edge $change $next_change $min_max]
        foreach item [reach $next $next_change $min_max] {
            lassign $item pin rest to
            lappend found [list $pin [format %.3f [expr {$wire + $delay + $rest}]] $to]
        }
    }
    return $found
}

# Find the transition of a precharged cell's output in evaluation, the one a PRE rise gives
proc evaluation_change {output} {
    set pre [pin_of [$output instance] PRE]
    set changes {}
    foreach edge [edges $pre $output combinational] {
        lappend changes {*}[transitions $edge rise]
    }
    set changes [lsort -unique $changes]
    if {[llength $changes] != 1} {
        error "a PRE rise gives {$changes} at [get_full_name $output], not one transition"
    }
    return [lindex $changes 0]
}

# Find the one input transition whose arcs to an output give a transition there
proc input_change {input output change} {
    set found {}
    foreach edge [edges $input $output combinational] {
        foreach arc [$edge timing_arcs] {
            if {[$arc to_edge_name] eq $change} {
                lappend found [$arc from_edge_name]
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        set between "[get_full_name $input] to [get_full_name $output]"
        error "{$found} from $between give a $change, not one input transition"
    }
    return [lindex $found 0]
}

# List the evaluation paths into an input pin as {start delay through}: start is the PRE pin
# of a first-level cell, delay runs from it to the input, and through lists the pins passed
proc evaluation_paths {pin change} {
    set source [driver $pin]
    set wire [arc_delay [edge $source $pin wire] $change $change max]
    set instance [$source instance]
    set paths {}

    # Follow a buffer back to its input
    if {![dynamic $instance]} {
        if {[buffer_output $instance] ne $source} {
            error "[get_full_name $source] is not the output of a buffer"
        }
        set inputs [arc_inputs $source]
        if {[llength $inputs] != 1} {
            error "[get_full_name $instance] has [llength $inputs] inputs with arcs, not one"
        }
        set input [lindex $inputs 0]
        set input_change [input_change $input $source $change]
        set delay [slowest $input $source $input_change $change]
        foreach path [evaluation_paths $input $input_change] {
            lassign $path start before through
            lappend paths [list $start [expr {$before + $delay + $wire}] [list {*}$through $pin]]
        }
        return $paths
    }

    # Follow each data input that a precharged cell drives
    if {[evaluation_change $source] ne $change} {
        error "[get_full_name $source] gives a $change at [get_full_name $pin], not its evaluation"
    }
    set inputs [arc_inputs $source]
    foreach input $inputs {
        if {[get_property $input lib_pin_name] in {PRE DIS}} {
            continue
        }
        set feed [origin $input]
        if {$feed eq "" || ![dynamic [$feed instance]]} {
            continue
        }
        set input_change [input_change $input $source $change]
        set delay [slowest $input $source $input_change $change]
        foreach path [evaluation_paths $input $input_change] {
            lassign $path start before through
            lappend paths [list $start [expr {$before + $delay + $wire}] [list {*}$through $pin]]
        }
    }

    # Start at PRE where no data input is evaluated upstream, since static inputs have
    # settled before PRE rises
    if {[llength $paths] == 0} {
        set pre [pin_of $instance PRE]
        set delay [slowest $pre $source rise $change]
        lappend paths [list $pre [expr {$delay + $wire}] [list $pin]]
    }
    return $paths
}

# Fail on a driven net the SPEF leaves out, as a SPEF from an earlier route would. OpenSTA
# times such a net with no wire and gives no warning.
proc check_parasitics {spef} {
    with_output_to_variable report {report_parasitic_annotation -report_unannotated}
    if {![regexp {Found ([0-9]+) partially unannotated drivers} $report -> partial]} {
        error "report_parasitic_annotation printed no count of partly annotated drivers"
    }
    if {$partial != 0} {
        error "[file tail $spef] covers $partial nets only in part"
    }
    set missing {}
    foreach line [split $report \n] {
        set name [string trim $line]
        if {$name eq "" || [string match Found* $name]} {
            continue
        }

        # A clock tree's load cells drive no net, so have nothing to annotate
        set pin [get_pins -quiet $name]
        if {[llength $pin] == 1 && [$pin net] eq "NULL"} {
            continue
        }
        lappend missing $name
    }
    if {[llength $missing] > 0} {
        error "[file tail $spef] has no parasitics for the nets of [llength $missing] drivers:\
            [join [lrange $missing 0 9] {, }][expr {[llength $missing] > 10 ? ", ..." : ""}]"
    }
}

proc measure {} {
    foreach {name variable} {BURAIL_STA_LIBERTY libs BURAIL_STA_NETLIST netlist
            BURAIL_STA_SPEF spef BURAIL_STA_SDC sdc} {
        set $variable [setting $name]
    }

    # Read the views
    foreach lib $libs {
        puts "sta: reading [file tail $lib]"
        read_liberty $lib
    }
    puts "sta: reading [file tail $netlist], [file tail $spef] and [file tail $sdc]"
    read_verilog $netlist
    link_design burail_block
    read_spef $spef
    check_parasitics $spef
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    if {[llength [get_clocks -quiet dis]] != 1} {
        error "[file tail $sdc] defines no clock dis"
    }
    sta::find_timing 1

    # Measure each output register against the DNOR. Take every DIS arrival from the min
    # analysis, so that the path shared from CLK to u_dis/X cancels in each difference, as
    # clock reconvergence pessimism removal would cancel it.
    set dnor [checked_cell u_dnor burail_dnor_1]
    set dis_at_dnor [dis_arrival [pin_of $dnor DIS]]
    set captures 0
    foreach output [get_pins -of_objects $dnor -filter "direction == output"] {
        set fast [dis_edge $dnor $output 1]
        set change [transitions $fast rise]
        set dnor_delay [arc_delay $fast rise $change min]
        set output_name [get_property $output lib_pin_name]
        puts "sta: u_dnor DIS to $output_name under [$fast cond], $dnor_delay ps"
        set loads [reach $output $change min]
        if {[llength $loads] == 0} {
            error "[get_full_name $output] reaches no register input"
        }
        foreach load $loads {
            lassign $load pin path pin_change
            set hold_edge [register_check $pin hold]
            set hold [arc_delay $hold_edge rise $pin_change min]
            set dis_at_register [dis_arrival [$hold_edge from_pin]]
            set name [get_full_name $pin]
            puts "capture $name $dis_at_dnor $dnor_delay $path $dis_at_register $hold"
            incr captures
        }
    }

    # Measure each select register against the multiplexers it drives
    set launches 0
    set muxes [get_cells -quiet -filter "ref_name == burail_nsddl_mux2_1" *]
    if {[llength $muxes] == 0} {
        error "the netlist has no burail_nsddl_mux2_1"
    }
    foreach mux $muxes {
        set name [get_full_name $mux]
        set dis_at_mux [dis_arrival [pin_of $mux DIS]]

        # Take the slower output's delay from the group without a when condition
        set mux_delay ""
        foreach output [get_pins -of_objects $mux -filter "direction == output"] {
            set slow [dis_edge $mux $output 0]
            set delay [arc_delay $slow rise [transitions $slow rise] max]
            if {$mux_delay eq "" || $delay > $mux_delay} {
                set mux_delay $delay
                set slowest [get_property $output lib_pin_name]
            }
        }
        puts "sta: $name DIS to $slowest without a when condition, $mux_delay ps, the slower output"

        # Trace each select input back to its register
        foreach select {S_T S_F} {
            set pin [pin_of $mux $select]
            lassign [hops $pin] q hops
            set launch_edges [edges_into $q "Reg Clk to Q"]
            if {[llength $launch_edges] != 1} {
                error "[get_full_name $q] has [llength $launch_edges] CLK-to-Q arcs, not one"
            }
            set launch_edge [lindex $launch_edges 0]
            set best ""
            foreach change [transitions $launch_edge rise] {
                set clock_to_q [arc_delay $launch_edge rise $change min]
                set wire [hops_delay $hops $change]
                if {$best eq "" || $clock_to_q + $wire < [lindex $best 0] + [lindex $best 1]} {
                    set best [list $clock_to_q $wire]
                }
            }
            set dis_at_register [dis_arrival [$launch_edge from_pin]]
            set register [get_full_name [$q instance]]
            puts "launch $register $name/$select $dis_at_register [join $best] $dis_at_mux $mux_delay"
            incr launches
        }
    }
    # Measure each evaluation path from PRE to an output register, against the DIS rise one
    # CLK period after the PRE rise
    set masters [get_clocks -quiet -filter "is_generated == 0" *]
    if {[llength $masters] != 1 || [llength [get_clocks -quiet pre]] != 1} {
        error "[file tail $sdc] does not define one master clock and a clock pre"
    }
    set period [format %.3f [expr {[[lindex $masters 0] period] * 1e12}]]
    set pre_rise [lindex [rises pre] 0]
    set capture_rise [bounds::following [rises dis] $pre_rise]
    if {abs($capture_rise - $pre_rise - $period) > 0.01} {
        error "DIS does not rise one CLK period ($period ps) after PRE rises at $pre_rise ps"
    }
    puts "sta: PRE rises at $pre_rise ps and DIS captures at $capture_rise ps"
    set evaluations 0
    foreach output [get_pins -of_objects $dnor -filter "direction == output"] {
        foreach load [reach $output [evaluation_change $output] max] {
            lassign $load pin - pin_change
            set setup_edge [register_check $pin setup]
            set setup [arc_delay $setup_edge rise $pin_change max]
            set dis_latency [format %.3f [expr {[dis_arrival [$setup_edge from_pin]] - $capture_rise}]]
            set name [get_full_name $pin]
            foreach path [evaluation_paths $pin $pin_change] {
                lassign $path start delay through
                set pre_latency [format %.3f [expr {[clock_arrival $start pre max] - $pre_rise}]]
                set start [get_full_name $start]
                set through [lmap pin $through {get_full_name $pin}]
                puts "sta: $name from $start through [join $through {, }]"
                puts [format "evaluation %s %s %s %s %.3f %s %s" $name $start $period \
                    $pre_latency $delay $dis_latency $setup]
                incr evaluations
            }
        }
    }
    if {$evaluations == 0} {
        error "no evaluation path reaches an output register"
    }
    puts "end capture $captures launch $launches evaluation $evaluations"
}

# In tclsh

proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

proc main {argv} {
    global root script usage env

    # Read the options
    if {[llength $argv] % 2 != 0} {
        fail $usage
    }
    set corner ""
    set block [file join $root build block]
    set extracted [file join $root build extracted]
    foreach {option value} $argv {
        switch -- $option {
            -corner { set corner $value }
            -block { set block [file normalize $value] }
            -extracted { set extracted [file normalize $value] }
            default { fail "unknown option \"$option\"\n$usage" }
        }
    }
    if {$corner eq "" && [info exists env(SIGNOFF_CORNER)]} {
        set corner $env(SIGNOFF_CORNER)
    }
    if {$corner eq ""} {
        fail "-corner is required, or SIGNOFF_CORNER in the environment\n$usage"
    }

    # Check the views
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set libs [list \
        [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib] \
        [file join $root lib burail__$corner.lib]]
    set views [dict create netlist 6_final.v spef 6_final.spef sdc 6_final.sdc]
    dict for {key file} $views {
        dict set views $key [file join $block $file]
    }
    foreach file [list {*}$libs {*}[dict values $views]] {
        if {![file isfile $file] || ![file readable $file]} {
            fail "cannot read $file"
        }
    }
    if {[auto_execok sta] eq ""} {
        fail "sta is not on PATH"
    }

    # Under signoff, hold the cell's fresh extraction to the netlist that make lib
    # characterised, because the figures come from that Liberty and not from a simulation
    if {[info exists env(SIGNOFF_NETLIST)]} {
        if {[catch {
            set channel [open $env(SIGNOFF_NETLIST)]
            set text [read $channel]
            close $channel
            netlist::same $text $extracted
        } names]} {
            fail "signoff's netlist: $names"
        }
        puts "sta: [join $names {, }] from signoff is the netlist in $extracted"
    }

    # Run OpenSTA and read its rows
    set env(BURAIL_STA_LIBERTY) $libs
    set env(BURAIL_STA_NETLIST) [dict get $views netlist]
    set env(BURAIL_STA_SPEF) [dict get $views spef]
    set env(BURAIL_STA_SDC) [dict get $views sdc]
    puts "sta: OpenSTA on $block at $corner"
    flush stdout
    # Print OpenSTA's own lines as they come, and keep the rows for the figures
    if {[catch {command::run [list sta -no_init -no_splash -exit $script] "" {^(capture|launch|evaluation|end) }} lines]} {
        fail "OpenSTA: $lines"
    }
    set text [join $lines \n]\n
    if {[catch {bounds::parse $text} rows]} {
        fail $rows
    }

    # Print the capture figures
    puts "capture at $corner, ps"
    puts [format "  %-16s %12s %11s %8s %16s %8s %9s" register dis_at_dnor dnor_delay path \
        dis_at_register hold slack]
    set least ""
    foreach row [dict get $rows capture] {
        lassign $row register figures
        set slack [bounds::capture_slack $figures]
        puts [format "  %-16s %12s %11s %8s %16s %8s %9.3f" $register {*}$figures $slack]
        if {$least eq "" || $slack < $least} {
            set least $slack
            set worst $register
        }
    }
    set capture [bounds::capture [lmap row [dict get $rows capture] {lindex $row 1}]]
    puts "  least at $worst"

    # Print the launch figures
    puts "launch at $corner, ps"
    puts [format "  %-16s %-20s %16s %10s %7s %11s %9s %9s" register pin dis_at_register \
        clock_to_q wire dis_at_mux mux_delay slack]
    set least ""
    foreach row [dict get $rows launch] {
        lassign $row register pin figures
        set slack [bounds::launch_slack $figures]
        puts [format "  %-16s %-20s %16s %10s %7s %11s %9s %9.3f" $register $pin {*}$figures $slack]
        if {$least eq "" || $slack < $least} {
            set least $slack
            set worst "$register to $pin"
        }
    }
    set launch [bounds::launch [lmap row [dict get $rows launch] {lindex $row 2}]]
    puts "  least at $worst"

    # Print the evaluation figures
    puts "evaluation at $corner, ps"
    puts [format "  %-10s %-24s %9s %12s %9s %12s %8s %9s" register start period pre_latency \
        path dis_latency setup slack]
    set least ""
    foreach row [dict get $rows evaluation] {
        lassign $row register start figures
        set slack [bounds::evaluation_slack $figures]
        puts [format "  %-10s %-24s %9s %12s %9s %12s %8s %9.3f" $register $start {*}$figures $slack]
        if {$least eq "" || $slack < $least} {
            set least $slack
            set worst "$register from $start"
        }
    }
    set evaluation [bounds::evaluation [lmap row [dict get $rows evaluation] {lindex $row 2}]]
    puts "  least at $worst"

    puts [format "capture_slack_ps = %.3f" $capture]
    puts [format "launch_slack_ps = %.3f" $launch]
    puts [format "evaluation_slack_ps = %.3f" $evaluation]
}

if {[namespace exists ::sta]} {
    measure
} else {
    main $argv
}
