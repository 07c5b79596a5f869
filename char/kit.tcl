# Flip-flop figures beside the kit's Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here specify.tcl]

namespace eval kit {
    variable cell sky130_fd_sc_hd__dfxtp_1
}

# Group of one cell from a Liberty file, as a parsed tree; only that cell's text is parsed
proc kit::cell_tree {file cell} {
    set text [specify::Read $file "Liberty file"]
    set start -1
    foreach form [list "cell (\"$cell\")" "cell ($cell)"] {
        if {[set start [string first $form $text]] >= 0} break
    }
    if {$start < 0} {
        error "$file holds no cell $cell"
    }
    set stop [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$stop < 0} {
        set stop [string last "\n\}" $text]
    }
    set tree [specify::parse "library (part) \{\n[string range $text $start $stop]\n\}" $file]
    set library [dict get [lindex [specify::Children $tree group library] 0] body]
    set cells [specify::Children $library group cell]
    if {[llength $cells] != 1} {
        error "$file: the text of cell $cell does not parse as one cell group"
    }
    return [dict get [lindex $cells 0] body]
}

# Figures of a flip-flop cell group: a dict of {figure pin edge} to a table dict of index_1,
# index_2 and values, where a scalar has neither index. Figures are delay and slew of each
# output, setup and hold of each data pin, pulse of the clock, and capacitance of every input.
proc kit::figures {body} {
    set result {}
    foreach pin [specify::Children $body group pin] {
        set name [string trim [lindex [dict get $pin args] 0] \"]
        set pin_body [dict get $pin body]
        set capacitance [specify::Attribute $pin_body capacitance]
        if {$capacitance ne ""} {
            dict set result [list capacitance $name] [dict create values [list [list $capacitance]]]
        }
        foreach timing [specify::Children $pin_body group timing] {
            set timing_body [dict get $timing body]
            set type [string trim [specify::Attribute $timing_body timing_type] \"]
            switch -- $type {
                rising_edge {set groups {cell_rise delay rise cell_fall delay fall rise_transition slew rise fall_transition slew fall}}
                setup_rising {set groups {rise_constraint setup rise fall_constraint setup fall}}
                hold_rising {set groups {rise_constraint hold rise fall_constraint hold fall}}
                min_pulse_width {set groups {rise_constraint pulse high fall_constraint pulse low}}
                default {continue}
            }
            foreach {group figure edge} $groups {
                set found [specify::Children $timing_body group $group]
                if {[llength $found] == 0} {
                    error "pin $name, $type: no $group"
                }
                set table {}
                foreach key {index_1 index_2} {
                    set items [specify::Children [dict get [lindex $found 0] body] complex $key]
                    if {[llength $items]} {
                        dict set table $key [specify::Items {*}[dict get [lindex $items 0] args]]
                    }
                }
                set values [specify::Children [dict get [lindex $found 0] body] complex values]
                dict set table values [lmap row [dict get [lindex $values 0] args] {specify::Items $row}]
                dict set result [list $figure $name $edge] $table
            }
        }
    }
    dict set result leakage [dict create values [list [list [specify::Attribute $body cell_leakage_power]]]]
    return $result
}

# Position of a value along an index: the two neighbouring points and the share of the way
# from the first to the second, matched within 0.1% where the index holds the value
proc kit::Locate {items wanted} {
    set i 0
    foreach item $items {
        if {abs($item - $wanted) <= 1e-3 * abs($wanted)} {
            return [list $i $i 0.0]
        }
        incr i
    }
    for {set i 1} {$i < [llength $items]} {incr i} {
        set low [lindex $items [expr {$i - 1}]]
        set high [lindex $items $i]
        if {$wanted > $low && $wanted < $high} {
            return [list [expr {$i - 1}] $i [expr {($wanted - $low) / ($high - $low)}]]
        }
    }
    error "$wanted lies outside the index $items"
}

# True when a table holds a point at index values, so no interpolation is needed
proc kit::exact {table args} {
    foreach key {index_1 index_2} wanted $args {
        if {$wanted eq "" || ![dict exists $table $key]} continue
        lassign [kit::Locate [dict get $table $key] $wanted] first second
        if {$first != $second} {
            return 0
        }
    }
    return 1
}

# Value of a table at index values, straight-line between the neighbouring points where the
# table holds no such point; a scalar ignores them
proc kit::at {table args} {
    set values [dict get $table values]
    if {![dict exists $table index_1]} {
        return [lindex $values 0 0]
    }
    lassign [kit::Locate [dict get $table index_1] [lindex $args 0]] r1 r2 rs
    if {![dict exists $table index_2]} {
        set row [expr {[llength $values] == 1 ? [lindex $values 0] : [lmap row $values {lindex $row 0}]}]
        return [expr {[lindex $row $r1] + $rs * ([lindex $row $r2] - [lindex $row $r1])}]
    }
    lassign [kit::Locate [dict get $table index_2] [lindex $args 1]] c1 c2 cs
    set a [expr {[lindex $values $r1 $c1] + $cs * ([lindex $values $r1 $c2] - [lindex $values $r1 $c1])}]
    set b [expr {[lindex $values $r2 $c1] + $cs * ([lindex $values $r2 $c2] - [lindex $values $r2 $c1])}]
    return [expr {$a + $rs * ($b - $a)}]
}

# Rows of the comparison: {corner figure point ours kit unit}
proc kit::rows {corner ours theirs} {
    variable cell
    set loads [dict get [char::cell $cell] loads]
    set rows {}
    foreach figure {delay slew} {
        foreach edge {rise fall} {
            foreach slew {0.01 1.5} {
                foreach load [list [lindex $loads 0] [lindex $loads 3] [lindex $loads end]] {
                    set key [list $figure Q $edge]
                    set point "CLK $slew ns, $load pF"
                    if {![kit::exact [dict get $theirs $key] $slew $load]} {
                        append point " *"
                    }
                    lappend rows [list $corner "CLK to Q $figure, Q $edge" $point \
                        [kit::at [dict get $ours $key] $slew $load] [kit::at [dict get $theirs $key] $slew $load] ns]
                }
            }
        }
    }
    foreach figure {setup hold} {
        foreach edge {rise fall} {
            foreach clock $char::constraint_slews {
                foreach data $char::constraint_slews {
                    set key [list $figure D $edge]
                    lappend rows [list $corner "$figure, D $edge" "CLK $clock ns, D $data ns" \
                        [kit::at [dict get $ours $key] $clock $data] [kit::at [dict get $theirs $key] $clock $data] ns]
                }
            }
        }
    }
    foreach edge {high low} {
        set slew [lindex $char::constraint_slews 0]
        lappend rows [list $corner "least CLK pulse, $edge" "CLK $slew ns" \
            [kit::at [dict get $ours [list pulse CLK $edge]] $slew] \
            [kit::at [dict get $theirs [list pulse CLK $edge]] $slew] ns]
    }
    foreach pin {CLK D} {
        lappend rows [list $corner "capacitance, $pin" "" [kit::at [dict get $ours [list capacitance $pin]]] \
            [kit::at [dict get $theirs [list capacitance $pin]]] pF]
    }
    lappend rows [list $corner "cell leakage" "mean of states" [kit::at [dict get $ours leakage]] \
        [kit::at [dict get $theirs leakage]] nW]
    return $rows
}

# Print rows as a table with the difference in ps for times and in % otherwise
proc kit::print {rows} {
    puts [format "%-13s %-28s %-26s %10s %10s %10s" corner figure point burail kit difference]
    foreach row $rows {
        lassign $row corner figure point ours theirs unit
        if {$unit eq "ns"} {
            set difference [format "%+.1f ps" [expr {($ours - $theirs) * 1e3}]]
            set ours [format %.4f $ours]
            set theirs [format %.4f $theirs]
        } else {
            set difference [format "%+.0f %%" [expr {100.0 * ($ours - $theirs) / $theirs}]]
            set ours [format %.4g $ours]
            set theirs [format %.4g $theirs]
        }
        puts [format "%-13s %-28s %-26s %10s %10s %10s" $corner $figure $point $ours $theirs $difference]
    }
}

# Simulate the cell again at each setup, hold and pulse width found, and 30% short of it, and
# print whether the capture works and whether Q still ends at the captured level
proc kit::recheck {corners netlist work jobs} {
    variable cell
    set talks {}
    set keys {}
    foreach corner $corners {
        foreach session [char::sessions_of $cell] {
            set name [dict get $session name]
            set folder [file join $work $corner $cell [string map {" " _} $name]]
            set values [char::Load [file join $folder values.tcl] "$cell $name $corner"]
            set key "recheck $corner $name"
            char::recheck_start $key $cell $corner $netlist $session $values
            set folder [file join $work $corner $cell [string map {" " _} $name]_recheck]
            char::Write [file join $folder deck.sp] [char::search_deck $cell $corner $netlist "$name again"]
            lappend talks [list "$cell $name $corner again" $folder [file join $folder deck.sp] \
                [list char::search_next $key]]
            lappend keys [list $key $corner $session $values]
        }
    }
    char::converse $talks $jobs

    puts [format "%-13s %-16s %-34s %9s %6s %9s %9s %9s" corner table point value works short disturbed "Q wrong"]
    set count 0
    set missed 0
    foreach item $keys {
        lassign $item key corner session values
        lassign [char::recheck_outcomes $key] at short
        foreach search [dict get $session searches] value $values here $at there $short {
            set point [char::Where $search]
            set disturbed [expr {![lindex $there 0]}]
            puts [format "%-13s %-16s %-34s %9.4f %6s %9.4f %9s %9s" $corner [dict get $session name] $point \
                $value [expr {[lindex $here 0] ? "yes" : "NO"}] [expr {$value - 0.3 * abs($value)}] \
                [expr {$disturbed ? "yes" : "NO"}] [expr {[lindex $there 1] ? "no" : "yes"}]]
            incr count
            if {![lindex $here 0] || !$disturbed} {
                incr missed
            }
        }
    }
    puts "$count values simulated again: $missed do not work at the value or are not disturbed 30% short of it"
}

# Characterise the kit register and print it beside the kit's Liberty
proc kit::main {arguments} {
    variable cell
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set defaults [list -jobs [char::cores] -corners [dict keys $char::corners] -extracted build/kit \
        -work build/kit/char -out build/kit -simulate 1 \
        -lef [file join $root sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] \
        -kit [file join $root sky130A libs.ref sky130_fd_sc_hd lib] -recheck 1]
    set options [burail::Options kit.tcl $defaults $arguments]
    set netlist [file join [dict get $options -extracted] $cell.spice]
    if {![file readable $netlist]} {
        error "$cell: netlist $netlist is missing; run signoff extract signoff/burail.toml $cell --to [dict get $options -extracted]"
    }

    # Characterise the kit register with the project's own decks
    set start [clock seconds]
    set files [char::main [list -jobs [dict get $options -jobs] -corners [dict get $options -corners] \
        -cells $cell -extracted [dict get $options -extracted] -lef [dict get $options -lef] \
        -out [dict get $options -out] -work [dict get $options -work] \
        -simulate [dict get $options -simulate] -name dfxtp_check]]
    puts "kit: characterised in [expr {[clock seconds] - $start}] s with [dict get $options -jobs] workers"

    # Compare with the kit's Liberty
    set rows {}
    foreach corner [dict get $options -corners] file $files {
        set kit_file [file join [dict get $options -kit] sky130_fd_sc_hd__$corner.lib]
        if {[catch {kit::figures [kit::cell_tree $file $cell]} ours]} {
            error "$file: $ours"
        }
        if {[catch {kit::figures [kit::cell_tree $kit_file $cell]} theirs]} {
            error "$kit_file: $theirs"
        }
        lappend rows {*}[kit::rows $corner $ours $theirs]
    }
    kit::print $rows
    puts "* the kit's table holds no such load, and its value is a straight line between its neighbours"

    # Each constraint again, at its value and 30% short of it
    if {[dict get $options -recheck]} {
        set start [clock seconds]
        kit::recheck [dict get $options -corners] $netlist [dict get $options -work] [dict get $options -jobs]
        puts "kit: simulated again in [expr {[clock seconds] - $start}] s"
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit::main $argv} message]} {
        puts stderr "kit: $message"
        exit 1
    }
}
