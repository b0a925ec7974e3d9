# clamp layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval clamp {
    # Five diode-connected nfets from v66 down to v33, each in its own p-well on its source
    variable groups {
        domain {
            d1 nfet 0.5 {v66 v66 k1 k1}
            d2 nfet 0.5 {k1 k1 k2 k2}
            d3 nfet 0.5 {k2 k2 k3 k3}
            d4 nfet 0.5 {k3 k3 k4 k4}
            d5 nfet 0.5 {k4 k4 v33 v33}
        }
    }
}

# Draw the clamp into the current cell from the widths dict
proc clamp::draw {widths} {
    variable groups
    rowcell::draw_table clamp $groups $widths {v66 v33 vss} {k1 k2 k3 k4}
}
