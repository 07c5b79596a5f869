# Block simulation in Icarus Verilog

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block command.tcl]
set usage "usage: tclsh block/sim.tcl -netlist FILE ?-name NAME? ?-cycles N?"

proc fail {message} {
    puts stderr "sim: $message"
    exit 1
}

# Which of the kit cells, the burail cells and the block itself carry power pins
proc power_pins {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {//[^\n]*} $text "" text
    set found [dict create kit 0 cells 0 block 0]
    if {[regexp {\m(input|inout)\s+(wire\s+)?VPWR\M} $text]} {
        dict set found block 1
    }
    foreach statement [split $text ";"] {
        if {[regexp {^\s*(sky130_fd_sc_hd__|burail_)\w+\s.*\.VPWR\s*\(} $statement -> prefix]} {
            dict set found [expr {$prefix eq "burail_" ? "cells" : "kit"}] 1
        }
    }
    return $found
}

# Write a one-line source that turns the power pins of the models after it on or off
proc power_switch {file on} {
    set channel [open $file w]
    puts $channel [expr {$on ? "`define USE_POWER_PINS" : "`undef USE_POWER_PINS"}]
    close $channel
    return [file join [pwd] $file]
}

# Read the options
if {[llength $argv] % 2 != 0} {
    fail $usage
}
set netlist ""
set name ""
set cycles ""
foreach {option value} $argv {
    switch -- $option {
        -netlist { set netlist $value }
        -name { set name $value }
        -cycles { set cycles $value }
        default { fail "unknown option \"$option\"\n$usage" }
    }
}
if {$netlist eq ""} {
    fail "-netlist is required\n$usage"
}
if {$cycles ne "" && !([string is integer -strict $cycles] && $cycles > 0)} {
    fail "-cycles wants a positive integer, not \"$cycles\""
}
if {$name eq ""} {
    set name [file rootname [file tail $netlist]]
}

# Keep the name to one plain folder, since that folder is wiped
if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
    fail "-name \"$name\" is not a plain folder name"
}

# Check the sources
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set netlist [file normalize $netlist]
set kit_models [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
set cell_models [lmap cell {burail_dnor_1 burail_nsddl_mux2_1 burail_drtspc_dff_1 burail_phasegen_1} {file join $root verilog $cell.v}]
set bench [file join $root block burail_block_tb.v]
foreach file [list $netlist {*}$kit_models {*}$cell_models $bench] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Read the netlist's power pins
set channel [open $netlist r]
set text [read $channel]
close $channel
if {![regexp {\mmodule\s+burail_block\M} $text]} {
    fail "$netlist has no module burail_block"
}
set pins [power_pins $text]

# Make the run folder fresh
set run [file join $root build sim $name]
file delete -force $run
file mkdir $run
cd $run

# Order the sources. Icarus keeps a define from one file to the next, so a one-line file
# ahead of each group of models turns USE_POWER_PINS on or off for that group alone.
set sources [list [power_switch kit_power.v [dict get $pins kit]] {*}$kit_models]
lappend sources [power_switch cell_power.v [dict get $pins cells]] {*}$cell_models $bench $netlist

# Compile with the cells' specify delays. Without them the DNOR pair discharges on DIS in
# zero time, and behind a clock buffer on DIS the output register captures the discharge.
set compile [list iverilog -gspecify -DFUNCTIONAL -DUNIT_DELAY=#0 -s burail_block_tb -o sim.vvp]
if {[dict get $pins block]} {
    lappend compile -DBLOCK_POWER_PINS
}
set powered {}
foreach {key label} {kit "kit cells" cells "burail cells" block "the block"} {
    if {[dict get $pins $key]} {
        lappend powered $label
    }
}
puts "sim: compiling [file tail $netlist] into [file join build sim $name]"
puts "sim: power pins on [expr {[llength $powered] ? [join $powered {, }] : {no cell}}]"
flush stdout
if {[catch {command::run [list {*}$compile {*}$sources] compile.log} message]} {
    fail "compile failed: $message"
}

# Simulate
set simulate [list vvp -n sim.vvp]
if {$cycles ne ""} {
    lappend simulate +cycles=$cycles
}
puts "sim: running [join $simulate]"
flush stdout
if {[catch {command::run $simulate sim.log} lines]} {
    fail "simulation failed: $lines"
}

# Judge the summary line
set last ""
foreach line $lines {
    if {[string trim $line] ne ""} {
        set last [string trim $line]
    }
}
if {![regexp {^([0-9]+) passed, ([0-9]+) failed$} $last -> passed failed]} {
    fail "no summary line at the end of the simulation"
}
if {$failed > 0} {
    fail "$name: $failed failed"
}
if {$passed == 0} {
    fail "$name: nothing passed"
}
puts "sim: $name passed"
