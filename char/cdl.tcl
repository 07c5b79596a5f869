# CDL from the schematics

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require burail

namespace eval cdl {
    # Models a schematic may name, and the kit's CDL name of each
    variable models {
        sky130_fd_pr__nfet_01v8 nfet_01v8
        sky130_fd_pr__pfet_01v8 pfet_01v8
        sky130_fd_pr__pfet_01v8_hvt pfet_01v8_hvt
    }

    # PININFO letter of a LEF direction. Supply and body pins are inputs, as in sky130_fd_sc_hd.
    variable directions {INPUT I OUTPUT O INOUT B}
}

proc cdl::Read {file what} {
    if {![file readable $file]} {
        error "no $what $file"
    }
    set in [open $file]
    set text [read $in]
    close $in
    return $text
}

# Lines of a SPICE text with continuations joined and comments dropped
proc cdl::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "a continuation line with nothing before it: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# A length in um: a plain positive decimal
proc cdl::Size {cell device name value} {
    if {![regexp {^([0-9]+[.]?[0-9]*|[.][0-9]+)$} $value] || $value <= 0} {
        error "$cell: device $device has $name=$value, not a length in um"
    }
    return $value
}

# Ports and devices of one cell's schematic. Each device is {name nodes model w l m}, with
# the model as the schematic names it.
proc cdl::schematic {file cell} {
    variable models
    set ports {}
    set devices {}
    set state before
    foreach line [Lines [Read $file "schematic of $cell"]] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        switch -- $state {
            before {
                if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
                    set ports [lrange $words 2 end]
                    if {[llength $ports] != [llength [lsort -unique $ports]]} {
                        error "$cell: a port is named twice on the .subckt line of $file"
                    }
                    set state inside
                    continue
                }
                error "$cell: $file has \"$line\" before .subckt $cell"
            }
            inside {
                if {$key eq ".ends"} {
                    set state after
                    continue
                }
                if {[string index $key 0] ne "x"} {
                    error "$cell: $file has \"$line\", which is not a device of the kit's models"
                }
                set first [lsearch -glob $words *=*]
                if {$first < 0} {set first [llength $words]}
                if {$first != 6} {
                    error "$cell: device [lindex $words 0] has [expr {$first - 1}] words before its parameters, not four nodes and a model"
                }
                set name [lindex $words 0]
                set model [lindex $words 5]
                if {![dict exists $models $model]} {
                    error "$cell: device $name is of the unknown model $model; expected one of [join [dict keys $models] {, }]"
                }
                set params {}
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([a-z]+)=(\S+)$} [string tolower $word] -> param value]} {
                        error "$cell: device $name has \"$word\", not a parameter"
                    }
                    if {$param ni {w l m}} {
                        error "$cell: device $name has the parameter $param; only w, l and m are written"
                    }
                    if {[dict exists $params $param]} {
                        error "$cell: device $name gives $param twice"
                    }
                    dict set params $param $value
                }
                foreach param {w l} {
                    if {![dict exists $params $param]} {
                        error "$cell: device $name has no $param"
                    }
                    Size $cell $name $param [dict get $params $param]
                }
                set count 1
                if {[dict exists $params m]} {
                    set count [dict get $params m]
                    if {![regexp {^[1-9][0-9]*$} $count]} {
                        error "$cell: device $name has m=$count, not a positive integer"
                    }
                }
                lappend devices [list [string range $name 1 end] [lrange $words 1 4] $model \
                    [dict get $params w] [dict get $params l] $count]
            }
            after {
                error "$cell: $file has \"$line\" after .ends"
            }
        }
    }
    if {$state eq "before"} {
        error "$cell: $file holds no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "$cell: $file has no .ends for .subckt $cell"
    }
    if {[llength $devices] == 0} {
        error "$cell: $file holds no device"
    }
    set names [lmap device $devices {lindex $device 0}]
    if {[llength $names] != [llength [lsort -unique $names]]} {
        error "$cell: a device is named twice in $file"
    }
    return [list $ports $devices]
}

# Pins of a cell's LEF macro in the order it gives them, each {name direction use}
proc cdl::pins {file cell} {
    set pins {}
    set macro 0
    set pin ""
    foreach line [split [Read $file "LEF of $cell"] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {set macro [expr {[lindex $words 1] eq $cell}]}
            PIN {
                if {$macro} {
                    set pin [lindex $words 1]
                    dict set pins $pin {direction "" use SIGNAL}
                }
            }
            DIRECTION {
                if {$macro && $pin ne ""} {dict set pins $pin direction [lindex $words 1]}
            }
            USE {
                if {$macro && $pin ne ""} {dict set pins $pin use [lindex $words 1]}
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {set pin ""}
            }
        }
    }
    if {[dict size $pins] == 0} {
        error "$cell: $file holds no pin of MACRO $cell"
    }
    return $pins
}

# One cell in the kit's CDL form
proc cdl::cell {cell schematic lef} {
    variable models
    variable directions
    lassign [schematic $schematic $cell] ports devices
    set pins [pins $lef $cell]

    # Ports: the LEF's order, and the same set as the schematic
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "$cell: port $port of the schematic is not a pin of $lef"
        }
    }
    set info {}
    dict for {pin about} $pins {
        if {$pin ni $ports} {
            error "$cell: pin $pin of the LEF is missing from the ports of $schematic"
        }
        set use [dict get $about use]
        set direction [dict get $about direction]
        if {$use in {POWER GROUND}} {
            set letter I
        } elseif {[dict exists $directions $direction]} {
            set letter [dict get $directions $direction]
        } else {
            error "$cell: pin $pin has the direction \"$direction\" in $lef"
        }
        lappend info $pin:$letter
    }

    set lines [list ".SUBCKT $cell [join [dict keys $pins]]" "*.PININFO [join $info]"]
    foreach device $devices {
        lassign $device name nodes model w l count
        lappend lines "M$name [join $nodes] [dict get $models $model] m=$count w=$w l=$l mult=1"
    }
    lappend lines ".ENDS $cell"
    return [join $lines \n]
}

# Write a CDL file of the named cells, or of every schematic in the folder
proc cdl::main {arguments} {
    set options [burail::Options cdl.tcl {-schematics cells -lef build/lef -out build/cdl/burail.cdl -cells {}} \
        $arguments]
    set folder [dict get $options -schematics]
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        set cells [lmap file [lsort [glob -nocomplain -directory $folder burail_*.spice]] {
            file rootname [file tail $file]
        }]
    }
    if {[llength $cells] == 0} {
        error "no schematic burail_*.spice in $folder"
    }

    # Make every cell before writing, so a bad schematic leaves no file
    set blocks {}
    foreach cell $cells {
        lappend blocks [cdl::cell $cell [file join $folder $cell.spice] \
            [file join [dict get $options -lef] $cell.lef]]
        puts "cdl: $cell"
    }
    set file [dict get $options -out]
    file mkdir [file dirname $file]
    set out [open $file w]
    fconfigure $out -translation lf
    puts $out "* burail cells in CDL, written by char/cdl.tcl from their schematics in the pin order of their LEF\n"
    puts $out [join $blocks \n\n]
    close $out
    puts "wrote $file"
    return $file
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cdl::main $argv} message]} {
        puts stderr "cdl: $message"
        exit 1
    }
}
