# Two-row cell generator

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval tworow {
    # Gaps between guard rings, um
    variable gap_same 0.4
    variable gap_island 1.0
    variable gap_wells 2.2
    variable gap_domain 3.4

    # Riser and track metal, um
    variable riser 0.3
    variable track 0.3
    variable pitch 0.7
    variable clear 1.0
    variable separation 0.66
}

# Draw the devices of one row and place them left to right from x 0 at height 0.
# groups is a list of {kind devices} as in rowcell; returns the placed devices, each
# with its group's index and kind added.
proc tworow::place_row {cell groups widths} {
    variable gap_same
    variable gap_island
    variable gap_wells
    variable gap_domain

    set placed {}
    set x 0.0
    set previous ""
    set index 0
    foreach {kind devices} $groups {
        if {$previous ne ""} {
            set x [expr {$x + ($kind eq "domain" || $previous eq "domain" ? $gap_domain : $gap_wells)}]
        }
        if {$kind eq "domain"} {
            set x [expr {$x + [domain::margin]}]
        }
        if {$kind eq "own"} {
            set x [expr {$x + [domain::guard_margin]}]
        }
        set first 1
        set last_kind ""
        foreach {name type length nets} $devices {
            lassign $nets d g s b
            set device [devices::draw $type [device_width $widths $cell $name] {left} $length]
            set device [dict merge $device [dict create name $name kind $type d $d g $g s $s b $b \
                group $index group_kind $kind first $first]]
            lassign [dict get $device well] wx0 - wx1

            # Keep rings of one well close, wells of different nets apart
            if {!$first} {
                if {$kind eq "own"} {
                    set x [expr {$x + $gap_wells}]
                } elseif {$kind eq "domain" && ($type eq "nfet" || $last_kind eq "nfet")} {
                    set x [expr {$x + $gap_island}]
                } else {
                    set x [expr {$x + $gap_same}]
                }
            }
            set device [devices::place $device [expr {$x - $wx0}] 0.0]
            set x [expr {$x - $wx0 + $wx1}]
            lappend placed $device
            set first 0
            set last_kind $type
        }
        if {$kind eq "domain"} {
            set x [expr {$x + [domain::margin]}]
        }
        if {$kind eq "own"} {
            set x [expr {$x + [domain::guard_margin]}]
        }
        set previous $kind
        incr index
    }
    return $placed
}

# Move every device of a row right by dx
proc tworow::shift_row {devices dx} {
    set moved {}
    foreach device $devices {
        lassign [dict get $device origin] ox oy
        lappend moved [devices::place $device [expr {$ox + $dx}] $oy]
    }
    return $moved
}

# Return whether a device's body needs a riser: wells shared by a group or lying in the
# 6.6 V domain are tied through their well, so only the first device of a shared n-well
# and every p-well island and substrate device carry one
proc tworow::body_riser {device} {
    switch [dict get $device group_kind] {
        nwell {return [dict get $device first]}
        domain {return [expr {[dict get $device kind] eq "nfet"}]}
        default {return 1}
    }
}

# Return the terminals of a placed device as {net x y}, in top-cell coordinates
proc tworow::terminals {device} {
    lassign [dict get $device origin] dx dy
    set columns [dict get $device columns]
    set first_x [devices::column_x $device first]
    set second_x [devices::column_x $device second]
    set result {}
    if {[llength $columns] == 2} {
        set pad_bottom [lindex [devices::shift $device [lindex [dict get $device pads] 0]] 1]
        set y [expr {min($dy, $pad_bottom - 0.32)}]
        lappend result [list [dict get $device s] [lindex $first_x 0] $y]
        lappend result [list [dict get $device d] [lindex $second_x 0] $y]
    } else {
        set outer [strap_outer $device]
        lappend result [list [dict get $device s] [lindex $first_x 0] [expr {$dy + (-0.15 - $outer) / 2}]]
        lappend result [list [dict get $device d] [lindex $second_x 0] [expr {$dy + (0.15 + $outer) / 2}]]
    }
    lassign [devices::gate_box $device] gx0 gy0 gx1 gy1
    lassign [devices::shift $device [dict get $device ring]] rx0 - rx1
    lappend result [list [dict get $device g] [expr {$rx1 + 0.1}] [expr {($gy0 + $gy1) / 2}]]
    if {[body_riser $device]} {
        lappend result [list [dict get $device b] [devices::side_x $device left] $dy]
    }
    return $result
}

# Return the outer edge of the source and drain straps of a device with several fingers
proc tworow::strap_outer {device} {
    set half 1e9
    foreach column [dict get $device columns] {
        set half [expr {min($half, -[lindex $column 1], [lindex $column 2])}]
    }
    set outer [expr {min(1.0, $half - 0.1)}]
    if {$outer < 0.55} {
        error "[dict get $device name]: fingers of [expr {2 * $half}] um are too short for two straps"
    }
    return $outer
}

# Paint the terminal stacks of a placed device: straps and vias up to metal3
proc tworow::connect {device} {
    lassign [dict get $device origin] dx dy
    set first_x [devices::column_x $device first]
    set second_x [devices::column_x $device second]
    set terminals [terminals $device]
    if {[llength [dict get $device columns]] == 2} {
        foreach item [lrange $terminals 0 1] {
            rowcell::stack [lindex $item 1] [lindex $item 2]
        }
    } else {
        set outer [strap_outer $device]
        magtools::strap $first_x [expr {$dy - $outer}] [expr {$dy - 0.15}]
        magtools::strap $second_x [expr {$dy + 0.15}] [expr {$dy + $outer}]
        foreach item [lrange $terminals 0 1] {
            rowcell::via2 [lindex $item 1] [lindex $item 2]
        }
    }

    # Gate pads joined and carried over the ring's right side
    lassign [devices::gate_box $device] gx0 gy0 gx1 gy1
    lassign [lindex $terminals 2] - gate_x gate_y
    magtools::paint_rect metal1 $gx0 $gy0 [expr {$gate_x + 0.16}] $gy1
    rowcell::stack $gate_x $gate_y

    # Body on the ring's left side
    if {[body_riser $device]} {
        rowcell::stack [devices::side_x $device left] $dy
    }
}

# Return an x between x0 and x1, nearest their middle, at least one riser separation from
# every riser, or "" when there is none
proc tworow::free_column {risers net x0 x1} {
    variable separation
    set middle [expr {($x0 + $x1) / 2}]
    set best ""
    for {set x $x0} {$x <= $x1 + 1e-9} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach item $risers {
            if {abs([lindex $item 1] - $x) < $separation} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {
            set best $x
        }
    }
    return $best
}

# Pack nets onto tracks, left edge first: spans is a dict of net -> {x0 x1}.
# Returns a dict of net -> track index, 0 for the track nearest the row.
proc tworow::pack {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set tracks [dict create]
    set track 0
    while {[llength $order]} {
        set right -1e9
        set left_over {}
        foreach item $order {
            lassign $item net x0 x1
            if {$x0 >= $right + 0.3} {
                dict set tracks $net $track
                set right $x1
            } else {
                lappend left_over $item
            }
        }
        set order $left_over
        incr track
    }
    return $tracks
}

# Check that the risers of one row keep their columns apart
proc tworow::check_columns {risers} {
    variable separation
    set sorted [lsort -real -index 1 $risers]
    for {set n 1} {$n < [llength $sorted]} {incr n} {
        lassign [lindex $sorted [expr {$n - 1}]] net_a x_a
        lassign [lindex $sorted $n] net_b x_b
        if {$net_a ne $net_b && $x_b - $x_a < $separation} {
            error "risers of $net_a and $net_b are only [format %.3f [expr {$x_b - $x_a}]] um apart"
        }
    }
}

# Return the span of x values of a list of risers, widened for the via pads
proc tworow::span {xs} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}

# Paint a metal2 track segment at y over x0 x1
proc tworow::track {x0 x1 y} {
    variable track
    set half [expr {$track / 2}]
    magtools::paint_rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Paint a metal3 riser at x from y0 to y1 with a via to metal2 at y1
proc tworow::riser {x y0 y1} {
    variable riser
    set half [expr {$riser / 2}]
    magtools::paint_rect metal3 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    rowcell::via2 $x $y1
}

# Pack the nets of a list of risers onto tracks, the spans widened to any extra x given
# for a net in reach. Returns {spans tracks count}.
proc tworow::layer {risers {reach {}}} {
    set xs [dict create]
    foreach item $risers {
        dict lappend xs [lindex $item 0] [lindex $item 1]
    }
    set spans [dict create]
    dict for {net list} $xs {
        if {[dict exists $reach $net]} {
            lappend list [dict get $reach $net]
        }
        dict set spans $net [span $list]
    }
    set tracks [pack $spans]
    return [list $spans $tracks [expr {[tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1}]]
}

# Return the highest and lowest y of the wells of placed devices
proc tworow::extent {devices} {
    set low 1e9
    set high -1e9
    foreach device $devices {
        lassign [devices::shift $device [dict get $device well]] - y0 - y1
        set low [expr {min($low, $y0)}]
        set high [expr {max($high, $y1)}]
    }
    return [list $low $high]
}

# Draw a cell in two rows with a routing channel between them.
# bottom and top are group tables as in rowcell. Nets of the top row alone are routed in a
# band above its devices, inside the 6.6 V domain, to keep their wiring short; nets of
# both rows cross the channel. bottom_rail and top_rail list the nets that leave the rows
# downwards and upwards to rails of their own. ports lists the port nets in order; labels
# lists inner nets to label; align names a top and a bottom device to stand one above the other.
proc tworow::draw {cell bottom top widths bottom_rail top_rail ports labels {align {}}} {
    variable pitch
    variable clear
    variable track
    variable separation

    # Draw both rows at height 0, so that their columns are known
    set lower [place_row $cell $bottom $widths]
    set upper [place_row $cell $top $widths]

    # Shift one row so that the named pair of devices, top then bottom, stand one above the other
    if {[llength $align]} {
        lassign $align top_name bottom_name
        foreach device $upper {
            if {[dict get $device name] eq $top_name} {
                set top_x [lindex [dict get $device origin] 0]
            }
        }
        foreach device $lower {
            if {[dict get $device name] eq $bottom_name} {
                set bottom_x [lindex [dict get $device origin] 0]
            }
        }
        set shift [expr {$bottom_x - $top_x}]
        if {$shift > 0} {
            set upper [shift_row $upper $shift]
        } else {
            set lower [shift_row $lower [expr {-$shift}]]
        }
    }

    # Terminals of each row by destination
    set lower_terminals {}
    foreach device $lower {
        lappend lower_terminals {*}[terminals $device]
    }
    set upper_terminals {}
    foreach device $upper {
        lappend upper_terminals {*}[terminals $device]
    }
    set lower_nets [lsort -unique [lmap item $lower_terminals {lindex $item 0}]]
    set down {}
    set up {}
    foreach item $lower_terminals {
        if {[lindex $item 0] in $bottom_rail} {
            lappend down $item
        } else {
            lappend up $item
        }
    }
    set rise {}
    set fall {}
    set band {}
    foreach item $upper_terminals {
        set net [lindex $item 0]
        if {$net in $top_rail} {
            lappend rise $item
        } elseif {$net in $lower_nets} {
            lappend fall $item
        } else {
            lappend band $item
        }
    }
    check_columns [concat $down $up]
    check_columns $upper_terminals

    # Nets in both rows meet at columns right of every riser
    set right -1e9
    foreach item [concat $lower_terminals $upper_terminals] {
        set right [expr {max($right, [lindex $item 1])}]
    }
    foreach device [concat $lower $upper] {
        set right [expr {max($right, [lindex [devices::shift $device [dict get $device well]] 2])}]
    }
    set joins [dict create]
    set taken [concat $lower_terminals $upper_terminals]
    set x [expr {$right + $separation + 0.5}]
    foreach net [lsort -unique [lmap item $fall {lindex $item 0}]] {
        set xs [lmap item [concat $up $fall] {
            if {[lindex $item 0] ne $net} continue
            lindex $item 1
        }]
        set join [free_column $taken $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        if {$join eq ""} {
            set join $x
            set x [expr {$x + $separation}]
        }
        dict set joins $net $join
        lappend taken [list $net $join 0]
    }

    # Pack the channel's two halves and the band
    lassign [layer $up $joins] lower_spans lower_tracks lower_count
    lassign [layer $fall $joins] upper_spans upper_tracks upper_count
    lassign [layer $band] band_spans band_tracks band_count

    # Channel above the bottom row
    lassign [extent $lower] bottom_low bottom_top
    foreach item $up {
        set bottom_top [expr {max($bottom_top, [lindex $item 2] + 0.3)}]
    }
    set bottom_top [expr {$bottom_top + [domain::guard_margin]}]
    set bottom_low [expr {$bottom_low - [domain::guard_margin]}]
    set channel_low [expr {$bottom_top + $clear}]
    set track_y [dict create]
    dict for {net index} $lower_tracks {
        dict set track_y lower $net [expr {$channel_low + $index * $pitch}]
    }
    set upper_low [expr {$channel_low + $lower_count * $pitch}]
    dict for {net index} $upper_tracks {
        dict set track_y upper $net [expr {$upper_low + ($upper_count - 1 - $index) * $pitch}]
    }
    set channel_high [expr {$upper_low + max(0, $upper_count - 1) * $pitch + $clear}]

    # Lift the top row clear of the channel, its domain rings included
    lassign [extent $upper] top_low
    set lift [expr {$channel_high + [domain::margin] - $top_low}]
    set moved {}
    foreach device $upper {
        lassign [dict get $device origin] ox oy
        lappend moved [devices::place $device $ox [expr {$oy + $lift}]]
    }
    set upper $moved
    foreach name {rise fall band} {
        set $name [lmap item [set $name] {lset item 2 [expr {[lindex $item 2] + $lift}]}]
    }

    # Band above the top row, clear of the guard rings of its own wells
    lassign [extent $upper] - top_high
    foreach item [concat $rise $fall $band] {
        set top_high [expr {max($top_high, [lindex $item 2] + 0.3)}]
    }
    foreach device $upper {
        if {[dict get $device group_kind] eq "own"} {
            set top_high [expr {max($top_high, [lindex [devices::shift $device [dict get $device well]] 3] + [domain::guard_margin] + 0.3)}]
        }
    }
    set band_low [expr {$top_high + $clear / 2}]
    dict for {net index} $band_tracks {
        dict set track_y band $net [expr {$band_low + $index * $pitch}]
    }
    set band_high [expr {$band_low + max(0, $band_count - 1) * $pitch + $track / 2}]

    # Wells, rings and guards of both rows
    set left 1e9
    foreach row [list $lower $upper] {
        set groups [dict create]
        foreach device $row {
            dict lappend groups [dict get $device group] $device
            set left [expr {min($left, [lindex [devices::shift $device [dict get $device well]] 0])}]
        }
        dict for {index devices} $groups {
            set kind [dict get [lindex $devices 0] group_kind]
            switch $kind {
                nwell {
                    set wells [lmap device $devices {devices::shift $device [dict get $device well]}]
                    magtools::paint_rect nwell {*}[magtools::bbox $wells]
                }
                own {
                    lassign [domain::guard $devices] gx0 gy0 gx1 gy1
                    set half [expr {$domain::ring_width / 2}]
                    if {$row eq $lower} {
                        set y [expr {$gy0 - $half}]
                        set x [rowcell::free_x [concat $down $up] [expr {$gx0 + 0.3}] [expr {$gx1 - 0.3}]]
                        lappend down [list vss $x $y]
                    } else {
                        set y [expr {$gy1 + $half}]
                        set x [rowcell::free_x [concat $rise $fall $band] [expr {$gx0 + 0.3}] [expr {$gx1 - 0.3}]]
                        lappend rise [list vss $x $y]
                    }
                    rowcell::stack $x $y
                }
                domain {
                    # The deep n-well takes in the band as if it were a device well
                    lassign [magtools::bbox [lmap device $devices {devices::shift $device [dict get $device well]}]] wx0 - wx1
                    set cover [dict create kind pfet origin {0 0} well [list $wx0 $band_low $wx1 $band_high]]
                    lassign [domain::enclose [concat $devices [list $cover]]] inner outer
                    lassign $inner nx0 ny0 nx1 ny1
                    lassign $outer px0 py0 px1 py1
                    set half [expr {$domain::ring_width / 2}]
                    foreach {net x0 x1 y} [list v66 $nx0 $nx1 [expr {$ny1 + $half}] vss $px0 $px1 [expr {$py1 + $half}]] {
                        set x [rowcell::free_x [concat $rise $fall $band] [expr {$x0 + 0.3}] [expr {$x1 - 0.3}]]
                        rowcell::stack $x $y
                        lappend rise [list $net $x $y]
                    }
                    set left [expr {min($left, $px0 - $domain::ring_width)}]
                    set ring_top [expr {$py1 + $domain::ring_width}]
                }
            }
        }
    }

    # Terminal stacks
    foreach device [concat $lower $upper] {
        connect $device
    }

    # Rails below the bottom row and above the top row, one track per net
    set rail_y [dict create]
    set y [expr {$bottom_low - $clear}]
    foreach net $bottom_rail {
        dict set rail_y low $net $y
        set y [expr {$y - $pitch}]
    }
    set y [expr {$ring_top + $clear}]
    foreach net $top_rail {
        dict set rail_y high $net $y
        set y [expr {$y + $pitch}]
    }

    # Risers to the rails; a column left of both rows joins a net on both rails
    set edge [expr {$left - 1.0}]
    set spans [dict create]
    foreach {side risers} [list low $down high $rise] {
        foreach item $risers {
            lassign $item net x y
            riser $x $y [dict get $rail_y $side $net]
            dict lappend spans $side,$net $x
        }
    }
    foreach net $bottom_rail {
        if {$net in $top_rail} {
            dict lappend spans low,$net $edge
            dict lappend spans high,$net $edge
            riser $edge [dict get $rail_y high $net] [dict get $rail_y low $net]
            rowcell::via2 $edge [dict get $rail_y high $net]
        }
    }
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        track {*}[span $xs] [dict get $rail_y $side $net]
    }

    # Risers into the channel and the band, tracks across them, and the joining columns
    foreach {side risers} [list lower $up upper $fall band $band] {
        foreach item $risers {
            lassign $item net x y
            riser $x $y [dict get $track_y $side $net]
        }
    }
    foreach {side table} [list lower $lower_spans upper $upper_spans band $band_spans] {
        dict for {net span} $table {
            track {*}$span [dict get $track_y $side $net]
        }
    }
    dict for {net x} $joins {
        set y0 [dict get $track_y lower $net]
        set y1 [dict get $track_y upper $net]
        riser $x $y1 $y0
        rowcell::via2 $x $y1
    }

    # Ports in order, then inner nets, each labelled on one of its tracks
    set places [dict create]
    foreach {side table} [list lower $lower_spans band $band_spans upper $upper_spans] {
        dict for {net span} $table {
            if {![dict exists $places $net]} {
                dict set places $net [list [lindex $span 0] [dict get $track_y $side $net]]
            }
        }
    }
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        if {![dict exists $places $net]} {
            dict set places $net [list [lindex [span $xs] 0] [dict get $rail_y $side $net]]
        }
    }
    set half [expr {$track / 2}]
    set index 0
    foreach net $ports {
        incr index
        if {![dict exists $places $net]} {
            error "port $net reaches no device"
        }
        lassign [dict get $places $net] x y
        magtools::port_label $net metal2 $index $x [expr {$y - $half}] [expr {$x + 0.4}] [expr {$y + $half}]
    }
    foreach net $labels {
        if {![dict exists $places $net]} {
            error "net $net reaches no track"
        }
        lassign [dict get $places $net] x y
        magtools::net_label $net metal2 $x [expr {$y - $half}] [expr {$x + 0.4}] [expr {$y + $half}]
    }
    return [concat $lower $upper]
}
