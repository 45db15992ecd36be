* gm-C stand-in for fuse_section with both corners at 10 kHz, which no bias can move to 1 kHz
.subckt fuse_section VDD VSS VIN VOUT V1 VT VA
G1 VSS V1 VIN V1 62.832n
C1 V1 VSS 1p
G2 VSS VOUT V1 VOUT 62.832n
C2 VOUT VSS 1p
.ends fuse_section
