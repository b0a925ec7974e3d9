# ls_6v6 layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval ls_6v6 {
    # Devices by well: name kind length and nets d g s b; widths come from the widths file
    variable groups {
        substrate {
            s1  nfet 16  {g1 inp vss vss}
            s2  nfet 16  {g2 inb vss vss}
        }
        nwell {
            u1  pfet 0.5 {g1 inp v33 v33}
            k1  pfet 0.5 {g1 g1 v33 v33}
            ip  pfet 0.5 {inb in v33 v33}
            bp  pfet 0.5 {inp inb v33 v33}
            k2  pfet 0.5 {g2 g2 v33 v33}
            u2  pfet 0.5 {g2 inb v33 v33}
        }
        substrate {
            in  nfet 0.5 {inb in vss vss}
            bn  nfet 0.5 {inp inb vss vss}
            n1  nfet 0.5 {y1 inp vss vss}
            c1  nfet 0.5 {x1 v33 y1 vss}
            c2  nfet 0.5 {x2 v33 y2 vss}
            n2  nfet 0.5 {y2 inb vss vss}
        }
        own {
            d1  pfet 0.5 {x1 g1 q1 q1}
            d2  pfet 0.5 {x2 g2 q2 q2}
        }
        domain {
            xp1 pfet 0.5 {q1 q2 v66 v66}
            xp2 pfet 0.5 {q2 q1 v66 v66}
            ap  pfet 0.5 {r q2 v66 v66}
            op  pfet 0.5 {out r v66 v66}
            an  nfet 0.5 {r q2 v33 v33}
            on  nfet 0.5 {out r v33 v33}
        }
    }
}

# Draw ls_6v6 into the current cell from the widths dict
proc ls_6v6::draw {widths} {
    variable groups
    rowcell::draw_table ls_6v6 $groups $widths {in out v33 v66 vss} {q1 q2 inp inb}
}
