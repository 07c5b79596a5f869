# Capture and launch bounds of the routed block

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file normalize [info script]]
source [file join $root block bounds.tcl]
source [file join $root block command.tcl]
set usage "usage: tclsh block/sta.tcl -corner CORNER ?-block FOLDER?"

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

# Find the early rising DIS arrival at a pin, in ps
proc dis_arrival {pin} {
    set clocks [lmap clock [get_property $pin clocks] {get_property $clock name}]
    if {$clocks ne "dis"} {
        error "[get_full_name $pin] is reached by clocks {$clocks}, not by dis alone"
    }
    set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise min]
    if {$path eq "NULL"} {
        error "no rising DIS arrival at [get_full_name $pin]"
    }
    return [format %.3f [expr {[$path arrival] * 1e12}]]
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
        set registers 0
        foreach load [net_pins $output input] {
            set holds [edges_into $load hold]
            if {[llength $holds] == 0} {
                continue
            }
            if {[llength $holds] != 1} {
                error "[get_full_name $load] has [llength $holds] hold checks, not one"
            }
            set hold_edge [lindex $holds 0]
            set wire [arc_delay [edge $output $load wire] $change $change min]
            set hold [arc_delay $hold_edge rise $change min]
            set dis_at_register [dis_arrival [$hold_edge from_pin]]
            set register [get_full_name [$load instance]]
            puts "capture $register $dis_at_dnor $dnor_delay $wire $dis_at_register $hold"
            incr registers
            incr captures
        }
        if {$registers == 0} {
            error "[get_full_name $output] drives no register input directly"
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
            set drivers [net_pins $pin output]
            if {[llength $drivers] != 1} {
                error "$name/$select has [llength $drivers] driving pins, not one"
            }
            set q [lindex $drivers 0]
            set launch_edges [edges_into $q "Reg Clk to Q"]
            if {[llength $launch_edges] != 1} {
                error "$name/$select is driven by [get_full_name $q], not straight from a register"
            }
            set launch_edge [lindex $launch_edges 0]
            set wire_edge [edge $q $pin wire]
            set best ""
            foreach change [transitions $launch_edge rise] {
                set clock_to_q [arc_delay $launch_edge rise $change min]
                set wire [arc_delay $wire_edge $change $change min]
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
    puts "end capture $captures launch $launches"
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
    foreach {option value} $argv {
        switch -- $option {
            -corner { set corner $value }
            -block { set block [file normalize $value] }
            default { fail "unknown option \"$option\"\n$usage" }
        }
    }
    if {$corner eq ""} {
        fail "-corner is required\n$usage"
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

    # Run OpenSTA and read its rows
    set env(BURAIL_STA_LIBERTY) $libs
    set env(BURAIL_STA_NETLIST) [dict get $views netlist]
    set env(BURAIL_STA_SPEF) [dict get $views spef]
    set env(BURAIL_STA_SDC) [dict get $views sdc]
    puts "sta: OpenSTA on $block at $corner"
    flush stdout
    # Print OpenSTA's own lines as they come, and keep the rows for the figures
    if {[catch {command::run [list sta -no_init -no_splash -exit $script] "" {^(capture|launch|end) }} lines]} {
        fail "OpenSTA: $lines"
    }
    set text [join $lines \n]\n
    if {[catch {bounds::parse $text} rows]} {
        fail $rows
    }

    # Print the capture figures
    puts "capture at $corner, ps"
    puts [format "  %-16s %12s %11s %8s %16s %8s %9s" register dis_at_dnor dnor_delay wire \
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

    puts [format "capture_slack_ps = %.3f" $capture]
    puts [format "launch_slack_ps = %.3f" $launch]
}

if {[namespace exists ::sta]} {
    measure
} else {
    main $argv
}
