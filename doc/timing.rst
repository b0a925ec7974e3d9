Run times
=========

CI must end within 60 minutes and is budgeted at 50 minutes on 2 cores. These times show
where the project stands against that budget and against the per-run targets of the design
review (B3 and B4).

All three were taken on a clean clone of commit 798cd3d beside a copy of shared/, with an empty
HOME.

======================================== =================================== ===========
what                                     run                                 time
======================================== =================================== ===========
one stack run, extracted, ss_hot         ``taskset -c 0 ngspice -b run.sp``  0.4 s CPU
                                         on the deck signoff wrote, 3 times
whole sign-off of gate_channel           ``taskset -c 0,1 signoff run        28.9 s wall
                                         signoff/gate_channel.toml``         (51 s CPU)
CI                                       ``taskset -c 0,1 bash .ci/run``     29.5 s wall
======================================== =================================== ===========

The sign-off run holds 33 stack runs per pass (3 corners and 30 samples at tt), DRC, LVS,
extraction, and four planted faults, each of which rebuilds the views in a copy of the project.
The stack bench is far below the 20 s target of the gate bench, because it simulates four
extracted devices for 51 ns.
