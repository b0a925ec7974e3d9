# 6.6 V domain

source [file join [file dirname [info script]] devices.tcl]

namespace eval domain {
    # Deep n-well and rings, um
    variable nwell_out 0.4
    variable island_inset 1.3
    variable tap_inset 0.33
    variable ring_width 0.6
    variable ring_gap 0.5
}

# Paint a tap ring band outside x0 y0 x1 y1: diffusion, contacts, local interconnect and metal1
proc domain::tap_ring {diffusion contact x0 y0 x1 y1} {
    variable ring_width
    set mid [expr {$ring_width / 2.0}]
    magtools::paint_ring $diffusion $x0 $y0 $x1 $y1 $ring_width
    foreach {layer half} [list locali 0.17 $contact 0.085 viali 0.085 metal1 0.17] {
        magtools::paint_ring $layer [expr {$x0 - $mid + $half}] [expr {$y0 - $mid + $half}] \
            [expr {$x1 + $mid - $half}] [expr {$y1 + $mid - $half}] [expr {2 * $half}]
    }
}

# Enclose placed devices in the 6.6 V domain: one deep n-well under all of them, n-well over it
# but for the p-well islands of the nfets, an n+ ring on v66 inside and a p+ ring on vss outside.
# Returns the inner edges of both rings as {n+ x0 y0 x1 y1} and {p+ x0 y0 x1 y1}.
proc domain::enclose {devices} {
    variable nwell_out
    variable island_inset
    variable tap_inset
    variable ring_width
    variable ring_gap

    # Deep n-well around every device
    set wells {}
    foreach device $devices {
        lappend wells [devices::shift $device [dict get $device well]]
    }
    lassign [magtools::bbox $wells] ux0 uy0 ux1 uy1
    set dx0 [expr {$ux0 - $island_inset}]
    set dy0 [expr {$uy0 - $island_inset}]
    set dx1 [expr {$ux1 + $island_inset}]
    set dy1 [expr {$uy1 + $island_inset}]
    magtools::paint_rect dnwell $dx0 $dy0 $dx1 $dy1

    # N-well over the deep n-well, open over the p-well islands
    magtools::paint_rect nwell [expr {$dx0 - $nwell_out}] [expr {$dy0 - $nwell_out}] \
        [expr {$dx1 + $nwell_out}] [expr {$dy1 + $nwell_out}]
    foreach device $devices {
        if {[dict get $device kind] eq "nfet"} {
            magtools::erase_rect nwell {*}[devices::shift $device [dict get $device well]]
        }
    }

    # N+ ring on v66 inside the n-well edge
    set nx0 [expr {$dx0 - $nwell_out + $tap_inset + $ring_width}]
    set ny0 [expr {$dy0 - $nwell_out + $tap_inset + $ring_width}]
    set nx1 [expr {$dx1 + $nwell_out - $tap_inset - $ring_width}]
    set ny1 [expr {$dy1 + $nwell_out - $tap_inset - $ring_width}]
    tap_ring mvnsd mvnsc $nx0 $ny0 $nx1 $ny1

    # P+ ring on vss outside the n-well
    set px0 [expr {$dx0 - $nwell_out - $ring_gap}]
    set py0 [expr {$dy0 - $nwell_out - $ring_gap}]
    set px1 [expr {$dx1 + $nwell_out + $ring_gap}]
    set py1 [expr {$dy1 + $nwell_out + $ring_gap}]
    tap_ring mvpsd mvpsc $px0 $py0 $px1 $py1

    return [list [list $nx0 $ny0 $nx1 $ny1] [list $px0 $py0 $px1 $py1]]
}

# Enclose placed devices in a p+ ring on vss alone, 0.5 um outside their wells.
# Returns the ring's inner edge as {x0 y0 x1 y1}.
proc domain::guard {devices} {
    variable ring_gap
    set wells {}
    foreach device $devices {
        lappend wells [devices::shift $device [dict get $device well]]
    }
    lassign [magtools::bbox $wells] x0 y0 x1 y1
    set inner [list [expr {$x0 - $ring_gap}] [expr {$y0 - $ring_gap}] \
        [expr {$x1 + $ring_gap}] [expr {$y1 + $ring_gap}]]
    tap_ring mvpsd mvpsc {*}$inner
    return $inner
}

# Return the distance from a well's edge to the outer edge of a p+ ring drawn by guard
proc domain::guard_margin {} {
    variable ring_gap
    variable ring_width
    return [expr {$ring_gap + $ring_width}]
}

# Return the distance from the devices' outline to the outer edge of the p+ ring
proc domain::margin {} {
    variable nwell_out
    variable island_inset
    variable ring_width
    variable ring_gap
    return [expr {$island_inset + $nwell_out + $ring_gap + $ring_width}]
}
