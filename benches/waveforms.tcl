# Waveform files

namespace eval waveforms {}

# Read a waveform file that ngspice wrote with wrdata: a header of vector names, then one row
# of numbers for each time point. Returns the path, a table of time and each named column,
# and the file line of each data row.
proc waveforms::load {path columns} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set names {}
    set table [dict create]
    set rows {}
    set count 0
    set last ""
    foreach line $lines {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # Header
        if {[llength $names] == 0} {
            set names $fields
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "$path line $count repeats a column name: $line"
            }
            foreach name [list time {*}$columns] {
                if {$name ni $names} {
                    error "$path line $count has no column $name (it has [join $names {, }])"
                }
                dict set table $name {}
            }
            continue
        }

        # Data rows
        if {[llength $fields] != [llength $names]} {
            error "$path line $count is garbled, with [llength $fields] fields for [llength $names] columns"
        }
        foreach name $names value $fields {
            if {![regexp $number $value]} {
                error "$path line $count is garbled, \"$value\" in column $name is not a number"
            }
            if {[dict exists $table $name]} {
                dict lappend table $name [expr {double($value)}]
            }
        }
        set time [lindex [dict get $table time] end]
        if {$last ne "" && $time < $last} {
            error "$path line $count is garbled, its time $time s comes before $last s"
        }
        set last $time
        lappend rows $count
    }

    if {[llength $names] == 0} {
        error "waveform file $path is empty"
    }
    if {[llength $rows] < 2} {
        error "waveform file $path holds [llength $rows] rows of data after its header"
    }
    return [dict create path $path table $table rows $rows]
}

# Return the times at which a waveform passes a level in one direction, on a straight line
# between samples
proc waveforms::crossings {times values level direction} {
    set found {}
    set before [lindex $values 0]
    set then [lindex $times 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set passed [expr {$direction eq "rise" ? $before < $level && $value >= $level
                                               : $before > $level && $value <= $level}]
        if {$passed} {
            lappend found [expr {$then + ($time - $then) * ($level - $before) / ($value - $before)}]
        }
        set before $value
        set then $time
    }
    return $found
}

# Return the index of the last sample at or before a time, or -1
proc waveforms::index {times time} {
    return [lsearch -bisect -real $times $time]
}

# Return a waveform's value at a time, on a straight line between samples
proc waveforms::value_at {times values time} {
    set index [waveforms::index $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set then [lindex $times $index]
    set next [lindex $times $index+1]
    set before [lindex $values $index]
    set after [lindex $values $index+1]
    if {$next == $then} {
        return $after
    }
    return [expr {$before + ($after - $before) * ($time - $then) / ($next - $then)}]
}
