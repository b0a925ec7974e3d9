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

======== ================== =====================
cell     6.6 V domain       run
======== ================== =====================
hv_stack deep n-well, v66   0 gaps
ls_6v6   deep n-well, v66   0 gaps
clamp    deep n-well, v66,  0 gaps
         n-wells on trip
ls_3v3   none               0 (``--expect-none``)
======== ================== =====================

The planted fault guard_ring_removed draws the 6.6 V domain's p+ ring in metal1 only. The check
then counts 1 gap on hv_stack and the fault is caught (sign-off run of commit 8efcda8).

Tests
-----

tests/guard_ring.test draws small layouts with KLayout at run time (tests/cases/guard_ring) and
checks: a closed ring gives 0, a gap of one minimum tap width gives 1, a ring on another net
gives 1, one and two v66 wells outside the ring give 1 and 2, a deep n-well on no net outside
the ring gives 1, the expect-none and netlist options both ways, each bad input, and the real
hv_stack layout.
