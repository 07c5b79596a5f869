# NSD analysis tests

source [file join $root benches nsd.tcl]

# Text of an energies file as the deck writes it, for a cell that draws the same energy in
# every cycle; entries of a dict replace or, with an empty value, drop lines
proc energies_text {{changes {}}} {
    set lines [list "vdd 1.8"]
    foreach cell $nsd::cells {
        for {set cycle 0} {$cycle <= $nsd::cycles} {incr cycle} {
            foreach phase $nsd::phases energy {2e-15 3e-15 4e-15 1e-15} {
                lappend lines "energy $cell $cycle $phase $energy"
            }
        }
    }
    for {set cycle 0} {$cycle <= $nsd::cycles} {incr cycle} {
        set y [nsd::output [nsd::state $cycle]]
        lappend lines "level nsddl $cycle y_t [expr {$y ? 1.8 : 0}]" \
            "level nsddl $cycle y_f [expr {$y ? 0 : 1.8}]" "level mux2i $cycle y [expr {$y ? 0 : 1.8}]"
    }
    set text [join $lines \n]\n
    dict for {old new} $changes {
        set text [string map [list "$old\n" [expr {$new eq "" ? "" : "$new\n"}]] $text]
    }
    return $text
}

proc energies_file {text} {
    global scratch
    set path [file join $scratch energies.txt]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc near_all {got expected {tolerance 1e-6}} {
    foreach name [dict keys $expected] {
        set want [dict get $expected $name]
        if {abs([dict get $got $name] - $want) > $tolerance * max(1.0, abs($want))} {
            return "$name: [dict get $got $name] against $want"
        }
    }
    return ok
}

# Stimulus order
test nsd-states-pairs {the 64 states hold every ordered pair of the eight states once, cyclically} -body {
    set states [nsd::states]
    set pairs {}
    for {set index 0} {$index < 64} {incr index} {
        lappend pairs [list [lindex $states $index] [lindex $states [expr {($index + 1) % 64}]]]
    }
    list [llength $states] [llength [lsort -unique $pairs]]
} -result {64 64}

test nsd-stimulus-committed {the stimulus in benches/nsd.sp is the one the generator writes} -body {
    set in [open [file join $root benches nsd.sp]]
    set text [read $in]
    close $in
    expr {[string first "[nsd::stimulus]\n* end of stimulus" $text] > 0}
} -result 1

test nsd-stimulus-one-change {each cycle changes the inputs once, 0.3 ns after DIS rises} -body {
    set times {}
    foreach line [split [nsd::stimulus] \n] {
        foreach {time value} [regexp -all -inline {[0-9.]+n} $line] {
            lappend times [expr {fmod([string trimright $time n], 10.0)}]
        }
    }
    lsort -unique [lmap time $times {format %.2f $time}]
} -result {5.30 5.36}

# Statistics
test nsd-statistics-case {the six statistics of tests/cases/nsd_statistics.csv} -body {
    set in [open [file join $root tests cases nsd_statistics.csv]]
    set expected [dict create]
    foreach line [split [read $in] \n] {
        if {$line eq "" || [string match #* $line]} continue
        set fields [split $line ,]
        if {[lindex $fields 0] eq "energies"} {
            set energies [lrange $fields 1 end]
        } else {
            dict set expected [lindex $fields 0] [lindex $fields 1]
        }
    }
    close $in
    near_all [nsd::statistics $energies] $expected
} -result ok

test nsd-statistics-order {the greatest and least energies are found in either order} -body {
    list [dict get [nsd::statistics {1.5 4.0}] emax] [dict get [nsd::statistics {4.0 1.5}] emax] \
        [dict get [nsd::statistics {1.5 4.0}] emin] [dict get [nsd::statistics {4.0 1.5}] emin]
} -result {4.0 4.0 1.5 1.5}

test nsd-statistics-negative {a negative cycle energy is kept as measured} -body {
    dict get [nsd::statistics {-1.0 3.0}] eav
} -result 1.0

test nsd-statistics-too-few {one energy is refused} -body {
    nsd::statistics {2.0}
} -returnCodes error -result {statistics need at least two energies, got 1}

test nsd-statistics-garbled {an energy that is no number is refused} -body {
    nsd::statistics {2.0 1.5e-1x}
} -returnCodes error -result {energy "1.5e-1x" is not a number}

# Table II of the paper, whose energies are in the simulator's sign, drawn energy negative.
# The statistics take drawn energy as positive, so the ten energies are negated and the paper's
# Emax, Emin, Eav, delta and NSD are set beside the negated Emin, Emax, Eav, delta and NSD.
test nsd-paper-table2 {the statistics of Table II, printed beside the paper's values} -body {
    set in [open [file join $root tests fixtures paper_table2_energies.csv]]
    set columns {std {} nsddl {}}
    foreach line [lrange [split [read $in] \n] 2 end] {
        if {$line eq ""} continue
        lassign [split $line ,] a b std nsddl
        dict lappend columns std [expr {-$std}]
        dict lappend columns nsddl [expr {-$nsddl}]
    }
    close $in
    set in [open [file join $root tests fixtures paper_table2_summary.csv]]
    set paper [dict create]
    foreach line [lrange [split [read $in] \n] 2 end] {
        if {$line eq ""} continue
        lassign [split $line ,] figure std nsddl
        dict set paper std $figure $std
        dict set paper nsddl $figure $nsddl
    }
    close $in

    set pairs {emax e_min_j emin e_max_j eav e_av_j delta delta_pct sigma sigma_j nsd nsd_pct}
    puts [format "%-8s %-6s %14s %14s" figure cell burail paper]
    foreach cell {std nsddl} {
        set ours [nsd::statistics [dict get $columns $cell]]
        foreach {name figure} $pairs {
            set theirs [dict get $paper $cell $figure]
            if {$name ni {sigma}} {
                set theirs [expr {-$theirs}]
            }
            puts [format "%-8s %-6s %14.5g %14.5g" $name $cell [dict get $ours $name] $theirs]
        }
    }
    llength [dict get $columns nsddl]
} -result 10

# Energies file
test nsd-load-clean {a complete energies file gives each cycle's energy} -body {
    set data [nsd::load [energies_file [energies_text]]]
    nsd::check_levels $data
    list [nsd::cycle_energy $data nsddl 64] [nsd::rail_imbalance $data]
} -result {1e-14 0.0}

test nsd-load-missing-file {a missing energies file fails} -body {
    nsd::load [file join $scratch none.txt]
} -returnCodes error -match glob -result {energies file */none.txt is missing}

test nsd-load-empty {an empty energies file fails} -body {
    nsd::load [energies_file ""]
} -returnCodes error -match glob -result {energies file */energies.txt is empty}

test nsd-load-garbled {a garbled energy line names itself} -body {
    nsd::load [energies_file [energies_text {"energy nsddl 7 evaluation 3e-15" "energy nsddl 7 evaluation 3e-1x5"}]]
} -returnCodes error -match glob -result {*line * is garbled: energy nsddl 7 evaluation 3e-1x5}

test nsd-load-missing-line {a missing energy line names the cell, cycle and phase} -body {
    nsd::load [energies_file [energies_text {"energy mux2i 7 evaluation 3e-15" ""}]]
} -returnCodes error -match glob -result {*: mux2i cycle 7 has no evaluation energy}

test nsd-load-missing-cycle {a missing cycle names the cell and cycle} -body {
    set changes {}
    foreach phase $nsd::phases energy {2e-15 3e-15 4e-15 1e-15} {
        dict set changes "energy nsddl 12 $phase $energy" ""
    }
    nsd::load [energies_file [energies_text $changes]]
} -returnCodes error -match glob -result {*: nsddl cycle 12 has no precharge energy}

test nsd-load-repeated {a repeated line fails} -body {
    nsd::load [energies_file [energies_text {"vdd 1.8" "vdd 1.8\nvdd 1.8"}]]
} -returnCodes error -match glob -result {*line 2 repeats vdd}

test nsd-load-no-vdd {a file without the supply voltage fails} -body {
    nsd::load [energies_file [energies_text {"vdd 1.8" ""}]]
} -returnCodes error -match glob -result {*has no vdd line}

# Output levels, judged at half the supply
test nsd-levels-wrong {an output at the wrong level names the cell and cycle} -body {
    set y [nsd::output [nsd::state 9]]
    set level [expr {$y ? 1.8 : 0}]
    nsd::check_levels [nsd::load [energies_file [energies_text [list "level nsddl 9 y_t $level" \
        "level nsddl 9 y_t [expr {$y ? 0.89 : 0.91}]"]]]]
} -returnCodes error -match glob -result {nsddl cycle 9: Y_T is 0.* V at the end of evaluation*}

test nsd-levels-just-right {an output just on the right side of half the supply passes} -body {
    set y [nsd::output [nsd::state 9]]
    nsd::check_levels [nsd::load [energies_file [energies_text [list "level nsddl 9 y_t [expr {$y ? 1.8 : 0}]" \
        "level nsddl 9 y_t [expr {$y ? 0.91 : 0.89}]"]]]]
} -result {}

# Rail imbalance of a known case: 2 fJ more in every evaluation where one rail rises, at 1.8 V
foreach {rail sign} {f 1 t -1} {
    test nsd-imbalance-$rail "2 fJ more where Y_[string toupper $rail] rises reads [expr {$sign > 0 ? "+" : "-"}]0.617 fF" -body {
        set changes {}
        for {set cycle 1} {$cycle <= $nsd::cycles} {incr cycle} {
            set y [nsd::output [nsd::state $cycle]]
            if {($rail eq "t") == $y} {
                dict set changes "energy nsddl $cycle evaluation 3e-15" "energy nsddl $cycle evaluation 5e-15"
            }
        }
        format %.4f [nsd::rail_imbalance [nsd::load [energies_file [energies_text $changes]]]]
    } -result [format %.4f [expr {$sign * 2.0 / 1.8 ** 2}]]
}

# Second measurements in ngspice, on a copy of the bench at tt_025C_1v80: a 100 fF capacitor
# charged once in cycle 10 from a supply of its own must draw C VDD squared in that cycle, and
# 1 fF more on Y_F must read as +1 fF of rail imbalance
test nsd-second-measurement {the bench's cycle energy and rail imbalance against known capacitors} -body {
    set folder [file join $scratch nsd]
    file mkdir $folder
    exec signoff extract [file join $root signoff burail.toml] sky130_fd_sc_hd__mux2i_1 \
        sky130_fd_sc_hd__inv_1 --to $folder
    set in [open [file join $root benches nsd.sp]]
    set bench [read $in]
    close $in
    set added [join {
        "cextra y_f 0 1f"
        "vcap vdd_cap 0 {vdd}"
        "scap vdd_cap charged close 0 switch"
        ".model switch sw(vt=0.9 vh=0.1 ron=1k roff=1e12)"
        "vclose close 0 pwl(0 0 101n 0 101.06n 1.8)"
        "ccharged charged 0 100f"
        ".ic v(charged)=0"
    } \n]
    set body [string map [list "\n.control\n" "\n$added\n\n.control\n" \
        "foreach cell nsddl mux2i\n" "foreach cell nsddl mux2i cap\n"] \
        [string range $bench [string first \n $bench] end]]
    set models [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined sky130.lib.spice]
    set deck [join [list "* NSD bench with known capacitors" ".lib \"$models\" tt" ".temp 25" \
        ".param vdd=1.8" ".include \"[file join $root build extracted burail_nsddl_mux2_1.spice]\"" \
        ".include \"[file join $folder sky130_fd_sc_hd__mux2i_1.spice]\"" \
        ".include \"[file join $folder sky130_fd_sc_hd__inv_1.spice]\"" $body] \n]
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $deck
    close $out
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.sp > run.log 2>&1} sh $folder

    set data [nsd::load [file join $folder energies.txt]]
    set charged [nsd::cycle_energy $data cap 10]
    set expected [expr {100e-15 * 1.8 ** 2}]
    set rest 0.0
    foreach cycle {9 11} {
        set rest [expr {max($rest, abs([nsd::cycle_energy $data cap $cycle]))}]
    }
    set imbalance [nsd::rail_imbalance $data]
    puts [format "cycle 10: %.2f fJ against C VDD squared %.2f fJ; cycles 9 and 11 at most %.4f fJ" \
        [expr {$charged * 1e15}] [expr {$expected * 1e15}] [expr {$rest * 1e15}]]
    puts [format "rail imbalance with 1 fF on Y_F: %.3f fF" $imbalance]
    list [expr {abs($charged / $expected - 1) < 0.01}] [expr {$rest < 0.01 * $expected}] \
        [expr {abs($imbalance - 1.0) < 0.15}]
} -result {1 1 1}
