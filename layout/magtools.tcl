# Layout helpers

namespace eval magtools {
    # Internal units of a magscale 1 2 file, um
    variable unit 0.005
}

# Read the rectangles of a saved cell, as a dict of layer -> {x0 y0 x1 y1} lists in um
proc magtools::read_rects {path} {
    variable unit
    if {![file exists $path]} {
        error "layout file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rects [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    return $rects
}

# Return the rectangles of one layer, or an empty list
proc magtools::layer {rects name} {
    if {[dict exists $rects $name]} {
        return [dict get $rects $name]
    }
    return {}
}

# Return the bounding box of a list of rectangles
proc magtools::bbox {list} {
    if {![llength $list]} {
        error "no rectangles to bound"
    }
    lassign [lindex $list 0] x0 y0 x1 y1
    foreach rect $list {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Paint one layer over a rectangle given in um
proc magtools::paint_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Erase one layer over a rectangle given in um
proc magtools::erase_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

# Paint a closed ring of the given width outside the rectangle x0 y0 x1 y1
proc magtools::paint_ring {layer x0 y0 x1 y1 width} {
    set a [expr {$x0 - $width}]
    set b [expr {$y0 - $width}]
    set c [expr {$x1 + $width}]
    set d [expr {$y1 + $width}]
    paint_rect $layer $a $b $c $y0
    paint_rect $layer $a $y1 $c $d
    paint_rect $layer $a $y0 $x0 $y1
    paint_rect $layer $x1 $y0 $c $y1
}

# Paint a metal2 strap across the listed x, with a via1 column on each and metal1 under it
proc magtools::strap {xs y0 y1 {extend {}}} {
    set x0 [tcl::mathfunc::min {*}$xs {*}$extend]
    set x1 [tcl::mathfunc::max {*}$xs {*}$extend]
    paint_rect metal2 [expr {$x0 - 0.2}] $y0 [expr {$x1 + 0.2}] $y1
    foreach x $xs {
        set a [expr {$x - 0.13}]
        set b [expr {$x + 0.13}]
        paint_rect metal1 $a $y0 $b $y1
        paint_rect via1 $a [expr {$y0 + 0.06}] $b [expr {$y1 - 0.06}]
    }
}

# Label a port on metal over a rectangle in um
proc magtools::port_label {name layer index x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3 0 0 0 center $layer
    port make $index
}

# Label an inner net on metal, so that benches can probe it
proc magtools::net_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3 0 0 0 center $layer
}
