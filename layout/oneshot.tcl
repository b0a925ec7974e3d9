# oneshot layout

source [file join [file dirname [info script]] rowcell.tcl]

namespace eval oneshot {
    # Devices by well: name kind length and nets d g s b; widths come from the widths file.
    # CT and CC are timing capacitors, nfets with their gates on t and cd and every other
    # terminal on vss.
    variable groups {
        nwell {
            b2p pfet 0.5  {chg pb vdd vdd}
            b1p pfet 0.5  {pb p vdd vdd}
            ec  pfet 0.5  {p clk vdd vdd}
            ed  pfet 0.5  {p cd vdd vdd}
            cp  pfet 0.5  {ckb clk vdd vdd}
            ap  pfet 0.5  {d1 ckb vdd vdd}
            dp  pfet 0.5  {cd d1 vdd vdd}
        }
        substrate {
            cc  nfet 4    {vss cd vss vss}
            dn  nfet 1    {cd d1 vss vss}
            an  nfet 0.5  {d1 ckb vss vss}
            cn  nfet 0.5  {ckb clk vss vss}
            eb  nfet 0.5  {e1 cd vss vss}
            ea  nfet 0.5  {p clk e1 vss}
            b1n nfet 0.5  {pb p vss vss}
            b2n nfet 0.5  {chg pb vss vss}
            md  nfet 1    {iwin iwin vss vss}
            mo  nfet 1    {m iwin vss vss}
            sn  nfet 0.5  {win pb vss vss}
            kn  nfet 2    {win w vss vss}
            fn  nfet 0.5  {w win vss vss}
            ts  nfet 0.5  {t w m vss}
            ct  nfet 1    {vss t vss vss}
        }
        nwell {
            tp  pfet 0.5  {t w vdd vdd}
            rp  pfet 0.5  {win t vdd vdd}
            fp  pfet 0.5  {w win vdd vdd}
            kp  pfet 2    {win w vdd vdd}
        }
    }
}

# Draw the one-shot into the current cell from the widths dict, nets that lie apart sharing a
# track height to keep the cell inside its area budget
proc oneshot::draw {widths} {
    variable groups
    rowcell::draw_table oneshot $groups $widths {clk iwin win chg vdd vss} {ckb d1 cd p e1 pb t w m} \
        {t w cd win m p pb e1 clk} 1
}
