# Row cell generator

source [file join [file dirname [info script]] domain.tcl]

namespace eval rowcell {
    # Gaps between guard rings, um
    variable gap_same 0.4
    variable gap_island 1.0
    variable gap_wells 2.2
    variable gap_domain 3.4

    # Riser and track metal, um
    variable riser 0.3
    variable pad 0.36
    variable track 0.3
    variable pitch 0.7
    variable clear 1.0

    # Least gap between segments that share a track, with a wide margin over the 0.14 um
    # metal2 spacing (met2.2)
    variable span_gap 1.0

    # Room for the riser of a lone device's own guard ring, um
    variable guard_room 1.0
}

# Paint a stacked via from metal1 to metal3 at x y, with pads that meet every enclosure rule
proc rowcell::stack {x y} {
    set h1 0.13
    magtools::paint_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    magtools::paint_rect metal2 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]
    magtools::paint_rect via1 [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]
    via2 $x $y
}

# Paint a via from metal2 to metal3 at x y
proc rowcell::via2 {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    magtools::paint_rect metal2 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]
    magtools::paint_rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    magtools::paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a cell from a table of groups: kind, then name kind length {d g s b} for each device,
# with the widths taken from the widths dict under the cell's name
proc rowcell::draw_table {cell groups widths ports labels {nearest {}} {pack 0}} {
    set layout {}
    foreach {kind devices} $groups {
        set specs {}
        foreach {name type length nets} $devices {
            lassign $nets d g s b
            lappend specs [dict create name $name kind $type w [device_width $widths $cell $name] \
                l $length d $d g $g s $s b $b]
        }
        lappend layout [list $kind $specs]
    }
    return [draw $layout $ports $labels $nearest $pack]
}

# Return an x between x0 and x1 at least 0.7 um from every riser
proc rowcell::free_x {risers x0 x1} {
    for {set x $x1} {$x >= $x0} {set x [expr {$x - 0.05}]} {
        set clear 1
        foreach item $risers {
            if {abs([lindex $item 1] - $x) < 0.7} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "no room for a ring riser between $x0 and $x1 um"
}

# Return the ends of a track across the riser xs, widened for the via pads
proc rowcell::span {xs} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}

# Give each net of spans, a dict of net -> riser xs, the index of its track, 0 nearest the row.
# The nets of nearest come first in their order, then the others. Unpacked, every net has a
# track of its own and the others follow in order of first use. Packed, the others are taken by
# left edge, and each net takes the lowest track on which it stands span_gap clear of every
# segment already there.
proc rowcell::assign_tracks {spans nearest pack} {
    variable span_gap
    foreach net $nearest {
        if {![dict exists $spans $net]} {
            error "net $net reaches no device"
        }
    }
    set others {}
    foreach net [dict keys $spans] {
        if {$net ni $nearest} {
            lappend others [list $net [lindex [span [dict get $spans $net]] 0]]
        }
    }

    # Give every net a track of its own, the others in order of first use
    set tracks [dict create]
    if {!$pack} {
        set index 0
        foreach net [concat $nearest [lmap item $others {lindex $item 0}]] {
            dict set tracks $net $index
            incr index
        }
        return $tracks
    }

    # Put each net on the lowest track with room, the others by left edge
    set order [concat $nearest [lmap item [lsort -real -index 1 $others] {lindex $item 0}]]
    set segments {}
    foreach net $order {
        lassign [span [dict get $spans $net]] x0 x1
        set index 0
        foreach taken $segments {
            set free 1
            foreach segment $taken {
                lassign $segment start end
                if {$x0 < $end + $span_gap && $start < $x1 + $span_gap} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr index
        }
        if {$index == [llength $segments]} {
            lappend segments {}
        }
        lset segments $index end+1 [list $x0 $x1]
        dict set tracks $net $index
    }
    return $tracks
}

# Draw a cell from its device list.
# groups is a list of {kind devices}, kind one of substrate, nwell, own, domain. Wells of the
# own group can rise above v33, so the group gets a p+ ring on vss of its own. The deep n-well
# and n+ ring of a domain group are on v66, or on the net named after it, as in {domain v33}.
# Each device is a dict: name, kind (nfet or pfet), w, l, and nets d g s b.
# ports lists the port nets in order; labels lists inner nets to label. nearest lists nets whose
# tracks come first, nearest the row, to keep their risers short. With pack set, nets whose
# tracks lie apart share a height.
proc rowcell::draw {groups ports labels {nearest {}} {pack 0}} {
    variable gap_same
    variable gap_island
    variable gap_wells
    variable gap_domain
    variable riser
    variable track
    variable pitch
    variable clear
    variable guard_room

    # Draw every device, its ring metal on the left for the body
    set placed {}
    set x 0.0
    set previous ""
    set domain_devices {}
    set rings {}
    set guards {}
    foreach group $groups {
        lassign $group kind devices
        if {[llength $kind] > 1} {
            lassign $kind kind domain_net
        } elseif {$kind eq "domain"} {
            set domain_net v66
        }
        if {$previous ne ""} {
            set x [expr {$x + ($kind eq "domain" || $previous eq "domain" ? $gap_domain : $gap_wells)}]
        }
        if {$kind eq "domain"} {
            set x [expr {$x + [domain::margin]}]
        }
        if {$kind eq "own"} {
            set x [expr {$x + [domain::guard_margin]}]
            if {[llength $devices] == 1} {
                set x [expr {$x + $guard_room}]
            }
        }
        set first 1
        set last_kind ""
        foreach spec $devices {
            set device [devices::draw [dict get $spec kind] [dict get $spec w] {left} [dict get $spec l]]
            set device [dict merge $device $spec]
            lassign [dict get $device well] wx0 - wx1

            # Keep rings of one well close, wells of different nets apart
            if {!$first} {
                if {$kind eq "own"} {
                    set x [expr {$x + $gap_wells}]
                } elseif {$kind eq "domain" && ([dict get $spec kind] eq "nfet" || $last_kind eq "nfet")} {
                    set x [expr {$x + $gap_island}]
                } else {
                    set x [expr {$x + $gap_same}]
                }
            }
            set device [devices::place $device [expr {$x - $wx0}] 0.0]
            set x [expr {$x - $wx0 + $wx1}]
            lappend placed $device
            if {$kind eq "domain"} {
                lappend domain_devices $device
            }
            set first 0
            set last_kind [dict get $spec kind]
        }
        if {$kind eq "domain"} {
            set rings [domain::enclose $domain_devices]
            set x [expr {$x + [domain::margin]}]
        }

        # Ring the own wells on vss
        if {$kind eq "own"} {
            set members [lrange $placed end-[expr {[llength $devices] - 1}] end]

            # Widen a lone device's guard to the left, where its ring riser can stand clear
            # of the device's own risers
            if {[llength $devices] == 1} {
                lassign [devices::shift [lindex $members 0] [dict get [lindex $members 0] well]] wx0 wy0 - wy1
                lappend members [dict create origin {0 0} well [list [expr {$wx0 - $guard_room}] $wy0 $wx0 $wy1]]
            }
            lappend guards [domain::guard $members]
            set x [expr {$x + [domain::guard_margin]}]
        }

        # Merge the n-wells of a shared well into one
        if {$kind eq "nwell"} {
            set wells {}
            foreach device [lrange $placed end-[expr {[llength $devices] - 1}] end] {
                lappend wells [devices::shift $device [dict get $device well]]
            }
            magtools::paint_rect nwell {*}[magtools::bbox $wells]
        }
        set previous $kind
    }

    # Connect each device's terminals and collect the risers: {net x y}
    set risers {}
    foreach device $placed {
        lassign [dict get $device origin] dx
        set columns [dict get $device columns]
        set first_x [devices::column_x $device first]
        set second_x [devices::column_x $device second]
        if {[llength $columns] == 2} {
            # Keep the stacks clear of the gate pads on a narrow finger
            set pad_bottom [lindex [devices::shift $device [lindex [dict get $device pads] 0]] 1]
            set source_y [expr {min(0.0, $pad_bottom - 0.32)}]
            set drain_y $source_y
            stack [lindex $first_x 0] $source_y
            stack [lindex $second_x 0] $drain_y
        } else {
            set half 1e9
            foreach column $columns {
                set half [expr {min($half, -[lindex $column 1], [lindex $column 2])}]
            }
            set outer [expr {min(1.0, $half - 0.1)}]
            if {$outer < 0.55} {
                error "[dict get $device name]: fingers of [expr {2 * $half}] um are too short for two straps"
            }
            magtools::strap $first_x [expr {-$outer}] -0.15
            magtools::strap $second_x 0.15 $outer
            set source_y [expr {(-0.15 - $outer) / 2}]
            set drain_y [expr {(0.15 + $outer) / 2}]
            via2 [lindex $first_x 0] $source_y
            via2 [lindex $second_x 0] $drain_y
        }
        lappend risers [list [dict get $device s] [lindex $first_x 0] $source_y]
        lappend risers [list [dict get $device d] [lindex $second_x 0] $drain_y]

        # Gate: join the pads and carry them over the ring's right side
        lassign [devices::gate_box $device] gx0 gy0 gx1 gy1
        lassign [devices::shift $device [dict get $device ring]] rx0 - rx1
        set gate_x [expr {$rx1 + 0.1}]
        magtools::paint_rect metal1 $gx0 $gy0 [expr {$gate_x + 0.16}] $gy1
        set gate_y [expr {($gy0 + $gy1) / 2}]
        stack $gate_x $gate_y
        lappend risers [list [dict get $device g] $gate_x $gate_y]

        # Body: the ring's left side on metal1
        set body_x [devices::side_x $device left]
        stack $body_x 0.0
        lappend risers [list [dict get $device b] $body_x 0.0]
    }

    # Ring risers of the 6.6 V domain
    set top 0.0
    foreach device $placed {
        set top [expr {max($top, [lindex [devices::shift $device [dict get $device well]] 3])}]
    }
    if {[llength $rings]} {
        lassign $rings inner outer
        lassign $inner nx0 ny0 nx1 ny1
        lassign $outer px0 py0 px1 py1
        set half [expr {$domain::ring_width / 2}]
        foreach {net x0 x1 y} [list $domain_net $nx0 $nx1 [expr {$ny1 + $half}] vss $px0 $px1 [expr {$py1 + $half}]] {
            set x [free_x $risers [expr {$x0 + 0.3}] [expr {$x1 - 0.3}]]
            stack $x $y
            lappend risers [list $net $x $y]
        }
        set top [expr {max($top, $py1 + $domain::ring_width)}]
    }

    # Ring risers of the own groups
    foreach guard $guards {
        lassign $guard gx0 gy0 gx1 gy1
        set half [expr {$domain::ring_width / 2}]
        set y [expr {$gy1 + $half}]
        set x [free_x $risers [expr {$gx0 + 0.3}] [expr {$gx1 - 0.3}]]
        stack $x $y
        lappend risers [list vss $x $y]
        set top [expr {max($top, $gy1 + $domain::ring_width)}]
    }

    # Place the tracks above the row, the nearest nets first
    set spans [dict create]
    foreach item $risers {
        dict lappend spans [lindex $item 0] [lindex $item 1]
    }
    set indices [assign_tracks $spans $nearest $pack]
    set heights {}
    set y [expr {$top + $clear}]
    for {set index 0} {$index <= [tcl::mathfunc::max {*}[dict values $indices]]} {incr index} {
        lappend heights $y
        set y [expr {$y + $pitch}]
    }
    set tracks [dict map {net index} $indices {lindex $heights $index}]

    # Check that no two risers share a column
    set sorted [lsort -real -index 1 $risers]
    for {set n 1} {$n < [llength $sorted]} {incr n} {
        set gap [expr {[lindex $sorted $n 1] - [lindex $sorted [expr {$n - 1}] 1]}]
        if {$gap < 0.66} {
            error "risers of [lindex $sorted [expr {$n - 1}] 0] and [lindex $sorted $n 0] are only $gap um apart"
        }
    }

    # Risers up to their tracks, tracks across their risers
    set half [expr {$riser / 2}]
    foreach item $risers {
        lassign $item net rx ry
        set ty [dict get $tracks $net]
        magtools::paint_rect metal3 [expr {$rx - $half}] $ry [expr {$rx + $half}] $ty
        via2 $rx $ty
    }
    set half [expr {$track / 2}]
    dict for {net xs} $spans {
        set ty [dict get $tracks $net]
        lassign [span $xs] x0 x1
        magtools::paint_rect metal2 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
    }

    # Ports in order, and inner nets, labelled on their tracks
    set index 0
    foreach net $ports {
        incr index
        if {![dict exists $tracks $net]} {
            error "port $net reaches no device"
        }
        set ty [dict get $tracks $net]
        set x0 [lindex [span [dict get $spans $net]] 0]
        magtools::port_label $net metal2 $index $x0 [expr {$ty - $half}] [expr {$x0 + 0.4}] [expr {$ty + $half}]
    }
    foreach net $labels {
        set ty [dict get $tracks $net]
        set x0 [lindex [span [dict get $spans $net]] 0]
        magtools::net_label $net metal2 $x0 [expr {$ty - $half}] [expr {$x0 + 0.4}] [expr {$ty + $half}]
    }
    return $placed
}
