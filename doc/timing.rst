Run times
=========

CI must end within 60 minutes and is budgeted at 50 minutes on 2 cores. These times show
where the project stands against that budget and against the per-run targets of the design
review (B3 and B4). Each was taken on a clean clone beside a copy of shared/, with an empty HOME.

======================================== ======= =================================== ============
what                                     commit  run                                 time
======================================== ======= =================================== ============
one stack run, extracted, ss_hot         943803e ``taskset -c 0 ngspice -b run.sp``  0.4 s CPU
                                                 on the deck signoff wrote, 3 times
its post script (stress check, model)    943803e ``taskset -c 0``                    0.6 s CPU
one chain run, extracted, ss_hot         8efcda8 as above                            2.1 s CPU
one powerup run, extracted, ff_cold      8efcda8 as above, 8.4 us transient          5.8 s CPU
its stress check (70 MB voltage file)    8efcda8 ``tclsh checks/stress.tcl``         12 s CPU
whole sign-off of gate_channel           8efcda8 ``taskset -c 0,1 signoff run        218 s wall
                                                 signoff/gate_channel.toml``         (407 s CPU)
whole sign-off of gate_channel           d2c95e3 as above                            537 s wall
                                                                                     (750 s CPU)
whole sign-off of gate_channel           16e8bc2 ``signoff run                       1421 s wall
                                                 signoff/gate_channel.toml`` on 8    (7755 s CPU)
                                                 cores                               (4)
whole sign-off of gate_channel           f636e14 ``signoff run                       730 s wall
                                                 signoff/gate_channel.toml`` on 8    (3744 s CPU)
                                                 cores
CI                                       16e8bc2 ``taskset -c 0,1 bash .ci/run``     3835 s wall (4)
CI                                       edd3372 ``taskset -c 0,1 bash .ci/run``     2367 s wall (3)
CI                                       00fcac7 ``taskset -c 0,1 bash .ci/run``     1890 s wall (3)
CI                                       e98cc41 ``taskset -c 0,1 bash .ci/run``     1113 s wall (3)
CI                                       f8d7aca ``taskset -c 0,1 bash .ci/run``     1142 s wall (1)
CI                                       3ce2539 ``taskset -c 0,1 bash .ci/run``     1122 s wall (2)
CI                                       8efcda8 ``taskset -c 0,1 bash .ci/run``     236 s wall
CI                                       dc1d31e ``taskset -c 0,1 bash .ci/run``     251 s wall
CI, hv_stack and its bench only          798cd3d ``taskset -c 0,1 bash .ci/run``     30 s wall
======================================== ======= =================================== ============

The sign-off run holds 33 runs of each of the stack and chain benches (3 corners and 30 samples
at tt), 3 runs each of the shifter benches, 12 runs each of the clamp and powerup benches (the
corners and the rows at 125 C and at the high supplies), DRC, LVS, extraction of four cells, and
the planted faults, each of which rebuilds the views in a copy of the project and reruns its
row. CI also rebuilds the device tables for the rebuilt check. Up to commit 8efcda8 all of it
stayed under 5 minutes of the 50-minute budget. From commit d2c95e3 the powerup runs take most
of the 9 minutes, because each reads its 70 MB voltage file twice (the stress check and the
margin per sequence).

(1) Other simulations ran on the other six cores at the same time (load average about 3).

(2) Other simulations ran on the other six cores at the same time (load average about 16), so
the time is high.

(3) The machine was nearly idle apart from this run (load average 1 to 2).

(4) The machine was nearly idle apart from this run, but took about twice the CPU time of the
one that ran f636e14 and edd3372 for the same design, benches and rows.

At commit edd3372 the sign-off's spec rows took 1791 s and its faults 375 s of the 2367 s. The
gate bench, now run at -40 C with two sets of supplies besides the corners, the high supplies
and the rail model, takes most of the spec time; on that machine CI stayed inside its 50
minutes with 11 minutes to spare. At commit 16e8bc2, on the slower machine of note (4), the spec
rows took 2899 s and the faults 648 s, and CI took 3835 s, over the 60-minute limit.

At commit f8d7aca the sign-off's spec rows took 671 s and its faults 335 s of the 1142 s, against
the 50-minute budget.

At commit e98cc41 (the new ls_6v6 with its rail, pulse-sweep and powerup rows) the spec rows
took 738 s and the faults 252 s of the 1113 s.
