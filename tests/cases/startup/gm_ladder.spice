* gm-C stand-in for fuse_section: two ideal follower-integrators of 1 pF, each with g = 15.708 nS/V * (VDD - VT),
* so both corners reach 1 kHz where the bias copy puts VT 0.4 V below VDD
.subckt fuse_section VDD VSS VIN VOUT V1 VT VA
B1 VSS V1 I = 15.708n * (v(VDD) - v(VT)) * (v(VIN) - v(V1))
C1 V1 VSS 1p
B2 VSS VOUT I = 15.708n * (v(VDD) - v(VT)) * (v(V1) - v(VOUT))
C2 VOUT VSS 1p

* 1 Tohm across each stage keeps the first Newton step of .op from a singular matrix, where every node is 0 V
R1 VIN V1 1t
R2 V1 VOUT 1t
.ends fuse_section
