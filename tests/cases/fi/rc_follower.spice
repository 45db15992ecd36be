* RC stand-in for follower_integrator: 1 pF through 159.155 Mohm, a 1 kHz corner at any bias
.subckt follower_integrator VDD VSS IN OUT VT
R1 IN OUT 159.155meg
C1 OUT VSS 1p
.ends follower_integrator
