# vinstack sizer

vinstack sizer sizes the gating channel of a wire-bonded SPAD array on SKY130. Each channel
swings the SPAD cathode by 6.6 V, from ground to the 6.6 V rail, into 175 fF at 80 MHz, through a
stack of four thick-oxide switches (hv_stack) whose cascodes hold every device inside its 5.5 V
gate rating. The tool writes each cell's xschem schematic and Magic layout from one widths file
and proves the result after extraction over three corners and mismatch.

hv_stack, the two level shifters (ls_3v3, ls_6v6) and the clamp are built and signed off in CI,
together with the sizer's device tables, its ngspice runner, the stress check and the guard ring
check. The one-shot, sense path, top cell, the sizer's search and the rail follow;
signoff/pending lists every part that is not built yet.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT` (sky130A) and these tools on the path:

| tool | used for |
|---|---|
| xschem | schematics and testbenches, netlisted to SPICE |
| Magic | layout generators, extraction |
| netgen | LVS (through signoff) |
| ngspice | every simulation |
| KLayout | DRC (through signoff) |
| Tcl 8.6 and tcllib | generators, tests |
| signoff | the project's sign-off |

Build the netlists, testbench decks and layouts from source:

    make views

Run every test and the sign-off:

    make check

`make views` is the main job for now. Once the sizer exists, `make size` takes it over and
writes the widths that `make views` reads.

## The sizer

The sizer is a Tcl 8.6 package (sizer/, with tcllib) called as `vinstack`:

    tclsh sizer/vinstack devices [-workers N]

sweeps both thick-oxide devices at every corner and writes the device tables in data/devices
(doc/devices.rst). Every ngspice run has its own folder under build/vinstack and one thread,
and at most N run at once. A run that ngspice reports as failed, or that prints a figure that is
missing or not a number, stops the sizer with an error that names the deck.

    tclsh sizer/vinstack kick-error -corner C [-temp T -vdd V -v33 V -v66 V] -log LOG

compares the stack model's prediction of cath's high level with a stack bench log.

    tclsh sizer/vinstack slew-check -corner C [-temp T -vdd V -v33 V -v66 V] -log LOG

compares a hand estimate of both slews of cath, from dc runs of the switch pairs, with the same
log. The stack bench runs both as its post script, with the temperature and supplies of the
run, so that a row at a corner crossing gets figures at its own condition.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs DRC, LVS, extraction, every
specification row at every corner on the extracted netlist, and the planted faults:

    signoff run signoff/gate_channel.toml

Its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending, with its reason.

Note that signoff runs a row with `samples = 30` only at the typical corner, with mismatch. Each
such row of the project's own therefore has a companion row without samples (named `..._corners`)
that runs at tt, ss_hot and ff_cold. The locked rows of the specification need the same
companions once their benches exist.

## Files

| folder | contents |
|---|---|
| data/ | widths.tcl, the device widths of every cell; devices/, the device tables |
| sizer/ | the vinstack package and command |
| checks/ | the stress check (doc/stress.rst), the guard ring check (doc/guard_ring.rst) |
| xschem/ | cell schematics and symbols, testbenches (tb_*.sch) |
| layout/ | Magic Tcl generators |
| benches/ | measure scripts included by the testbench decks |
| signoff/ | sign-off configuration, locked limits, pending list |
| spec/ | locked device ratings |
| tests/ | unit tests, cases, planted faults |
| doc/ | cell datasheets, design review table, reports |
