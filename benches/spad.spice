* SPAD model
* Bench element only. Cj is the diode's capacitance from cath to anode. A photon pulse (photon
* above 0.5 V) sets the avalanche latch, and the avalanche current (excess over v_bo) / r_av then
* discharges Cj until the excess falls to 1 mV, where the latch drops and stays off until the next
* photon.
.subckt spad cath anode photon c_spad=150f v_bo=1.0 r_av=1k
Cj cath anode {c_spad}

* avalanche latch, 1 ps time constant
Blatch set 0 V = (v(photon) > 0.5 || (v(hold) > 0.5 && v(cath,anode) > {v_bo} + 1m)) ? 1 : 0
Rlatch set hold 1k
Clatch hold 0 1f

* avalanche current while the latch is set
Bav cath anode I = v(hold) > 0.5 ? max(v(cath,anode) - {v_bo}, 0) / {r_av} : 0
.ends
