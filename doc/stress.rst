Stress check
============

Every transient bench is held to the rated voltages of its devices. checks/stress.tcl reads the
deck exactly as it ran, finds every MOS device in it, and compares each device's terminal
voltages over the whole transient with spec/stress_limits.tsv:

============================ ==========
terminal pairs               rating
============================ ==========
\|Vgs\|, \|Vgd\|, \|Vgb\|    gate_v
\|Vds\|, \|Vdb\|             drain_v
\|Vsb\|                      bulk_v
============================ ==========

It prints the least margin as ``stress_margin_v`` and a line that names the worst device, its
terminal nets, the pair, the peak and its time::

    stress_margin_v = 1.71619
    stress worst: xdut.x0 (sky130_fd_pr__pfet_g5v0d10v5, d g s b on xdut.pm v33 cath v66) |VGS| reaches 3.784 V against 5.5 V at 3.1 ns

Usage
-----

::

    tclsh checks/stress.tcl DECK VOLTAGES [LIMITS]

DECK is the deck as run, with its includes. Files of the process kit are skipped, so the
model libraries are not read as circuit. Subcircuits are flattened to ngspice's names
(``xdut.x0``, net ``xdut.pm``), so the same check serves schematic and extracted netlists.

VOLTAGES is an ASCII ngspice raw file of the transient's node voltages. A bench writes it by
including benches/stress_save.spice after its measures. For the stack bench it holds about 2,600
points of 56 nodes (3.4 MB) and is read in under a second. Benches whose node count and length
make that too large will get generated in-deck measures instead, when they are built.

LIMITS defaults to spec/stress_limits.tsv.

Rules
-----

- The g5v0d10v5 devices are symmetric, and Magic names source and drain at random. At every
  instant the source is taken as the terminal on the body's side of the channel: the lower of
  the two for an nfet, the higher for a pfet. A pfet whose drain is pulled to ground while its
  body sits on v66 is therefore judged on \|Vdb\| against drain_v, not on \|Vsb\|.
- Every MOS device is judged, MOS varactors (``sky130_fd_pr__cap_var_*``) and rf devices
  (``sky130_fd_pr__rf_*fet*``) included. A MOS device whose model the limits table does not
  rate fails the check, with an error that names the instance and the model. The table rates
  neither varactors nor rf devices, so a deck that contains one can't pass.
- Only these kit devices are left unjudged, each kind by its own list of model prefixes:
  resistors (``res_``), MIM capacitors (``cap_mim_``), VPP capacitors (``cap_vpp_``), diodes
  (``diode_``, ``esd_rf_diode_``, ``nwdiode``) and inductors (``ind_``, ``rf_test_coil``).
  SPICE R, C, L and D cards are not devices of the kit and are never judged.
- Any other device, such as a bipolar transistor or an instance of a subcircuit that the deck
  does not define, fails the check.
- A missing deck, limits file or voltage file, a truncated or garbled voltage file, or a device
  terminal whose node is not in the voltage file stops the check with an error and exit
  status 1. No margin is printed then.

Margin per time window
----------------------

A bench that runs several sequences in one transient can also print the margin of each one.
benches/stress_windows.tcl uses the same reader and rules as the check, cuts the transient into
named windows and prints ``stress_NAME_v`` and the worst device of each window::

    tclsh benches/stress_windows.tcl DECK VOLTAGES LIMITS NAME=FROM:TO ...

FROM and TO are in seconds, and a point on either edge belongs to the window. A window that
holds no point of the transient, a spec that is not NAME=FROM:TO, a time that is not a number,
a window that ends before it starts and a name given twice each stop the script with an error
and no figure. The powerup bench runs it after the check (see the clamp's datasheet).

Tests
-----

tests/stress.test runs the cases of tests/cases/stress: every rating just past and just inside
its limit for both devices, a known waveform with its exact margin and time, two devices with
unequal margins in both orders and both listing orders, source and drain trading roles,
hierarchy with continuation lines and a kit include, and each bad input. The device cases are a
varactor across 7.26 V and an rf nfet with its gate at 5.51 V, which both fail, an rf nfet
inside 5.5 V, which fails too because it is not rated, a kit MOS device and a made-up model
missing from the table, a bipolar device, and a MIM capacitor and resistors at 7.26 V beside an
nfet, where only the nfet is judged. tests/stress_windows.test runs two devices whose worst
pairs fall in different windows, listed in both orders, a window ending on and just before the
peak's point, the known waveform cut in two, and each bad spec and voltage file.

Results on hv_stack
-------------------

The stack bench runs the check as its post script, and the project rows stack_stress (30
samples at tt) and stack_stress_corners hold the margin at 0 V or more. In the sign-off run of
commit 943803e the least margin is 1.72 V at ff_cold (P1's \|Vgs\| of 3.78 V, with cath above
v66 after the kick), 2.05 V at tt and 2.38 V at ss_hot.
