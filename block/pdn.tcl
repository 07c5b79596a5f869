# Power grid of burail_block

# Take the double-height rows out while pdngen makes the platform's grid; post_pdn.tcl puts
# them back. Followpins come from the rows, and pdngen gives a double row the rails of a
# single one, power at one edge and ground at the other, where the burail cells have VGND at
# both edges and VPWR in the middle. The unithd rows under them carry the right rails.
set block [ord::get_db_block]
set ::burail_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] ne "burail_dbl"} continue
    lassign [$row getOrigin] x y
    lappend ::burail_rows [list [$row getName] [$row getSite] $x $y [$row getOrient] \
        [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
if {[llength $::burail_rows] == 0} {
    error "pdn.tcl: the floorplan has no burail_dbl rows"
}

source $::env(PLATFORM_DIR)/pdn.tcl
