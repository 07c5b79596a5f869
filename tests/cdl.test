# CDL writer and the committed CDL

source [file join $root char cdl.tcl]

namespace eval cdltest {
    variable cases [file join $::root tests cases]
}

# Statements of a netlist, continuations joined, comments other than PININFO dropped
proc cdltest::statements {file} {
    set in [open $file]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\*.PININFO*} $line]} {
            lappend lines [string range $line 1 end]
            continue
        }
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp {^\+(.*)$} $line -> rest]} {
            lset lines end "[lindex $lines end] $rest"
            continue
        }
        lappend lines $line
    }
    return [lmap line $lines {regexp -all -inline {\S+} $line}]
}

# Each cell of a CDL file: ports, PININFO and devices {name nodes model w l m}
proc cdltest::read_cdl {file} {
    set cells {}
    set cell ""
    foreach words [statements $file] {
        set first [lindex $words 0]
        if {$first eq ".SUBCKT"} {
            set cell [lindex $words 1]
            dict set cells $cell ports [lrange $words 2 end]
            dict set cells $cell info {}
            dict set cells $cell devices {}
        } elseif {$first eq ".PININFO"} {
            dict set cells $cell info [lrange $words 1 end]
        } elseif {$first eq ".ENDS"} {
            if {[lindex $words 1] ne $cell} {error "$file: .ENDS [lindex $words 1] closes $cell"}
            set cell ""
        } elseif {[string index $first 0] eq "M" && $cell ne ""} {
            set params [dict create]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set params $key $value
            }
            dict with cells $cell {
                lappend devices [list [string range $first 1 end] [lrange $words 1 4] [lindex $words 5] \
                    [dict get $params w] [dict get $params l] [dict get $params m] [dict get $params mult]]
            }
        } else {
            error "$file: unread statement $words"
        }
    }
    return $cells
}

# Ports and devices of a schematic, devices as the CDL should give them
proc cdltest::read_schematic {file} {
    set ports {}
    set devices {}
    foreach words [statements $file] {
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string index $first 0] eq "x"} {
            set params [dict create m 1]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set params $key $value
            }
            lappend devices [list [string range [lindex $words 0] 1 end] [lrange $words 1 4] \
                [string map {sky130_fd_pr__ ""} [lindex $words 5]] \
                [dict get $params w] [dict get $params l] [dict get $params m] 1]
        }
    }
    return [list $ports $devices]
}

# LEF pins of a macro in order, each with its PININFO letter
proc cdltest::read_lef {file cell} {
    set in [open $file]
    set text [read $in]
    close $in
    regexp "MACRO $cell\\s(.*?)\\sEND $cell\\s" $text -> body
    set info {}
    foreach {-> pin about} [regexp -all -inline {PIN (\S+)\s(.*?)\sEND \1\s} $body] {
        if {[regexp {USE (POWER|GROUND)} $about]} {
            set letter I
        } else {
            regexp {DIRECTION (\S+)} $about -> direction
            set letter [dict get {INPUT I OUTPUT O INOUT B} $direction]
        }
        lappend info $pin:$letter
    }
    return $info
}

# Differences between the CDL's cell and its schematic and LEF, or nothing
proc cdltest::compare {cdl cell schematic lef} {
    set problems {}
    if {![dict exists $cdl $cell]} {
        return [list "$cell is not in the CDL"]
    }
    lassign [read_schematic $schematic] ports devices
    set info [read_lef $lef $cell]
    set order [lmap item $info {lindex [split $item :] 0}]
    if {[dict get $cdl $cell ports] ne $order} {
        lappend problems "ports [dict get $cdl $cell ports] against the LEF's $order"
    }
    if {[lsort [dict get $cdl $cell ports]] ne [lsort $ports]} {
        lappend problems "ports [dict get $cdl $cell ports] against the schematic's $ports"
    }
    if {[dict get $cdl $cell info] ne $info} {
        lappend problems "PININFO [dict get $cdl $cell info] against $info"
    }
    set written [dict get $cdl $cell devices]
    if {[llength $written] != [llength $devices]} {
        lappend problems "[llength $written] devices against [llength $devices]"
    }
    foreach device $devices cdl_device $written {
        if {$device ne $cdl_device} {
            lappend problems "device {$cdl_device} against the schematic's {$device}"
        }
    }
    return $problems
}

# Run the writer on a schematic made from the case by a string map, into the scratch folder
proc cdltest::write {name map {lefmap {}}} {
    variable cases
    set folder [file join $::scratch cdl $name]
    file mkdir $folder
    foreach {kind change} [list spice $map lef $lefmap] {
        set in [open [file join $cases cdl_cell.$kind]]
        set text [read $in]
        close $in
        set out [open [file join $folder nokit_cell.$kind] w]
        puts -nonewline $out [string map $change $text]
        close $out
    }
    set file [file join $folder nokit_cell.cdl]
    set code [catch {cdl::main [list -schematics $folder -lef $folder -out $file -cells nokit_cell]} message]
    return [list $code $message [file exists $file]]
}

# The committed CDL
test cdl-committed {every cell of the committed CDL matches its schematic and its LEF} -body {
    set cdl [cdltest::read_cdl [file join $root cdl burail.cdl]]
    set problems {}
    set schematics [lsort [glob -directory [file join $root cells] burail_*.spice]]
    foreach schematic $schematics {
        set cell [file rootname [file tail $schematic]]
        set found [cdltest::compare $cdl $cell $schematic [file join $root lef $cell.lef]]
        puts "  $cell: [llength [dict get $cdl $cell devices]] devices, [llength $found] differences"
        lappend problems {*}[lmap problem $found {string cat "$cell: " $problem}]
    }
    list [expr {[dict size $cdl] == [llength $schematics]}] $problems
} -result {1 {}}

test cdl-compare-finds {the comparison finds a changed width, a changed node and swapped ports} -body {
    set cdl [cdltest::read_cdl [file join $root cdl burail.cdl]]
    set cell burail_dnor_1
    set results {}
    foreach {index value} {{0 3} 0.5 {1 1 2} VNB} {
        set devices [dict get $cdl $cell devices]
        lset devices {*}$index $value
        set changed $cdl
        dict set changed $cell devices $devices
        lappend results [cdltest::compare $changed $cell [file join $root cells $cell.spice] \
            [file join $root lef $cell.lef]]
    }
    set changed $cdl
    dict set changed $cell ports [lreplace [dict get $cdl $cell ports] 0 1 A_F A_T]
    lappend results [cdltest::compare $changed $cell [file join $root cells $cell.spice] \
        [file join $root lef $cell.lef]]
    lmap result $results {llength $result}
} -result {1 1 1}

# The writer
test cdl-case {the case cell: LEF order, directions, kit model names and a continued device} -body {
    lassign [cdltest::write good {}] code message written
    set folder [file join $scratch cdl good]
    set cdl [cdltest::read_cdl [file join $folder nokit_cell.cdl]]
    list $code $written [dict get $cdl nokit_cell ports] [dict get $cdl nokit_cell info] \
        [lindex [dict get $cdl nokit_cell devices] 1] \
        [cdltest::compare $cdl nokit_cell [file join $folder nokit_cell.spice] [file join $folder nokit_cell.lef]]
} -result {0 1 {A B Y VGND VNB VPB VPWR} {A:I B:B Y:O VGND:I VNB:I VPB:I VPWR:I} {P2 {Y B VPWR VPB} pfet_01v8 0.55 0.15 2 1} {}}

test cdl-first-line {the file says which tool wrote it} -body {
    set in [open [file join $scratch cdl good nokit_cell.cdl]]
    gets $in line
    close $in
    set line
} -match glob -result {* written by char/cdl.tcl *}

test cdl-unknown-model {a device of a model the kit's CDL does not name} -body {
    cdltest::write model {{sky130_fd_pr__nfet_01v8 w=0.42 l=0.18} {nokit_nfet w=0.42 l=0.18}}
} -match glob -result {1 {*device XN2 is of the unknown model nokit_nfet*} 0}

test cdl-missing-port {a LEF pin missing from the schematic's ports} -body {
    cdltest::write port {"Y A B" "Y A"}
} -match glob -result {1 {*pin B of the LEF is missing from the ports*} 0}

test cdl-extra-port {a schematic port that the LEF does not have} -body {
    cdltest::write extra {"Y A B" "Y A B C"}
} -match glob -result {1 {*port C of the schematic is not a pin*} 0}

test cdl-port-twice {a port named twice} -body {
    cdltest::write twice {"Y A B" "Y A B A"}
} -match glob -result {1 {*port is named twice*} 0}

test cdl-no-width {a device with no w} -body {
    cdltest::write width {"+ w=0.55 l=0.15" "+ l=0.15"}
} -match glob -result {1 {*device XP2 has no w*} 0}

test cdl-garbled-length {a length that is not a number, and one of zero} -body {
    list [cdltest::write garbled {l=0.18 l=0.1x8}] [cdltest::write zero {l=0.18 l=0}]
} -match glob -result {{1 {*device XN2 has l=0.1x8, not a length*} 0} {1 {*device XN2 has l=0, not a length*} 0}}

test cdl-bad-count {m of 0 and a parameter the CDL does not carry} -body {
    list [cdltest::write count {m=2 m=0}] [cdltest::write nf {m=2 nf=2}]
} -match glob -result {{1 {*m=0, not a positive integer*} 0} {1 {*the parameter nf*} 0}}

test cdl-unread-line {an element that is not a device of the kit's models} -body {
    cdltest::write resistor {".ends" "R1 N1 VGND 10\n.ends"}
} -match glob -result {1 {*"R1 N1 VGND 10"*not a device*} 0}

test cdl-short-device {a device line with too few nodes} -body {
    cdltest::write short {"XN1 Y A N1 VNB" "XN1 Y A"}
} -match glob -result {1 {*device XN1 has 3 words before its parameters*} 0}

test cdl-no-ends {a schematic with no .ends} -body {
    cdltest::write ends {".ends" ""}
} -match glob -result {1 {*no .ends for .subckt nokit_cell*} 0}

test cdl-no-subckt {a schematic of another cell} -body {
    cdltest::write subckt {".subckt nokit_cell" ".subckt nokit_another"}
} -match glob -result {1 {*before .subckt nokit_cell*} 0}

test cdl-no-direction {a signal pin whose LEF gives no direction} -body {
    cdltest::write direction {} {"DIRECTION INOUT ;\n    USE SIGNAL" "USE SIGNAL"}
} -match glob -result {1 {*pin B has the direction ""*} 0}

test cdl-no-macro {a LEF without the cell's macro} -body {
    cdltest::write macro {} {"MACRO nokit_cell" "MACRO nokit_third"}
} -match glob -result {1 {*holds no pin of MACRO nokit_cell*} 0}

test cdl-missing-files {a missing schematic and a missing LEF} -body {
    set folder [file join $scratch cdl good]
    list [catch {cdl::main [list -schematics $scratch -lef $folder -out [file join $scratch none.cdl] -cells nokit_cell]} one] $one \
        [catch {cdl::main [list -schematics $folder -lef $scratch -out [file join $scratch none.cdl] -cells nokit_cell]} two] $two
} -match glob -result {1 {no schematic of nokit_cell *} 1 {no LEF of nokit_cell *}}

test cdl-no-schematics {a folder with no schematic at all} -body {
    file mkdir [file join $scratch cdl empty]
    catch {cdl::main [list -schematics [file join $scratch cdl empty] -out [file join $scratch none.cdl]]} message
    set message
} -match glob -result {no schematic burail_*.spice in *}
