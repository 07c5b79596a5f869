# burail package index
package ifneeded burail 0.1 [list source [file join $dir burail.tcl]]
