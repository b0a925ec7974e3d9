# hv_stack layout

source [file join [file dirname [info script]] domain.tcl]

namespace eval hv_stack {
    # Device spacing, um
    variable island_gap 1.0
    variable domain_gap 0.6

    # Wiring, um
    variable strap_inner 0.3
    variable strap_outer 1.3
    variable riser_width 0.5
    variable pad_size 1.0
    variable pad_clear 1.0
}

# Draw the stack into the current cell from its four widths in um
proc hv_stack::draw {n0 n1 p1 p0} {
    variable island_gap
    variable domain_gap
    variable strap_inner
    variable strap_outer
    variable riser_width
    variable pad_size
    variable pad_clear

    # Draw the devices
    set devices [dict create \
        n0 [devices::draw nfet $n0 {left}] \
        n1 [devices::draw nfet $n1 {left}] \
        p1 [devices::draw pfet $p1 {}] \
        p0 [devices::draw pfet $p0 {right}]]

    # Place them in a row: the p-well islands apart, the pfet rings shared
    set edge 0.0
    foreach name {n0 n1 p1 p0} {
        set device [dict get $devices $name]
        set wx0 [lindex [dict get $device well] 0]
        switch $name {
            n0 {set x [expr {-$wx0}]}
            n1 {set x [expr {$edge + $island_gap - $wx0}]}
            p1 {set x [expr {$edge + $domain_gap - $wx0}]}
            p0 {set x [expr {$shared - [lindex [dict get $device sides] 0]}]}
        }
        set device [devices::place $device $x 0.0]
        dict set devices $name $device
        set edge [lindex [devices::shift $device [dict get $device well]] 2]
        set shared [expr {$x + [lindex [dict get $device sides] 1]}]
    }

    # 6.6 V domain around the devices
    lassign [domain::enclose [dict values $devices]] inner outer
    lassign $inner nx0 ny0 nx1 ny1
    lassign $outer px0 py0 px1 py1
    set ring_width $domain::ring_width
    set half [expr {$ring_width / 2.0}]

    # Strap rows below (A) and above (B) the device centres
    set half_height 1e9
    foreach name {n0 n1 p1 p0} {
        foreach column [dict get $devices $name columns] {
            set half_height [expr {min($half_height, -[lindex $column 1], [lindex $column 2])}]
        }
    }
    set outer [expr {min($strap_outer, $half_height - 0.1)}]
    if {$outer - $strap_inner < 0.4} {
        error "fingers of [expr {2 * $half_height}] um leave no room for the straps"
    }
    set a0 [expr {-$outer}]
    set a1 [expr {-$strap_inner}]
    set b0 $strap_inner
    set b1 $outer
    set n0 [dict get $devices n0]
    set n1 [dict get $devices n1]
    set p1 [dict get $devices p1]
    set p0 [dict get $devices p0]

    # vss: p+ ring, N0's ring and sources
    set ring_left [expr {$px0 - $half}]
    set vias [list $ring_left [devices::side_x $n0 left] {*}[devices::column_x $n0 first]]
    magtools::strap $vias $a0 $a1

    # nm: N0's drains, N1's ring and sources
    set vias [concat [devices::column_x $n0 second] [list [devices::side_x $n1 left]] [devices::column_x $n1 first]]
    magtools::strap $vias $b0 $b1
    magtools::net_label nm metal2 [lindex $vias 0] $b0 [lindex $vias end] $b1

    # cath: N1's and P1's drains
    set vias [concat [devices::column_x $n1 second] [devices::column_x $p1 second]]
    magtools::strap $vias $a0 $a1
    set cath_x [expr {([lindex [devices::column_x $n1 second] end] + [lindex [devices::column_x $p1 second] 0]) / 2.0}]

    # pm: P1's sources and P0's drains
    set vias [concat [devices::column_x $p1 first] [devices::column_x $p0 second]]
    magtools::strap $vias $b0 $b1
    magtools::net_label pm metal2 [lindex $vias 0] $b0 [lindex $vias end] $b1

    # v66: P0's sources, its ring and the n+ ring
    set ring_right [expr {$nx1 + $half}]
    set vias [concat [devices::column_x $p0 first] [list [devices::side_x $p0 right] $ring_right]]
    magtools::strap $vias $a0 $a1

    # Gate straps on metal1, N1 and P1 joined across the gap on v33
    set gn_x [gate_strap $n0]
    set gp_x [gate_strap $p0]
    lassign [devices::gate_box $n1] - left_y0 left_x1 left_y1
    lassign [devices::gate_box $p1] right_x0 right_y0 - right_y1
    gate_strap $n1
    gate_strap $p1
    set v33_x $cath_x
    magtools::paint_rect metal1 $left_x1 $left_y0 [expr {$v33_x + 0.13}] $left_y1
    magtools::paint_rect metal1 [expr {$v33_x - 0.13}] $right_y0 $right_x0 $right_y1
    magtools::paint_rect metal1 [expr {$v33_x - 0.13}] [expr {min($left_y0, $right_y0)}] \
        [expr {$v33_x + 0.13}] [expr {max($left_y1, $right_y1)}]

    # Risers to the pads above and below the rings
    set top [expr {$py1 + $ring_width + $pad_clear}]
    set bottom [expr {$py0 - $ring_width - $pad_clear}]
    foreach {name x y} [list gn $gn_x [gate_y $n0] v33 $v33_x [gate_y $n1] gp $gp_x [gate_y $p0]] {
        gate_via $x $y
        riser $x $y [expr {$top + $pad_size}]
        set pads($name) [list [expr {$x - $pad_size / 2}] $top [expr {$x + $pad_size / 2}] [expr {$top + $pad_size}]]
    }
    riser $cath_x [expr {$bottom - $pad_size}] $a1
    set pads(cath) [list [expr {$cath_x - $pad_size / 2}] [expr {$bottom - $pad_size}] \
        [expr {$cath_x + $pad_size / 2}] $bottom]
    foreach name {gn v33 gp cath} {
        magtools::paint_rect metal2 {*}$pads($name)
    }

    # Ports in the schematic's order
    magtools::port_label cath metal2 1 {*}$pads(cath)
    magtools::port_label gn metal2 2 {*}$pads(gn)
    magtools::port_label gp metal2 3 {*}$pads(gp)
    magtools::port_label v33 metal2 4 {*}$pads(v33)
    magtools::port_label v66 metal1 5 [expr {$ring_right - 0.17}] $ny0 [expr {$ring_right + 0.17}] [expr {$ny0 + 1.0}]
    set vss_x [expr {$px1 + $half}]
    magtools::port_label vss metal1 6 [expr {$vss_x - 0.17}] $py0 [expr {$vss_x + 0.17}] [expr {$py0 + 1.0}]
}

# Join a device's gate pads with metal1 and return the strap's x centre
proc hv_stack::gate_strap {device} {
    lassign [devices::gate_box $device] x0 y0 x1 y1
    magtools::paint_rect metal1 $x0 $y0 $x1 $y1
    return [expr {($x0 + $x1) / 2.0}]
}

# Return the top of a device's gate strap in top-cell coordinates
proc hv_stack::gate_y {device} {
    lassign [devices::shift $device [lindex [dict get $device pads] 0]] - y0 - y1
    return $y1
}

# Paint a via1 that sits on the top edge of a gate strap, away from the drains below
proc hv_stack::gate_via {x top} {
    set x0 [expr {$x - 0.13}]
    set x1 [expr {$x + 0.13}]
    magtools::paint_rect metal1 $x0 [expr {$top - 0.2}] $x1 [expr {$top + 0.36}]
    magtools::paint_rect metal2 $x0 [expr {$top - 0.03}] $x1 [expr {$top + 0.39}]
    magtools::paint_rect via1 $x0 $top $x1 [expr {$top + 0.26}]
}

# Paint a metal2 riser between two heights
proc hv_stack::riser {x y0 y1} {
    variable riser_width
    set half [expr {$riser_width / 2.0}]
    magtools::paint_rect metal2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}
