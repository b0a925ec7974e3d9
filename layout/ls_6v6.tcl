# ls_6v6 layout

source [file join [file dirname [info script]] tworow.tcl]

namespace eval ls_6v6 {
    # D33 devices in the bottom row: name kind length and nets d g s b; widths come from the
    # widths file. sp and rp sit in n-wells of their own, tied to their sources.
    variable bottom {
        nwell {
            ip  pfet 0.5 {inb in v33 v33}
            jp  pfet 0.5 {ins inb v33 v33}
            bk  pfet 0.5 {bias bias v33 v33}
            bc  pfet 2   {v33 bias v33 v33}
        }
        substrate {
            bs  nfet 8   {bias v33 vss vss}
            in  nfet 0.5 {inb in vss vss}
            jn  nfet 0.5 {ins inb vss vss}
            sr  nfet 0.5 {v33 inb s1 vss}
            sn  nfet 0.5 {s1 ins vss vss}
            rr  nfet 0.5 {v33 ins r1 vss}
            rn  nfet 0.5 {r1 inb vss vss}
        }
    }

    # D66 devices in the top row, inside the deep n-well, then the pfet cascodes in n-wells
    # of their own, tied to their sources, and the nfet cascodes beside them
    variable top {
        domain {
            op  pfet 0.5 {out q v66 v66}
            on  nfet 0.5 {out q v33 v33}
            kq  pfet 2   {q out v66 v66}
            pu  pfet 0.5 {q ub v66 v66}
            hu  pfet 0.5 {ub out v66 v66}
            ku  pfet 4   {ub v33 v66 v66}
            sh  nfet 0.5 {q v66 s3 v33}
            rx  nfet 0.5 {ub out r3 v33}
        }
        own {
            sp  pfet 0.5 {s2 bias s3 s3}
            rp  pfet 0.5 {r2 bias r3 r3}
        }
        substrate {
            sc  nfet 0.5 {s2 v33 s1 vss}
            rc  nfet 0.5 {r2 v33 r1 vss}
        }
    }
}

# Draw ls_6v6 into the current cell from the widths dict
proc ls_6v6::draw {widths} {
    variable bottom
    variable top
    tworow::draw ls_6v6 $bottom $top $widths {vss} {v66 vss} {in out v33 v66 vss} {q ub bias s3 r3} {sc sn}
}
