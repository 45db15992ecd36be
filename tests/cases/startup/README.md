# Start-up bench cases

Stand-ins for the fuse_section subcircuit that tests/test_startup_bench.py runs through benches/startup.sp in place
of the drawn cell. Each is written by hand and has the cell's ports, so the bench's bias search, load section and
transient run on it unchanged.

The ladder is two ideal follower-integrators of 1 pF in a row. Each conductance is 15.708 nS/V times VDD - VT, so
the search puts both corners at 1 kHz where the bias copy holds VT 0.4 V below VDD (about 3.2 nA of I_ref at tt,
27 C). The stages draw no current from their inputs, so the load section does not change the response. With both
poles at 1 kHz the output follows V_CM (1 - (1 + t/tau) exp(-t/tau)) with tau = 159.2 us after VIN steps to
V_CM. At V_CM = 0.97 V it comes within 10 mV of V_CM when (1 + x) exp(-x) = 1/97, at x = 6.603, so at 1.051 ms.
The bias copy needs about 20 us to bring VT down from VDD, which makes the bench read about 1.3 % later.

| File | Circuit | Expected |
|------|---------|----------|
| gm_ladder.spice | the ladder | settle_ms 1.051 within 3 %, vop_v 0.97 |
| gm_ladder_latch.spice | the ladder with 0.1 times a latch node added to VOUT, the latch powers up low and .op finds it high | vop_v 1.11985, VOUT ends 149.8 mV below it, the post script prints no figure |
| gm_ladder_10khz.spice | fixed 62.832 nS stages of 1 pF: both corners at 10 kHz | the search cannot reach -90 degrees at 1 kHz, the bench prints no figure and writes no transient |

The latch is a switch from VDD to its own control node with hysteresis (closed above 1.25 V, open below 0.25 V).
It is given ON as its starting state, which .op keeps because the switch holds the node at VDD. The transient
starts with every node at 0 V, so the switch opens at the first step and the node stays low.
