# Rows after the power grid

# Put back the double-height rows that pdn.tcl took out
set block [ord::get_db_block]
foreach row $::burail_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "post_pdn.tcl: [llength $::burail_rows] burail_dbl rows put back"
