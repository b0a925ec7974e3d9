# ls_3v3 layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval ls_3v3 {
    # Devices by well: name kind length and nets d g s b; widths come from the widths file
    variable groups {
        substrate {
            in  nfet 0.5 {inb in vss vss}
            n1  nfet 0.5 {a in vss vss}
            n2  nfet 0.5 {ab inb vss vss}
            on  nfet 0.5 {out a vss vss}
            mw  nfet 0.5 {vlo vdd vss vss}
            mf  nfet 0.5 {a vlo vss vss}
        }
        nwell {
            ip  pfet 0.5 {inb in vdd v33}
            p1  pfet 0.5 {a ab v33 v33}
            p2  pfet 0.5 {ab a v33 v33}
            op  pfet 0.5 {out a v33 v33}
            md  pfet 0.5 {nd nd v33 v33}
            mv  pfet 0.5 {vlo vdd nd v33}
        }
    }
}

# Draw ls_3v3 into the current cell from the widths dict
proc ls_3v3::draw {widths} {
    variable groups
    rowcell::draw_table ls_3v3 $groups $widths {in out vdd v33 vss} {a ab inb}
}
