# Capture and launch bound arithmetic

namespace eval bounds {
    variable capture_fields {dis_at_dnor dnor_delay wire dis_at_register hold}
    variable launch_fields {dis_at_register clock_to_q wire dis_at_mux mux_delay}
}

# Check one figure
proc bounds::Number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what \"$value\" is not a number"
    }
    return $value
}

# Check a row of figures against its field names
proc bounds::Figures {what fields row} {
    if {[llength $row] != [llength $fields]} {
        error "$what has [llength $row] figures, not the [llength $fields] of {$fields}"
    }
    foreach field $fields value $row {
        Number "$what $field" $value
    }
    return $row
}

# Take the least of a list of numbers
proc bounds::least {values} {
    if {[llength $values] == 0} {
        error "no values to take the least of"
    }
    set least [Number "value 1" [lindex $values 0]]
    set index 1
    foreach value [lrange $values 1 end] {
        incr index
        if {[Number "value $index" $value] < $least} {
            set least $value
        }
    }
    return $least
}

# Work out one capture row's slack, the DNOR discharge at D against the register's hold
proc bounds::capture_slack {row} {
    variable capture_fields
    lassign [Figures "capture row" $capture_fields $row] \
        dis_at_dnor dnor_delay wire dis_at_register hold
    return [expr {($dis_at_dnor + $dnor_delay + $wire) - ($dis_at_register + $hold)}]
}

# Work out one launch row's slack, the select at S against the DNOR nodes low in the multiplexer
proc bounds::launch_slack {row} {
    variable launch_fields
    lassign [Figures "launch row" $launch_fields $row] \
        dis_at_register clock_to_q wire dis_at_mux mux_delay
    return [expr {($dis_at_register + $clock_to_q + $wire) - ($dis_at_mux + $mux_delay)}]
}

# Take the least slack over the rows of each bound
proc bounds::capture {rows} {
    if {[llength $rows] == 0} {
        error "no capture rows"
    }
    return [least [lmap row $rows {capture_slack $row}]]
}

proc bounds::launch {rows} {
    if {[llength $rows] == 0} {
        error "no launch rows"
    }
    return [least [lmap row $rows {launch_slack $row}]]
}

# Read the OpenSTA report into a dict of capture {register figures} and launch
# {register pin figures} rows. The end line carries the row counts, so that a report cut
# short or a row lost on the way fails here rather than giving a bound over fewer paths.
proc bounds::parse {text} {
    variable capture_fields
    variable launch_fields
    set found [dict create capture {} launch {}]
    set end ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        switch -- $tag {
            capture {
                set register [lindex $words 1]
                set figures [lrange $words 2 end]
                Figures "capture line $number ($register)" $capture_fields $figures
                dict lappend found capture [list $register $figures]
            }
            launch {
                lassign $words - register pin
                set figures [lrange $words 3 end]
                Figures "launch line $number ($register to $pin)" $launch_fields $figures
                dict lappend found launch [list $register $pin $figures]
            }
            end {
                if {$end ne ""} {
                    error "the OpenSTA report has a second end line at line $number"
                }
                set line [string trim $line]
                if {![regexp {^end capture ([0-9]+) launch ([0-9]+)$} $line -> captures launches]} {
                    error "garbled end line $number: \"$line\""
                }
                set end [list $captures $launches]
            }
        }
    }

    # Check the counts
    if {$end eq ""} {
        error "the OpenSTA report has no end line, so it stopped early"
    }
    foreach kind {capture launch} count $end {
        set seen [llength [dict get $found $kind]]
        if {$seen == 0} {
            error "the OpenSTA report has no $kind lines"
        }
        if {$seen != [scan $count %d]} {
            error "the OpenSTA report has $seen $kind lines but its end line counts $count"
        }
    }
    return $found
}
