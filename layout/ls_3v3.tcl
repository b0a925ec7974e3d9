# ls_3v3 layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval ls_3v3 {
    # Devices by well: name kind length and nets d g s b; widths come from the widths file.
    # ip has an n-well of its own on vdd, so that its threshold carries no body effect.
    variable groups {
        nwell {
            ip  pfet 0.5 {inb in vdd vdd}
        }
        substrate {
            in  nfet 0.5 {inb in vss vss}
            n1  nfet 0.5 {a in vss vss}
            n2  nfet 0.5 {ab inb vss vss}
            mi  nfet 0.5 {inb vlo vss vss}
            md  nfet 0.5 {v33 v33 nd vss}
            mw  nfet 0.5 {vlo vdd vss vss}
            gn  nfet 0.5 {present vlo vss vss}
            bn  nfet 0.5 {outb ab vss vss}
            on  nfet 0.5 {out outb vss vss}
        }
        nwell {
            op  pfet 0.5 {out outb v33 v33}
            bp  pfet 0.5 {outb ab v33 v33}
            gp  pfet 2   {present vlo v33 v33}
            mk  pfet 0.5 {vlo present v33 v33}
            mv  pfet 0.5 {vlo vdd nd v33}
            mh  pfet 0.5 {ab present v33 v33}
            p2  pfet 0.5 {ab a v33 v33}
            p1  pfet 0.5 {a ab v33 v33}
        }
    }
}

# Draw ls_3v3 into the current cell from the widths dict
proc ls_3v3::draw {widths} {
    variable groups
    rowcell::draw_table ls_3v3 $groups $widths {in out vdd v33 vss} {a ab inb outb vlo present}
}
