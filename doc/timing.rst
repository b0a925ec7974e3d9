Run times
=========

CI must end within 60 minutes and is budgeted at 50 minutes on 2 cores. These times show
where the project stands against that budget and against the per-run targets of the design
review (B3 and B4).

Each was taken on a clean clone beside a copy of shared/, with an empty HOME.

======================================== ======= =================================== ============
what                                     commit  run                                 time
======================================== ======= =================================== ============
one stack run, extracted, ss_hot         943803e ``taskset -c 0 ngspice -b run.sp``  0.4 s CPU
                                                 on the deck signoff wrote, 3 times
its post script (stress check, model)    943803e ``taskset -c 0``                    0.6 s CPU
whole sign-off of gate_channel           943803e ``taskset -c 0,1 signoff run        67 s wall
                                                 signoff/gate_channel.toml``         (103 s CPU)
CI                                       943803e ``taskset -c 0,1 bash .ci/run``     99 s wall
CI, before the device tables and stress  798cd3d ``taskset -c 0,1 bash .ci/run``     30 s wall
======================================== ======= =================================== ============

The sign-off run holds 33 stack runs per pass (3 corners and 30 samples at tt), DRC, LVS,
extraction, and four planted faults, each of which rebuilds the views in a copy of the project
and reruns its row. CI also rebuilds the device tables (six ngspice decks on two workers) for
the rebuilt check. The stack bench is far below the 20 s target of the gate bench, because it
simulates four extracted devices for 51 ns.
