# Instances kept through placement

# Keep the hold buffers on the DNOR outputs, which global placement would otherwise remove
# with the buffers of synthesis. This runs after the power grid because global_connect
# passes over an instance marked dont_touch and would leave its supply pins open.
set held [get_cells -quiet {u_hold_t u_hold_f}]
if {[llength $held] != 2} {
    error "pre_place.tcl: the netlist has [llength $held] of the hold buffers u_hold_t and u_hold_f"
}
set_dont_touch $held
puts "pre_place.tcl: u_hold_t and u_hold_f kept from buffer removal"
