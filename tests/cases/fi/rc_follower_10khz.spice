* RC stand-in for follower_integrator with its corner at 10 kHz, which no bias can move to 1 kHz
.subckt follower_integrator VDD VSS IN OUT VT
R1 IN OUT 15.9155meg
C1 OUT VSS 1p
.ends follower_integrator
