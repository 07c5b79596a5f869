# Timing bound arithmetic

namespace eval bounds {
    variable capture_fields {dis_at_dnor dnor_delay path dis_at_register hold}
    variable launch_fields {dis_at_register clock_to_q wire dis_at_mux mux_delay}
    variable evaluation_fields {period pre_latency path dis_latency setup}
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

# Take the greatest of a list of numbers
proc bounds::greatest {values} {
    if {[llength $values] == 0} {
        error "no values to take the greatest of"
    }
    set greatest [Number "value 1" [lindex $values 0]]
    set index 1
    foreach value [lrange $values 1 end] {
        incr index
        if {[Number "value $index" $value] > $greatest} {
            set greatest $value
        }
    }
    return $greatest
}

# Take the earliest of a list of times that comes after a given time
proc bounds::following {times after} {
    set later {}
    foreach time $times {
        if {[Number "time" $time] > [Number "time" $after]} {
            lappend later $time
        }
    }
    if {[llength $later] == 0} {
        error "no time in {$times} comes after $after"
    }
    return [least $later]
}

# Work out one capture row's slack, the DNOR discharge at D against the register's hold
proc bounds::capture_slack {row} {
    variable capture_fields
    lassign [Figures "capture row" $capture_fields $row] \
        dis_at_dnor dnor_delay path dis_at_register hold
    return [expr {($dis_at_dnor + $dnor_delay + $path) - ($dis_at_register + $hold)}]
}

# Work out one launch row's slack, the select at S against the DNOR nodes low in the multiplexer
proc bounds::launch_slack {row} {
    variable launch_fields
    lassign [Figures "launch row" $launch_fields $row] \
        dis_at_register clock_to_q wire dis_at_mux mux_delay
    return [expr {($dis_at_register + $clock_to_q + $wire) - ($dis_at_mux + $mux_delay)}]
}

# Work out one evaluation row's slack, the CLK period from the PRE rise to the capturing DIS
# rise against the path from PRE, the register's setup and the PRE-to-DIS skew
proc bounds::evaluation_slack {row} {
    variable evaluation_fields
    lassign [Figures "evaluation row" $evaluation_fields $row] \
        period pre_latency path dis_latency setup
    return [expr {($period + $dis_latency) - ($pre_latency + $path + $setup)}]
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

proc bounds::evaluation {rows} {
    if {[llength $rows] == 0} {
        error "no evaluation rows"
    }
    return [least [lmap row $rows {evaluation_slack $row}]]
}

# Read the OpenSTA report into a dict of capture {register figures}, launch
# {register pin figures} and evaluation {register start figures} rows. The end line carries
# the row counts, so that a report cut short or a row lost on the way fails here rather than
# giving a bound over fewer paths.
proc bounds::parse {text} {
    variable capture_fields
    variable launch_fields
    variable evaluation_fields
    set found [dict create capture {} launch {} evaluation {}]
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
            evaluation {
                lassign $words - register start
                set figures [lrange $words 3 end]
                Figures "evaluation line $number ($register from $start)" $evaluation_fields $figures
                dict lappend found evaluation [list $register $start $figures]
            }
            end {
                if {$end ne ""} {
                    error "the OpenSTA report has a second end line at line $number"
                }
                set line [string trim $line]
                set pattern {^end capture ([0-9]+) launch ([0-9]+) evaluation ([0-9]+)$}
                if {![regexp $pattern $line -> captures launches evaluations]} {
                    error "garbled end line $number: \"$line\""
                }
                set end [list $captures $launches $evaluations]
            }
        }
    }

    # Check the counts
    if {$end eq ""} {
        error "the OpenSTA report has no end line, so it stopped early"
    }
    foreach kind {capture launch evaluation} count $end {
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
