Design notes
============

Each entry is a design failure met while building Virel, with its cause and the fix that was made.

Unit array and bias
-------------------

**M1 headroom at ss_cold.** The first cascode bias left M1 only 17 mV above Vdsat at full scale. The kit gives M1 a Vdsat of 0.17 V at tt and 0.14 V at ss at gm/ID 10, not the 0.11 V of the plan. The ``vbc`` diode was lengthened from 4 um to 7 um and the switches were widened from 2 um to 4 um, which moves margin from SP to M2. The margins are now 84, 94 and 158 mV (M1, M2, SP) at ss_cold.

**PMOS mirror headroom.** The standard pfet_01v8 has a threshold of about 1.0 V, and 1.15 V cold. At 1.71 V that puts the mirror gate near 0.5 V, below what the degenerated feeder needs (0.39 V of source plus Vdsat). The mirror uses pfet_01v8_lvt.

**itrim 13% low.** The first ``itrim`` came from a stack of five PMOS devices in series and gave 1.04 uA, because a stack does not behave like one device five times as long. The feeder now runs at the unit's own current density over 16.45 Rs, into a 1:1 mirror of 128 um² a side, and gives 1.194 to 1.207 uA over the corners.

**MOS capacitor length.** A MOS capacitor 30 um long has no model bin (the largest is 20 um), so the ``vbn`` filter capacitor uses 20 um.

**Noise frequency grid.** A decade grid of .noise stops at its last point below 6.25 MHz, which reads about 5% low in power. The noise bench integrates on a linear grid that ends exactly at 6.25 MHz.

**Output capacitance over budget.** With 100 fF of estimated wire, ``outp`` carried 0.21 pF internally against the 0.15 pF of the settling budget. The wire estimate was cut to 50 fF (about 300 um of bus), which gives 0.158 pF. The estimate must be checked against the drawn array.

Co-simulation and run time
--------------------------

**Port order of d_cosim.** The first node of a d_cosim port list drives the MSB of its Verilog vector, in both directions. The wrapper packs its vectors in the order that the decks list their nodes.

**Icarus hangs on a wide port.** Under d_cosim, Icarus stops advancing once a Verilog port is wider than 32 bits, and ngspice never returns. The wrapper gives ``uut`` an output vector of its own and packs the other ten outputs in a second vector. Both are listed in the single output list of the instance, because the third list of d_cosim is for inout ports.

**Run time of the whole macro.** A transient with ``tstep`` of 10 ps took 60 CPU seconds for 120 ns of the macro, because ngspice caps the time step at ``tstep``. With a 1 ns cap, KLU, and ``xtrtol`` set so that the bridges no longer force ``trtol`` down to 1, the same run takes 15 s, and the settled outputs move by less than 1 uV. Device bypass cut another half but moved settled outputs by up to 0.75 mV, so it is not used.
