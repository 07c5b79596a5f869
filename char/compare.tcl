# Liberty against Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here specify.tcl]

namespace eval compare {
    # Kinds of figure, by the Liberty name that holds them
    variable kinds {
        cell_rise delay cell_fall delay
        rise_transition slew fall_transition slew
        rise_power energy fall_power energy power energy
        rise_constraint constraint fall_constraint constraint
        capacitance capacitance rise_capacitance capacitance fall_capacitance capacitance
        value leakage cell_leakage_power leakage
    }

    # Kinds given in the library's time unit, whose limit has an absolute floor
    variable times {delay slew constraint}
}

# Every figure of a Liberty file as a dict of key to value. A key names the cell, the pin,
# the group's related pin, timing type and when condition, the attribute and, in a table,
# the point as row and column; so a key means the same figure in two files of one library.
proc compare::figures {file} {
    variable kinds
    set library [specify::Library [specify::parse [specify::Read $file "Liberty file"] $file] $file]
    set templates {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [specify::Children $library group $kind] {
            set name [lindex [dict get $group args] 0]
            foreach key {index_1 index_2} {
                set found [specify::Children [dict get $group body] complex $key]
                if {[llength $found]} {
                    dict set templates $name $key [specify::Items {*}[dict get [lindex $found 0] args]]
                }
            }
        }
    }
    set result {}
    set cells [specify::Children $library group cell]
    if {[llength $cells] == 0} {
        error "$file: no cell"
    }
    foreach cell $cells {
        compare::Walk [list [lindex [dict get $cell args] 0]] [dict get $cell body] $templates result $file
    }
    return $result
}

# Collect the figures of a group body under a key prefix
proc compare::Walk {prefix body templates resultName file} {
    variable kinds
    upvar 1 $resultName result
    foreach node $body {
        set name [dict get $node name]
        switch -- [dict get $node kind] {
            simple {
                if {[dict exists $kinds $name] && $name ne "value"} {
                    compare::Put result [concat $prefix $name] [lindex [dict get $node args] 0] $file $node
                }
            }
            group {
                set inner [dict get $node body]
                if {[llength [specify::Children $inner complex values]] > 0} {
                    if {![dict exists $kinds $name]} continue
                    if {[lindex [dict get $node args] 0] eq "scalar"} {
                        set found [specify::Children $inner complex values]
                        set table [dict create values [list [specify::Items {*}[dict get [lindex $found 0] args]]]]
                    } elseif {[catch {specify::Table $node $templates} table]} {
                        error "$file line [dict get $node line]: $name: $table"
                    }
                    set row 0
                    foreach values [dict get $table values] {
                        set column 0
                        foreach value $values {
                            compare::Put result [concat $prefix $name $row $column] $value $file $node
                            incr column
                        }
                        incr row
                    }
                    continue
                }
                set tag [concat $name [dict get $node args]]
                foreach attribute {related_pin timing_type when} {
                    set found [specify::Attribute $inner $attribute]
                    if {$found ne ""} {
                        lappend tag $found
                    }
                }
                if {$name eq "leakage_power"} {
                    set found [specify::Attribute $inner value]
                    if {$found ne ""} {
                        compare::Put result [concat $prefix [list $tag] value] $found $file $node
                    }
                    continue
                }
                compare::Walk [concat $prefix [list $tag]] $inner $templates result $file
            }
        }
    }
}

# Keep one figure, which must be a number and must not be given twice
proc compare::Put {resultName key value file node} {
    upvar 1 $resultName result
    specify::Number $value "$file line [dict get $node line]"
    if {[dict exists $result $key]} {
        error "$file line [dict get $node line]: [join $key { / }] is given twice"
    }
    dict set result $key $value
}

# Kind of the figure a key names
proc compare::kind {key} {
    variable kinds
    foreach word [lreverse $key] {
        if {[dict exists $kinds $word]} {
            return [dict get $kinds $word]
        }
    }
    error "no kind of figure in [join $key { / }]"
}

# Compare the figures of two files, the same keys in each. Returns, for each kind, the
# largest change as a share of the old value and in absolute terms, the key of each, and the
# number of figures outside percent or, for times in ns, outside floor ps as well. With cells,
# only their figures are compared.
proc compare::files {old new percent floor {cells {}}} {
    variable times
    set before [compare::figures $old]
    set after [compare::figures $new]
    if {[llength $cells] > 0} {
        foreach name {before after} {
            set $name [dict filter [set $name] script {key value} {
                expr {[lindex $key 0] in $cells}
            }]
        }
        foreach cell $cells {
            foreach {name file} [list before $old after $new] {
                if {![llength [dict keys [set $name] [list $cell *]]]} {
                    error "cell $cell is not in $file"
                }
            }
        }
    }
    foreach {from to what} [list $before $after "not in $new" $after $before "not in $old"] {
        foreach key [dict keys $from] {
            if {![dict exists $to $key]} {
                error "[join $key { / }] is $what"
            }
        }
    }
    set summary {}
    dict for {key value} $before {
        set kind [compare::kind $key]
        set now [dict get $after $key]
        set change [expr {$now - $value}]
        set share [expr {$value == 0 ? ($change == 0 ? 0.0 : Inf) : abs($change / $value) * 100}]
        if {![dict exists $summary $kind]} {
            dict set summary $kind [dict create count 0 outside 0 share 0.0 share_key "" \
                absolute 0.0 absolute_key ""]
        }
        set entry [dict get $summary $kind]
        dict incr entry count
        if {$share > [dict get $entry share] || [dict get $entry share_key] eq ""} {
            dict set entry share $share
            dict set entry share_key $key
        }
        if {abs($change) > [dict get $entry absolute] || [dict get $entry absolute_key] eq ""} {
            dict set entry absolute [expr {abs($change)}]
            dict set entry absolute_key $key
        }
        set outside [expr {$share > $percent}]
        if {$kind in $times && abs($change) * 1000 <= $floor} {
            set outside 0
        }
        if {$outside} {
            dict incr entry outside
        }
        dict set summary $kind $entry
    }
    return $summary
}

# Leakage states of one library at a typical and a slow corner, as a list of misses: a state
# whose power is below zero at either corner, or not above the typical figure at the slow one,
# or that one file lacks. A file without any leakage state fails.
proc compare::leakage {typical slow} {
    foreach name {typical slow} {
        set file [set $name]
        set states {}
        dict for {key value} [compare::figures $file] {
            if {[lindex $key end] eq "value" && [lindex $key 1 0] eq "leakage_power"} {
                dict set states [list [lindex $key 0] [lindex $key 1 1]] $value
            }
        }
        if {[dict size $states] == 0} {
            error "$file has no leakage_power group"
        }
        set $name $states
    }
    set misses {}
    foreach state [lsort -unique [concat [dict keys $typical] [dict keys $slow]]] {
        lassign $state cell when
        set where "$cell when \"$when\""
        if {![dict exists $typical $state] || ![dict exists $slow $state]} {
            lappend misses "$where: given at one corner only"
            continue
        }
        set low [dict get $typical $state]
        set high [dict get $slow $state]
        foreach value [list $low $high] corner {typical slow} {
            if {$value < 0} {
                lappend misses "$where: $value nW at the $corner corner is below zero"
            }
        }
        if {$high <= $low} {
            lappend misses "$where: $high nW at the slow corner is not above $low nW at the typical"
        }
    }
    return $misses
}

proc compare::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh char/compare.tcl OLD.lib NEW.lib ?CELL ...?"
    }
    set cells [lassign $arguments old new]
    set summary [compare::files $old $new 5 2 $cells]
    set outside 0
    puts [format "%-11s %7s %8s %10s  %s" kind figures outside "largest %" "where"]
    dict for {kind entry} $summary {
        puts [format "%-11s %7d %8d %10.3f  %s" $kind [dict get $entry count] [dict get $entry outside] \
            [dict get $entry share] [join [dict get $entry share_key] { / }]]
        puts [format "%-11s %7s %8s %10.5g  %s" "" "" "" [dict get $entry absolute] \
            "largest absolute change, at [join [dict get $entry absolute_key] { / }]"]
        incr outside [dict get $entry outside]
    }
    puts "compare: $outside figures outside 5% or 2 ps"
    return $outside
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} outside]} {
        puts stderr "compare: $outside"
        exit 2
    }
    exit [expr {$outside > 0}]
}
