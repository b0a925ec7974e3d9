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

# Run the check and return its output, or the failure and its last line.
# The test layouts' own domains table is used unless the case names one.
proc check {args} {
    if {"--domains" ni $args} {
        lappend args --domains [file join $::cases domains.tsv]
    }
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

# Wells on 6.6 V nets other than v66
test guard_ring-d66-outside "an n-well on the 6.6 V net q1 outside the ring gives 1" -body {
    check --gds [draw d66_outside d66_well_outside] --cell ring_top
} -match glob -result "*guard_ring_gaps = 1\nunenclosed well: (-9.000, 4.000) to (-5.000, 8.000) um"

test guard_ring-d66-inside "the same q1 n-well inside the ring gives 0" -body {
    gaps --gds [draw d66_inside d66_well_inside] --cell ring_top
} -result 0

test guard_ring-d66-not-listed "the q1 n-well outside the ring counts only while q1 is a 6.6 V net" -body {
    set table [file join [work_folder guard_ring d66_not_listed] domains.tsv]
    set channel [open $table w]
    puts $channel "cell\td66_nets\nring_top\tv66"
    close $channel
    gaps --gds [draw d66_not_listed_gds d66_well_outside] --cell ring_top --domains $table
} -result 0

test guard_ring-low-outside "an n-well on v33 outside the ring is not counted" -body {
    gaps --gds [draw low_outside low_well_outside] --cell ring_top
} -result 0

test guard_ring-unlabelled-well "an n-well on a net without a label fails" -body {
    gaps --gds [draw unlabelled unlabelled_well] --cell ring_top
} -result {failed: guard_ring: error: an n-well at (-9.000, 4.000) to (-5.000, 8.000) um is on a net without a label, so its domain is unknown}

# Domains table
test guard_ring-domains-missing "a missing domains table fails" -body {
    gaps --gds [draw domains_missing closed_ring] --cell ring_top --domains [file join $::cases no_such.tsv]
} -match glob -result {failed: guard_ring: error: cannot read domains table *}

test guard_ring-domains-no-row "a domains table without the cell fails" -body {
    gaps --gds [draw domains_no_row closed_ring] --cell ring_top --domains [file join $::cases domains_no_row.tsv]
} -match glob -result {failed: guard_ring: error: * has no row for ring_top}

test guard_ring-domains-header "a domains table with other columns fails" -body {
    gaps --gds [draw domains_header closed_ring] --cell ring_top --domains [file join $::cases domains_bad_header.tsv]
} -match glob -result {failed: guard_ring: error: * the header is not cell, d66_nets}

test guard_ring-domains-none-mixed "none beside a net fails" -body {
    gaps --gds [draw domains_mixed closed_ring] --cell ring_top --domains [file join $::cases domains_none_mixed.tsv]
} -match glob -result {failed: guard_ring: error: *'none' stands alone}

test guard_ring-domains-no-v66 "a cell with a domain but no v66 in the table fails" -body {
    gaps --gds [draw domains_no_v66 closed_ring] --cell ring_top --domains [file join $::cases domains_none.tsv]
} -match glob -result {failed: guard_ring: error: * does not list v66 for ring_top}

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
    set gds [draw no_cell closed_ring]
    set table [file join [file dirname $gds] domains.tsv]
    set channel [open $table w]
    puts $channel "cell\td66_nets\nno_such_cell\tv66"
    close $channel
    gaps --gds $gds --cell no_such_cell --domains $table
} -match glob -result {failed: guard_ring: error: no cell no_such_cell in *}

test guard_ring-no-tap "a layout without tap fails" -body {
    gaps --gds [draw no_tap no_tap] --cell ring_top
} -result {failed: guard_ring: error: layout ring_top has no shapes on tap 65/44}

test guard_ring-no-v66 "a layout without a v66 label fails" -body {
    gaps --gds [draw no_v66 no_domain] --cell ring_top
} -result {failed: guard_ring: error: no net is labelled v66 in ring_top}

# Cells with no 6.6 V domain
test guard_ring-expect-none "a cell without a v66 well gives 0" -body {
    gaps --gds [draw expect_none no_domain] --cell ring_top --expect-none \
        --domains [file join $::cases domains_none.tsv]
} -result 0

test guard_ring-expect-none-domain "a cell with a v66 well fails" -body {
    gaps --gds [draw expect_none_domain closed_ring] --cell ring_top --expect-none \
        --domains [file join $::cases domains_none.tsv]
} -result {failed: guard_ring: error: ring_top must have no 6.6 V well but has 1}

test guard_ring-expect-none-listed "a cell that must have no domain but has 6.6 V nets in the table fails" -body {
    gaps --gds [draw expect_none_listed no_domain] --cell ring_top --expect-none
} -match glob -result {failed: guard_ring: error: * gives ring_top 6.6 V nets, but it must have none}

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

# Real layouts
foreach cell {hv_stack ls_6v6 clamp} {
    test guard_ring-$cell "$cell has its 6.6 V wells inside the vss ring" -body {
        exec make -C $::root build/gds/$cell.gds build/netlist/$cell.spice 2>@1
        gaps --gds [file join $::root build gds $cell.gds] --cell $cell \
            --netlist [file join $::root build netlist $cell.spice] \
            --domains [file join $::root data domains.tsv]
    } -result 0
}

# Domains table against the schematics
test guard_ring-domains-nets "every 6.6 V net in the domains table is a net of its cell's schematic" -body {
    set channel [open [file join $::root data domains.tsv]]
    set rows [split [read $channel] "\n"]
    close $channel
    set unknown {}
    foreach row [lrange [lsearch -all -inline -not -regexp $rows {^\s*(#|$)}] 1 end] {
        lassign [split $row "\t"] cell nets
        if {$nets eq "none"} continue
        exec make -C $::root build/netlist/$cell.spice 2>@1
        set channel [open [file join $::root build netlist $cell.spice]]
        set text [string tolower [read $channel]]
        close $channel
        foreach net $nets {
            if {![regexp "\[\\s=\]${net}(\\s|\$)" $text]} {
                lappend unknown $cell:$net
            }
        }
    }
    set unknown
} -result {}

cleanupTests
