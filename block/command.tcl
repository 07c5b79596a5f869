# Commands run from the block scripts

namespace eval command {}

# Run a command and return its output lines, printing each as it comes unless it matches
# quiet, and keeping them in log if one is named; a non-zero exit is an error
proc command::run {command {log ""} {quiet ""}} {
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        error "[lindex $command 0]: $channel"
    }
    set out [expr {$log eq "" ? "" : [open $log w]}]
    set lines {}
    while {[gets $channel line] >= 0} {
        if {$quiet eq "" || ![regexp $quiet $line]} {
            puts $line
            flush stdout
        }
        if {$out ne ""} {
            puts $out $line
        }
        lappend lines $line
    }
    if {$out ne ""} {
        close $out
    }
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { error "[lindex $command 0] exited with status [lindex $code 2]" }
            CHILDKILLED { error "[lindex $command 0] was killed by [lindex $code 2]" }
            default { error "[lindex $command 0]: $message" }
        }
    }
    return $lines
}
