# Layout helpers

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root layout fingers.tcl]
source [file join $::root layout magtools.tcl]

# Finger split
test fingers-count "widths split into fingers of at most 5 um" -body {
    lmap width {0.42 5.0 5.005 9.0 27.0} {finger_count $width}
} -result {1 1 2 2 6}

test fingers-width "finger width of a split width" -body {
    lmap width {9.0 27.0 2.25} {finger_width $width}
} -result {4.5 4.5 2.25}

test fingers-off-grid "a width that splits off the 5 nm grid fails" -body {
    finger_width 5.013
} -returnCodes error -match glob -result {*does not split*}

# Widths file
test widths-complete "the widths file gives all four stack devices" -body {
    source [file join $::root data widths.tcl]
    lmap device {n0 n1 p1 p0} {string is double -strict [device_width $widths hv_stack $device]}
} -result {1 1 1 1}

test widths-missing "a device missing from the widths file fails" -body {
    device_width {hv_stack {n0 9.0}} hv_stack p0
} -returnCodes error -result {no width for hv_stack p0}

# Reading a saved cell
test rects-read "rectangles come back in um, by layer" -body {
    set path [file join [work_folder layout rects] cell.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect -100 0 200 40\n<< end >>"
    close $channel
    magtools::layer [magtools::read_rects $path] metal1
} -result {{-0.5 0.0 1.0 0.2}}

test rects-missing "a missing cell file fails" -body {
    magtools::read_rects [file join $::root build no_such_cell.mag]
} -returnCodes error -match glob -result {*is missing}

# Track packing of the row generator
source [file join $::root layout rowcell.tcl]

# Return the packed track index of each of nets
proc packed {spans nearest nets} {
    set tracks [rowcell::assign_tracks $spans $nearest 1]
    lmap net $nets {dict get $tracks $net}
}

test pack-apart "two nets with disjoint spans share a track, in either order" -body {
    list [packed {a {0 1} b {3 4}} {} {a b}] [packed {b {3 4} a {0 1}} {} {a b}] \
        [packed {a {0 1} b {3 4}} {b a} {a b}]
} -result {{0 0} {0 0} {0 0}}

test pack-overlap "two nets whose spans overlap take a track each, in either order" -body {
    list [packed {a {0 3} b {2 5}} {} {a b}] [packed {b {2 5} a {0 3}} {} {a b}] \
        [packed {a {0 3} b {2 5}} {b a} {a b}]
} -result {{0 1} {0 1} {1 0}}

test pack-close "two nets closer than the clearance take a track each, in either order" -body {
    list [packed {a {0 1} b {2 3}} {} {a b}] [packed {b {2 3} a {0 1}} {} {a b}] \
        [packed {a {0 1} b {2 3}} {b a} {a b}]
} -result {{0 1} {0 1} {1 0}}

test pack-left-edge "nets after the nearest ones are packed by left edge, not by first use" -body {
    packed {c {4 5} a {0 1} b {2.5 3.5}} {} {a b c}
} -result {0 0 1}

test pack-off "unpacked, every net has a track of its own, the nearest nets first" -body {
    rowcell::assign_tracks {a {0 1} b {3 4} c {6 7}} {c} 0
} -result {c 0 a 1 b 2}

test pack-missing "a nearest net that reaches no device fails" -body {
    rowcell::assign_tracks {a {0 1}} {a x} 1
} -returnCodes error -result {net x reaches no device}

# Device tables of the row cells against their schematics
source [file join $::root layout oneshot.tcl]
source [file join $::root layout interlock.tcl]

# Return the devices of a subcircuit netlist as name -> {kind length width d g s b}
proc netlist_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set result [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_g5v0d10v5\s} $line -> name d g s b kind]} {
            continue
        }
        regexp {\sL=(\S+)} $line -> length
        regexp {\sW=(\S+)} $line -> width
        dict set result [string tolower $name] [list $kind $length $width $d $g $s $b]
    }
    return $result
}

# Return the devices of a generator's table in the same form
proc table_devices {cell groups widths} {
    set result [dict create]
    foreach {kind devices} $groups {
        foreach {name type length nets} $devices {
            dict set result $name [list $type $length [device_width $widths $cell $name] {*}$nets]
        }
    }
    return $result
}

# Return the devices on which two device dicts differ, with both entries
proc device_differences {table schematic} {
    set differences {}
    foreach name [lsort -unique [concat [dict keys $table] [dict keys $schematic]]] {
        set drawn [expr {[dict exists $table $name] ? [dict get $table $name] : "missing"}]
        set expected [expr {[dict exists $schematic $name] ? [dict get $schematic $name] : "missing"}]
        set same [expr {[llength $drawn] == [llength $expected]}]
        foreach a $drawn b $expected {
            if {!$same} break
            if {[string is double -strict $a] && [string is double -strict $b]} {
                set same [expr {abs($a - $b) < 1e-9}]
            } else {
                set same [expr {$a eq $b}]
            }
        }
        if {!$same} {
            lappend differences [list $name $drawn $expected]
        }
    }
    return $differences
}

foreach cell {oneshot interlock} {
    test table-$cell "the $cell generator draws the devices, nets, lengths and widths of its schematic" -body {
        source [file join $::root data widths.tcl]
        exec make -C $::root build/netlist/$cell.spice 2>@1
        set schematic [netlist_devices [file join $::root build netlist $cell.spice]]
        puts "    $cell: [dict size $schematic] devices in the schematic"
        device_differences [table_devices $cell [set ${cell}::groups] $widths] $schematic
    } -result {}
}

test table-wrong-net "a gate on the wrong net is reported with both entries" -body {
    device_differences {mo {nfet 1 4.0 m vss vss vss}} {mo {nfet 1 4.0 m iwin vss vss}}
} -result {{mo {nfet 1 4.0 m vss vss vss} {nfet 1 4.0 m iwin vss vss}}}

test table-missing-device "a device drawn but not in the schematic, and one the other way, are both reported" -body {
    device_differences {la {pfet 0.5 2.0 x v33 gp gp}} {lb {nfet 0.5 2.0 x v33 y y}}
} -result {{la {pfet 0.5 2.0 x v33 gp gp} missing} {lb missing {nfet 0.5 2.0 x v33 y y}}}

test table-width "widths that differ by a step of the grid are reported, equal ones in another spelling are not" -body {
    device_differences {dn {nfet 1.96 5.0 cd clk vss vss} dp {pfet 0.5 2 cd clk vdd vdd}} \
        {dn {nfet 1.96 5.005 cd clk vss vss} dp {pfet 0.5 2.0 cd clk vdd vdd}}
} -result {{dn {nfet 1.96 5.0 cd clk vss vss} {nfet 1.96 5.005 cd clk vss vss}}}

cleanupTests
