# clamp layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval clamp {
    # Devices by well: name kind length and nets d g s b; widths come from the widths file.
    # The pass pair sits between the detector's halves, to keep sense and trip short.
    variable groups {
        domain {
            pr pfet 6   {upper upper v66 v66}
            ps pfet 6   {sense v33 upper v66}
            nc nfet 0.5 {v66 trip v33 v33}
        }
        own {
            pp pfet 0.5 {sense v33 trip trip}
            pl pfet 0.5 {v33 sense trip trip}
        }
        substrate {
            ns nfet 6   {lower v33 sense vss}
            nr nfet 6   {lower lower vss vss}
        }
    }
}

# Draw the clamp into the current cell from the widths dict
proc clamp::draw {widths} {
    variable groups
    rowcell::draw_table clamp $groups $widths {v66 v33 vss} {upper sense lower trip}
}
