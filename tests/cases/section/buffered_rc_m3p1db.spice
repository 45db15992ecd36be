* stand-in for fuse_section: two buffered RC poles at 1 kHz at any bias, with a DC gain of -3.1 dB
.subckt fuse_section VDD VSS VIN VOUT V1 VT VA
R1 VIN V1 159.155meg
C1 V1 VSS 1p
E1 B1 VSS V1 VSS 0.699842
R2 B1 N2 159.155meg
C2 N2 VSS 1p
E2 VOUT VSS N2 VSS 1
.ends fuse_section
