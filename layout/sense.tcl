# sense layout

source [file join [file dirname [info script]] tworow.tcl]

namespace eval sense {
    # Arm and flag latches and the output in the bottom row: name kind length and nets d g s b;
    # widths come from the widths file
    variable bottom {
        substrate {
            s1  nfet 0.5 {fb dx sx vss}
            s2  nfet 0.5 {sx aq vss vss}
            fn  nfet 1   {fb fq vss vss}
            qn  nfet 0.5 {fq fb vss vss}
            on  nfet 0.5 {flag fb vss vss}
            ou  nfet 0.5 {vdd fq flag vss}
            an  nfet 0.5 {aq ab vss vss}
            kn  nfet 1   {ab aq vss vss}
            sa  nfet 0.5 {ab hi ax vss}
            sw  nfet 0.5 {ax w vss vss}
        }
        nwell {
            ra  pfet 0.5 {ab w v33 v33}
            ap  pfet 0.5 {aq ab v33 v33}
            fp  pfet 1   {fb fq v33 v33}
            qp  pfet 0.5 {fq fb v33 v33}
        }
    }

    # Detector, window gate and reset pulse in the top row, the cascode in an isolated p-well
    # on its source
    variable top {
        domain {
            nc  nfet 0.5 {cath v33 cs cs}
        }
        nwell {
            pu  pfet 0.5 {cs gn v33 v33}
            ep  pfet 0.5 {dx cs v33 v33}
            hp  pfet 0.5 {hi dx v33 v33}
            wp  pfet 0.5 {w gn v33 v33}
            rs  pfet 0.5 {fb rp v33 v33}
            ru  pfet 0.5 {rp vss v33 v33}
        }
        substrate {
            en  nfet 1   {dx cs vss vss}
            hn  nfet 0.5 {hi dx vss vss}
            wn  nfet 0.5 {w gn vss vss}
            r1  nfet 0.5 {rp clk rx vss}
            r2  nfet 0.5 {rx ck vss vss}
            cn  nfet 2   {ck clk vss vss}
        }
        nwell {
            cp  pfet 1   {ck clk vdd vdd}
        }
    }
}

# Draw sense into the current cell from the widths dict
proc sense::draw {widths} {
    variable bottom
    variable top
    tworow::draw sense $bottom $top $widths {vss} {v66 vss} {cath gn clk flag vdd v33 v66 vss} \
        {cs dx hi w ab aq fb fq rp ck}
}
