# Worker pool and measure results

namespace eval char {
    variable running 0
    variable outputs
    variable status

    # One record of each ngspice start: {label start seconds}, seconds empty until it ends
    variable records {}
}

# Number of cores, for the default pool
proc char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Run each deck with ngspice in its own folder, at most $workers at a time, one thread each.
# jobs is a list of {label folder deck}. Returns a dict of label to everything ngspice printed.
proc char::pool {jobs workers {program ngspice}} {
    variable running
    variable outputs
    variable status
    if {[llength $jobs] == 0} {
        return {}
    }
    array unset outputs
    array unset status
    set running 0
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job label folder deck
            file mkdir $folder
            set command [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec "$2" -b "$3" 2>&1} \
                sh $folder $program [file tail $deck]]
            if {[catch {open |$command r} channel]} {
                error "$label: ngspice cannot start: $channel"
            }
            fconfigure $channel -blocking 0
            set outputs($label) ""
            fileevent $channel readable [list char::Collect $channel $label $folder [char::Started $label]]
            incr running
        }
        vwait char::running
    }

    set result {}
    foreach job $jobs {
        set label [lindex $job 0]
        if {$status($label) ne ""} {
            error "$label: ngspice failed: $status($label)\n[string range $outputs($label) end-2000 end]"
        }
        dict set result $label $outputs($label)
    }
    return $result
}

# Outputs that an earlier run left in each deck's folder, to build Liberty again without
# running ngspice
proc char::outputs {jobs} {
    set result {}
    foreach job $jobs {
        lassign $job label folder deck
        set file [file join $folder run.out]
        if {![file readable $file]} {
            error "$label: no earlier output $file"
        }
        set in [open $file]
        dict set result $label [read $in]
        close $in
    }
    return $result
}

# Read a worker's output, and note its end
proc char::Collect {channel label folder record} {
    variable running
    variable outputs
    variable status
    append outputs($label) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status($label) $message
    } else {
        set status($label) ""
    }
    set out [open [file join $folder run.out] w]
    puts -nonewline $out $outputs($label)
    close $out
    puts [format "  %-40s %6.1f s" $label [char::Ended $record]]
    flush stdout
    incr running -1
}

# Note an ngspice start and return its record's index
proc char::Started {label} {
    variable records
    lappend records [list $label [clock milliseconds] ""]
    return [expr {[llength $records] - 1}]
}

# Note the end of the ngspice run of a record and return its seconds
proc char::Ended {record} {
    variable records
    set seconds [expr {([clock milliseconds] - [lindex $records $record 1]) / 1000.0}]
    lset records $record 2 $seconds
    return $seconds
}

# Seconds and starts of ngspice summed by cell and corner, the first and last words of each
# record's label: a dict of {cell corner} to {seconds S starts N}, in the order of the records
proc char::spent {records} {
    set totals {}
    foreach record $records {
        lassign $record label start seconds
        if {[llength $label] < 2} {
            error "ngspice run \"$label\" names no cell and corner"
        }
        set key [list [lindex $label 0] [lindex $label end]]
        char::corner [lindex $key 1]
        if {![string is double -strict $seconds] || $seconds < 0} {
            error "ngspice run \"$label\" has no time kept"
        }
        if {![dict exists $totals $key]} {
            dict set totals $key {seconds 0.0 starts 0}
        }
        dict set totals $key seconds [expr {[dict get $totals $key seconds] + $seconds}]
        dict set totals $key starts [expr {[dict get $totals $key starts] + 1}]
    }
    return $totals
}

# Table of ngspice seconds and starts by cell and corner, with a total line. Rows follow the
# order of cells, then of corners, where they are given.
proc char::spent_table {totals {cells {}} {corners {}}} {
    if {[llength $cells] > 0} {
        set ordered {}
        foreach cell $cells {
            foreach corner $corners {
                if {[dict exists $totals [list $cell $corner]]} {
                    dict set ordered [list $cell $corner] [dict get $totals [list $cell $corner]]
                }
            }
        }
        dict for {key figures} $totals {
            if {![dict exists $ordered $key]} {
                error "ngspice ran for [lindex $key 0] at [lindex $key 1], outside the cells and corners of the run"
            }
        }
        set totals $ordered
    }
    set lines [list [format "%-28s %-14s %10s %7s" cell corner "ngspice s" starts]]
    set seconds 0.0
    set starts 0
    dict for {key figures} $totals {
        lassign $key cell corner
        lappend lines [format "%-28s %-14s %10.1f %7d" $cell $corner [dict get $figures seconds] \
            [dict get $figures starts]]
        set seconds [expr {$seconds + [dict get $figures seconds]}]
        incr starts [dict get $figures starts]
    }
    lappend lines [format "%-28s %-14s %10.1f %7d" total "" $seconds $starts]
    return [join $lines \n]
}

# Measures of a table deck's output: a dict of {slew load} to a dict of measure name to value.
# Every measure of every point, by default every slew and load of the cell, must be there as
# one number, or the run fails with the cell, arc and point.
proc char::table_results {text measures cell arc {points ""}} {
    variable slews
    set loads [dict get [char::cell $cell] loads]
    if {$points eq ""} {
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $slew $load]
            }
        }
    }
    set names [lmap measure $measures {lindex $measure 0}]
    set blocks {}
    set point ""
    foreach line [split $text \n] {
        if {[regexp {^@point (\S+) (\S+)} $line -> slew load]} {
            set point [list $slew $load]
            dict set blocks $point {}
            continue
        }
        if {[regexp {^@end } $line]} {
            set point ""
            continue
        }
        if {[regexp -nocase {error|failed|abort|singular|timestep too small} $line]} {
            if {$point eq ""} {
                error "$cell $arc, outside every point: ngspice: [string trim $line]"
            }
            error "$cell $arc at slew [lindex $point 0] ns, load [lindex $point 1] pF: ngspice: [string trim $line]"
        }
        if {$point eq ""} continue
        set word [lindex [split [string trim $line]] 0]
        if {$word in $names} {
            if {![regexp {^\s*(\S+)\s*=\s*(\S+)(\s+\S+=\s*\S+)*\s*$} $line -> name value] \
                    || ![string is double -strict $value]} {
                error "$cell $arc at slew [lindex $point 0] ns, load [lindex $point 1] pF: cannot read \"[string trim $line]\""
            }
            if {[dict exists $blocks $point $name]} {
                error "$cell $arc at slew [lindex $point 0] ns, load [lindex $point 1] pF: $name is given twice"
            }
            dict set blocks $point $name $value
        }
    }

    foreach point $points {
        lassign $point slew load
        if {![dict exists $blocks $point]} {
            error "$cell $arc at slew $slew ns, load $load pF: ngspice printed no results"
        }
        foreach name $names {
            if {![dict exists $blocks $point $name]} {
                error "$cell $arc at slew $slew ns, load $load pF: measure $name is missing"
            }
        }
    }
    return $blocks
}

# Measures of a single-point deck, by name; each must be there as one number
proc char::point_results {text names cell what} {
    set inside 0
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^@point } $line]} {set inside 1; continue}
        if {[regexp {^@end } $line]} {set inside 0; continue}
        if {[regexp -nocase {error|failed|abort|singular|timestep too small} $line]} {
            error "$cell $what: ngspice: [string trim $line]"
        }
        if {!$inside} continue
        set word [lindex [split [string trim $line]] 0]
        if {$word in $names} {
            if {![regexp {^\s*(\S+)\s*=\s*(\S+)(\s+\S+=\s*\S+)*\s*$} $line -> name value] \
                    || ![string is double -strict $value]} {
                error "$cell $what: cannot read \"[string trim $line]\""
            }
            if {[dict exists $values $name]} {
                error "$cell $what: $name is given twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$cell $what: measure $name is missing"
        }
    }
    return $values
}

# Run sessions of ngspice in pipe mode, at most $workers at a time, one thread each. Each
# session is {label folder deck next}: ngspice loads the deck once, and the command prefix
# next, called with what ngspice printed for the last batch of commands (empty at first),
# returns the next batch or an empty list to end. A session's transcript is kept in its
# folder as run.out.
proc char::converse {sessions workers {program ngspice}} {
    variable talking
    variable failure
    variable channels
    set failure ""
    set talking 0
    array unset channels
    set queue $sessions
    while {([llength $queue] > 0 || $talking > 0) && $failure eq ""} {
        while {$talking < $workers && [llength $queue] > 0 && $failure eq ""} {
            set queue [lassign $queue session]
            lassign $session label folder deck next
            file mkdir $folder
            set command [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec "$2" -p "$3" 2>&1} \
                sh $folder $program [file tail $deck]]
            if {[catch {open |$command r+} channel]} {
                error "$label: ngspice cannot start: $channel"
            }
            fconfigure $channel -blocking 0 -buffering line
            set channels($channel) [dict create label $label folder $folder next $next \
                reply "" transcript "" record [char::Started $label] ended 0]
            incr talking
            if {![char::Say $channel [list "set num_threads=1"]]} break
            fileevent $channel readable [list char::Hear $channel]
        }
        if {$failure eq ""} {
            vwait char::talking
        }
    }
    if {$failure ne ""} {
        foreach channel [array names channels] {
            catch {exec kill [pid $channel]}
            catch {close $channel}
        }
        array unset channels
        error $failure
    }
}

# Send a batch of commands to a session and mark its end. Returns 0 where ngspice has already
# ended, whose pipe then refuses the write, and the session fails as one that ended early.
proc char::Say {channel commands} {
    variable channels
    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo @done"
        flush $channel
    }]} {
        char::Quit $channel
        return 0
    }
    dict set channels($channel) reply ""
    return 1
}

# Fail a session whose ngspice ended before the session did, with the end of its transcript
proc char::Quit {channel} {
    variable channels
    variable failure
    catch {
        fconfigure $channel -blocking 1
        dict append channels($channel) transcript [read $channel]
    }
    set failure "[dict get $channels($channel) label]: ngspice ended before the session did\n[string range \
        [dict get $channels($channel) transcript] end-2000 end]"
    char::Finish $channel
}

# Read a session's output; at each end mark, ask its next batch
proc char::Hear {channel} {
    variable channels
    variable talking
    variable failure
    if {![info exists channels($channel)]} return
    while {[gets $channel line] >= 0} {
        dict append channels($channel) transcript $line\n
        if {$line ne "@done"} {
            dict append channels($channel) reply $line\n
            continue
        }
        if {[catch {{*}[dict get $channels($channel) next] [dict get $channels($channel) reply]} commands]} {
            set failure $commands
            incr talking -1
            return
        }
        if {[llength $commands] == 0} {
            dict set channels($channel) ended 1
            catch {
                puts $channel quit
                flush $channel
            }
            fconfigure $channel -blocking 1
            catch {read $channel} rest
            dict append channels($channel) transcript $rest
            char::Finish $channel
            return
        }
        if {![char::Say $channel $commands]} return
    }
    if {[eof $channel]} {
        char::Quit $channel
    }
}

# Close a session, keep its transcript and report its time
proc char::Finish {channel} {
    variable channels
    variable talking
    set session $channels($channel)
    unset channels($channel)
    catch {close $channel}
    set out [open [file join [dict get $session folder] run.out] w]
    puts -nonewline $out [dict get $session transcript]
    close $out
    puts [format "  %-40s %6.1f s" [dict get $session label] [char::Ended [dict get $session record]]]
    flush stdout
    incr talking -1
}
