* stand-in for fuse_section: a 47 degree phase lead near 2.4 Hz, then two buffered RC poles at 1 kHz
.subckt fuse_section VDD VSS VIN VOUT V1 VT VA
RL1 VIN L 159.1549g
CL1 VIN L 1p
RL2 L VSS 29.2310g
EL B0 VSS L VSS 6.44473
R1 B0 V1 159.155meg
C1 V1 VSS 1p
E1 B1 VSS V1 VSS 1
R2 B1 N2 159.155meg
C2 N2 VSS 1p
E2 VOUT VSS N2 VSS 1
.ends fuse_section
