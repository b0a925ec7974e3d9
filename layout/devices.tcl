# Thick-oxide device cells

source [file join [file dirname [info script]] magtools.tcl]
source [file join [file dirname [info script]] fingers.tcl]

namespace eval devices {
    # Gate length of every switch, um
    variable length 0.5

    # Devices drawn so far
    variable drawn 0
}

# Draw one g5v0d10v5 device with its guard ring, and return its geometry.
# kind is nfet or pfet; sides lists the guard ring sides (left, right) that get metal1.
proc devices::draw {kind width sides {gate_length ""}} {
    variable length
    set gate [expr {$gate_length eq "" ? $length : $gate_length}]
    set count [finger_count $width]
    set each [finger_width $width]
    set params [dict create w $each l $gate nf $count guard 1 topc 1 botc 0 \
        viagl [expr {"left" in $sides ? 100 : 0}] \
        viagr [expr {"right" in $sides ? 100 : 0}] \
        viagt 0 viagb 0]

    # Draw the cell under a name of its own, once for each set of parameters, and place it
    # clear of the others. Magic's own gencell names can repeat for different parameters.
    variable drawn
    incr drawn
    box values [expr {100 * $drawn}]um 0 [expr {100 * $drawn}]um 0
    set cell [string map {. p} "dev_${kind}_w${each}_l${gate}_nf${count}_[join [lsort $sides] _]"]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set type sky130_fd_pr__${kind}_g5v0d10v5
        set params [dict merge [sky130::${type}_defaults] $params]
        set params [sky130::${type}_check $params]
        set saved [box values]
        set previous_units [units]
        units internal
        cellname create $cell
        pushstack $cell
        box values 0 0 0 0
        sky130::${type}_draw $params
        popstack
        units {*}$previous_units
        box values {*}$saved
        writeall force $cell
    }
    set instance [getcell $cell]

    # Read back what the generator drew
    set rects [magtools::read_rects $cell.mag]
    set prefix [expr {$kind eq "nfet" ? "mvn" : "mvp"}]
    set tap [expr {$kind eq "nfet" ? "mvpsubdiff" : "mvnsubdiff"}]
    set well [expr {$kind eq "nfet" ? "pwell" : "nwell"}]

    # Source and drain columns, left to right; a cell drawn twice holds its contacts in pieces
    set spans [dict create]
    foreach rect [magtools::layer $rects ${prefix}diffc] {
        lassign $rect x0 y0 x1 y1
        set x [format %.3f [expr {($x0 + $x1) / 2.0}]]
        if {[dict exists $spans $x]} {
            lassign [dict get $spans $x] a b
            set y0 [expr {min($a, $y0)}]
            set y1 [expr {max($b, $y1)}]
        }
        dict set spans $x [list $y0 $y1]
    }
    set columns {}
    dict for {x span} $spans {
        lappend columns [list $x {*}$span]
    }
    set columns [lsort -real -index 0 $columns]
    if {[llength $columns] != $count + 1} {
        error "$cell: found [llength $columns] source and drain columns, expected [expr {$count + 1}]"
    }

    # Top gate pads on metal1
    set pads {}
    foreach contact [magtools::layer $rects polycont] {
        lassign $contact cx0 cy0 cx1 cy1
        if {$cy0 < 0} continue
        set hits {}
        foreach rect [magtools::layer $rects metal1] {
            lassign $rect x0 y0 x1 y1
            if {$x1 >= $cx0 && $x0 <= $cx1 && $y1 >= $cy0 && $y0 <= $cy1} {
                lappend hits $rect
            }
        }
        lappend pads [magtools::bbox $hits]
    }
    if {[llength $pads] != $count} {
        error "$cell: found [llength $pads] gate pads, expected $count"
    }

    # Guard ring and the centres of its two upright sides
    set ring [magtools::bbox [magtools::layer $rects $tap]]
    set uprights {}
    foreach rect [magtools::layer $rects ${tap}cont] {
        lassign $rect x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0} {
            lappend uprights [expr {($x0 + $x1) / 2.0}]
        }
    }
    set uprights [lsort -real $uprights]
    if {[llength $uprights] < 2} {
        error "$cell: guard ring has no upright sides"
    }

    # Guard ring sides on metal1
    set left [lindex $columns 0 0]
    set right [lindex $columns end 0]
    set metal {}
    foreach side $sides {
        set hits {}
        foreach rect [magtools::layer $rects metal1] {
            lassign $rect x0 y0 x1 y1
            if {($side eq "left" && $x1 < $left - 0.3) || ($side eq "right" && $x0 > $right + 0.3)} {
                lappend hits $rect
            }
        }
        dict set metal $side [magtools::bbox $hits]
    }

    return [dict create instance $instance cell $cell kind $kind fingers $count \
        columns $columns pads [lsort -real -index 0 $pads] ring $ring metal $metal \
        sides [list [lindex $uprights 0] [lindex $uprights end]] \
        well [magtools::bbox [magtools::layer $rects $well]]]
}

# Move a drawn device so that its origin lands at x y, and shift its geometry to match
proc devices::place {device x y} {
    lassign [dict get $device well] x0 y0
    select cell [dict get $device instance]
    move to [expr {$x + $x0}]um [expr {$y + $y0}]um
    select clear
    dict set device origin [list $x $y]
    return $device
}

# Return a rectangle of a placed device in top-cell coordinates
proc devices::shift {device rect} {
    lassign [dict get $device origin] dx dy
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Return the x centre of a placed device's metal1 ring side
proc devices::side_x {device side} {
    lassign [shift $device [dict get $device metal $side]] x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

# Return the box around a placed device's gate pads
proc devices::gate_box {device} {
    set pads {}
    foreach pad [dict get $device pads] {
        lappend pads [shift $device $pad]
    }
    return [magtools::bbox $pads]
}

# Return the x centers of the even (first) or odd (second) columns in top-cell coordinates
proc devices::column_x {device parity} {
    lassign [dict get $device origin] dx
    set result {}
    set index 0
    foreach column [dict get $device columns] {
        if {($index % 2 == 0) == ($parity eq "first")} {
            lappend result [expr {[lindex $column 0] + $dx}]
        }
        incr index
    }
    return $result
}
