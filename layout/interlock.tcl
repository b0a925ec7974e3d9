# interlock layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval interlock {
    # Devices by well: name kind length and nets d g s b; widths come from the widths file.
    # LA's n-well follows gp up to v66, so it sits in a p+ ring on vss of its own. LB and LS
    # sit in p-well islands on their sources, in a deep n-well on v33.
    variable groups {
        own {
            la  pfet 0.5 {x v33 gp gp}
        }
        {domain v33} {
            lb  nfet 0.5 {x v33 y y}
            ls  nfet 0.5 {y c2 s s}
        }
        substrate {
            ld  nfet 0.5 {s c3 vss vss}
            i3n nfet 1   {c3 c2 vss vss}
            i2n nfet 0.5 {c2 c1 vss vss}
            i1n nfet 1   {c1 chg vss vss}
        }
        nwell {
            i1p pfet 1   {c1 chg v33 v33}
            i2p pfet 0.5 {c2 c1 v33 v33}
            i3p pfet 1   {c3 c2 v33 v33}
            kp  pfet 0.5 {s nb v33 v33}
            pa  pfet 0.5 {nb win v33 v33}
            kb  pfet 1   {nb gn v33 v33}
            op  pfet 0.5 {gn nb v33 v33}
        }
        substrate {
            on  nfet 0.5 {gn nb vss vss}
            na  nfet 0.5 {nb win n1 vss}
            nb  nfet 0.5 {n1 s vss vss}
        }
    }
}

# Draw the interlock into the current cell from the widths dict
proc interlock::draw {widths} {
    variable groups
    rowcell::draw_table interlock $groups $widths {win chg gp gn v33 vss} {x y s c1 c2 c3 nb n1} \
        {c1 x c2 y c3 s nb gn n1 gp}
}
