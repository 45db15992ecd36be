* gm_ladder.spice with a latch that adds 0.1 times its node Q to VOUT. Q powers up low, but .op finds it high.
.subckt fuse_section VDD VSS VIN VOUT V1 VT VA
B1 VSS V1 I = 15.708n * (v(VDD) - v(VT)) * (v(VIN) - v(V1))
C1 V1 VSS 1p
B2 VSS V2 I = 15.708n * (v(VDD) - v(VT)) * (v(V1) - v(V2))
C2 V2 VSS 1p
R1 VIN V1 1t
R2 V1 V2 1t
BOUT VOUT VSS V = v(V2) + 0.1 * v(Q)

* S1 closes above 1.25 V and opens below 0.25 V. It is given ON, its starting state for the operating point, so
* .op finds Q at VDD. From 0 V the switch sees Q below 0.25 V at the first step and opens.
S1 VDD Q Q VSS latch ON
R3 Q VSS 1meg
C3 Q VSS 1p
.model latch sw vt=0.75 vh=0.5 ron=1k roff=1t
.ends fuse_section
