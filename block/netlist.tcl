# Subcircuits of a SPICE netlist

namespace eval netlist {}

# Read a netlist's subcircuits into a dict of name and body, with comments, blank lines and
# spacing taken out and continuation lines joined
proc netlist::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }

    set found [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit $name has no .ends before .subckt [lindex $words 1]"
            }
            set name [lindex $words 1]
            if {[dict exists $found $name]} {
                error "subcircuit $name is defined twice"
            }
            set body [list [join $words]]
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            dict set found $name $body
            set name ""
        } elseif {$name ne ""} {
            lappend body [join $words]
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $found
}

# Check that every subcircuit of a netlist is the one in its own file in a folder, as
# written for the characteriser, and return their names
proc netlist::same {text folder} {
    set given [subcircuits $text]
    if {[dict size $given] == 0} {
        error "the netlist holds no subcircuit"
    }
    dict for {name body} $given {
        set file [file join $folder $name.spice]
        if {![file isfile $file] || ![file readable $file]} {
            error "cannot read $file"
        }
        set channel [open $file]
        set ours [subcircuits [read $channel]]
        close $channel
        if {![dict exists $ours $name]} {
            error "$file does not define $name"
        }
        if {[dict get $ours $name] ne $body} {
            error "$name differs from $file, from which the Liberty was characterised"
        }
    }
    return [dict keys $given]
}
