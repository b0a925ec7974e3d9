# Guard ring check
source [file join [file dirname [info script]] lib.tcl]

if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}
set cases [file join $::root tests cases guard_ring]
set script [file join $::root checks guard_ring.py]

# Draw one case into a fresh folder and return its GDS
proc draw {name case} {
    set gds [file join [work_folder guard_ring $name] $case.gds]
    exec $::python [file join $::cases $case.py] $gds
    return $gds
}

# Write a netlist next to a GDS and return its path
proc netlist {gds text} {
    set path [file join [file dirname $gds] cell.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Run the check and return its output, or the failure and its last line
proc check {args} {
    set failed [catch {exec $::python $::script {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    foreach line [split $output "\n"] {
        puts "    $line"
    }
    set figures [regexp -all -line {^guard_ring_gaps = } $output]
    if {$failed} {
        if {$figures} {
            return "failed with a figure"
        }
        return "failed: [lindex [split [string trim $output] "\n"] end]"
    }
    if {$figures != 1} {
        return "printed $figures figure lines"
    }
    return $output
}

# Return the figure, or the failure
proc gaps {args} {
    set output [check {*}$args]
    if {[regexp -line {^guard_ring_gaps = (\d+)$} $output -> count]} {
        return $count
    }
    return $output
}

# Ring geometry
test guard_ring-closed "a closed vss ring around the domain gives 0" -body {
    gaps --gds [draw closed closed_ring] --cell ring_top
} -result 0

test guard_ring-gap "a gap one tap width wide gives 1" -body {
    gaps --gds [draw gap ring_gap] --cell ring_top
} -result 1

test guard_ring-other-net "a closed ring on vdd gives 1" -body {
    gaps --gds [draw other_net ring_vdd] --cell ring_top
} -result 1

test guard_ring-one-outside "a v66 n-well outside the ring gives 1 and is named" -body {
    check --gds [draw one_outside one_well_outside] --cell ring_top
} -match glob -result "*guard_ring_gaps = 1\nunenclosed well: (-9.000, 4.000) to (-5.000, 8.000) um"

test guard_ring-two-outside "two v66 n-wells outside the ring give 2" -body {
    gaps --gds [draw two_outside two_wells_outside] --cell ring_top
} -result 2

test guard_ring-loose-deep-well "a deep n-well on no net outside the ring gives 1" -body {
    gaps --gds [draw loose_deep_well loose_deep_well] --cell ring_top
} -result 1

# Inputs it cannot judge
test guard_ring-no-gds "a missing GDS fails" -body {
    gaps --gds [file join [work_folder guard_ring no_gds] missing.gds] --cell ring_top
} -match glob -result {failed: guard_ring: error: no GDS file *missing.gds}

test guard_ring-garbled-gds "a garbled GDS fails" -body {
    set gds [file join [work_folder guard_ring garbled] garbled.gds]
    set channel [open $gds w]
    puts $channel "HEADER garbled"
    close $channel
    gaps --gds $gds --cell ring_top
} -match glob -result {failed: guard_ring: error: cannot read GDS *}

test guard_ring-no-cell "a cell missing from the GDS fails" -body {
    gaps --gds [draw no_cell closed_ring] --cell no_such_cell
} -match glob -result {failed: guard_ring: error: no cell no_such_cell in *}

test guard_ring-no-tap "a layout without tap fails" -body {
    gaps --gds [draw no_tap no_tap] --cell ring_top
} -result {failed: guard_ring: error: layout ring_top has no shapes on tap 65/44}

test guard_ring-no-v66 "a layout without a v66 label fails" -body {
    gaps --gds [draw no_v66 no_domain] --cell ring_top
} -result {failed: guard_ring: error: no net is labelled v66 in ring_top}

# Cells with no 6.6 V domain
test guard_ring-expect-none "a cell without a v66 well gives 0" -body {
    gaps --gds [draw expect_none no_domain] --cell ring_top --expect-none
} -result 0

test guard_ring-expect-none-domain "a cell with a v66 well fails" -body {
    gaps --gds [draw expect_none_domain closed_ring] --cell ring_top --expect-none
} -result {failed: guard_ring: error: ring_top must have no v66 well but has 1}

# Netlist ports
test guard_ring-netlist-no-vss "a subckt without port vss fails" -body {
    set gds [draw netlist_no_vss closed_ring]
    gaps --gds $gds --cell ring_top --netlist [netlist $gds ".subckt ring_top v66 vdd\n.ends"]
} -match glob -result {failed: guard_ring: error: vss is not a port of .subckt ring_top in *}

test guard_ring-netlist-ports "a subckt with ports vss and v66 passes" -body {
    set gds [draw netlist_ports closed_ring]
    gaps --gds $gds --cell ring_top --netlist [netlist $gds ".SUBCKT RING_TOP VDD\n+ V66 VSS\n.ENDS"]
} -result 0

test guard_ring-netlist-missing "a missing netlist fails" -body {
    set gds [draw netlist_missing closed_ring]
    gaps --gds $gds --cell ring_top --netlist [file join [file dirname $gds] missing.spice]
} -match glob -result {failed: guard_ring: error: cannot read netlist *}

# Real layout
test guard_ring-hv-stack "hv_stack has its 6.6 V domain inside the vss ring" -body {
    exec make -C $::root build/gds/hv_stack.gds build/netlist/hv_stack.spice 2>@1
    gaps --gds [file join $::root build gds hv_stack.gds] --cell hv_stack \
        --netlist [file join $::root build netlist hv_stack.spice]
} -result 0

cleanupTests
