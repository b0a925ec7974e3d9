Guard ring check
================

Every layout with a 6.6 V domain must have a closed p+ tap ring on vss around every well that
can rise above v33. checks/guard_ring.py reads the layout's GDS with KLayout, connects the
wells, taps and the metal stack into nets, names the nets from the layout's labels, and counts
the 6.6 V wells that do not lie inside a hole of the merged vss p+ tap. A ring with a gap has no
hole, and a ring on another net is not counted, so both leave the wells unenclosed.

Usage::

    $PYTHON_EXE checks/guard_ring.py --gds build/gds/CELL.gds --cell CELL --domains data/domains.tsv [--netlist NETLIST] [--expect-none]

It prints ``guard_ring_gaps = N`` and one line for each unenclosed well. A deep n-well counts
whatever its net. An n-well counts when its net is one of the cell's 6.6 V nets, which
data/domains.tsv lists once for every cell, from its schematic:

======== ====================================
cell     nets of the 6.6 V domain (D66)
======== ====================================
hv_stack v66, gp, pm, cath
ls_3v3   none
ls_6v6   v66, out (gp), q1, q2, r, x1, x2
clamp    v66, upper, sense, trip
======== ====================================

An n-well on a net that carries no label has no known domain and stops the check. An n-well on
any other labelled net (v33, for example) is a low-voltage well and is not counted. With
``--netlist`` the check reads the cell's subcircuit and fails unless vss and v66 are among its
ports. With ``--expect-none`` the cell must have no 6.6 V net in the table and no 6.6 V well in
the layout, and 0 means exactly that.

A missing or unreadable GDS, a missing cell, a layout without tap, p+ implant, n-well, contact,
local interconnect or metal1, a missing vss or v66 label, a short between vss and v66, and a
domains table that is missing, has other columns, has no row for the cell or leaves v66 out of
a cell with a domain each stop the check with an error and no figure.

In sign-off
-----------

signoff runs the check as one command bench for each cell, with no corner, and the project rows
guard_ring_CELL hold the count at 0:

======== ============================================ =====================
cell     6.6 V wells                                  gaps
======== ============================================ =====================
hv_stack deep n-well and its n-well, v66              0
ls_6v6   deep n-well, v66; n-wells of d1 and d2 on    0
         q1 and q2, in a vss ring of their own
clamp    deep n-well, v66; n-wells on trip            0
ls_3v3   none                                         0 (``--expect-none``)
======== ============================================ =====================

The figures of hv_stack and ls_6v6 are from the sign-off run of commit bc3d438, and the clamp's
from that of commit d2c95e3, which put in the present clamp. Before commit bc3d438 the check counted
only wells on v66, and ls_6v6's d1 and d2 n-wells, which reach 7.26 V at ff_cold, lay outside
every p+ ring. The check as it stands counts them as 2 gaps on the layout of commit 4a73657.

Two planted faults draw a p+ ring in metal1 only. guard_ring_removed leaves out the ring
around the deep n-well, and the check counts 1 gap on hv_stack. own_guard_removed leaves out
the ring around d1 and d2, and the check counts 2 gaps on ls_6v6. Both are caught in the same
run.

Tests
-----

tests/guard_ring.test draws small layouts with KLayout at run time (tests/cases/guard_ring) and
checks: a closed ring gives 0, a gap of one minimum tap width gives 1, a ring on another net
gives 1, one and two v66 wells outside the ring give 1 and 2, a deep n-well on no net outside
the ring gives 1, an n-well on the 6.6 V net q1 gives 1 outside the ring and 0 inside it, the
same well is not counted once q1 leaves the table, an n-well on v33 outside the ring is not
counted, an n-well on an unlabelled net fails, the expect-none and netlist options both ways,
each bad input and bad domains table, and the real hv_stack, ls_6v6 and clamp layouts. A last
test checks that every net in data/domains.tsv is a net of its cell's schematic netlist.
