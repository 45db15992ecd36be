wlr_ota: wide-linear-range OTA
==============================

The OTA is the amplifier of Figure 2 of the cochlea paper ("An Analog VLSI Cochlea with New Transconductance
Amplifiers and Nonlinear Gain Control", section 2). MT sets the bias current I_B from VT. Each arm is a source
degeneration diode (MS), a pfet whose n-well is the input (MW) and a gate degeneration diode (MG). MG is also the
input of the output mirror, so MN1 sinks the arm 1 copy from OUT while MN2, MP1 and MP2 source the arm 2 copy into it.
Raising INP lowers the arm 1 current, so OUT follows INP and the transfer is I_out = I_B tanh((V_INP - V_INN)/V_L).

The bump pair (MB1, MB2) takes current from the arms near balance. Its top is fed by a third diode MS3 from vc, so
that the B sources sit near the W sources. MS3 is narrower than MS1 and MS2 and each B device is the size of its W
device (w = 1), which keeps the bump branch weak. That is enough to cancel most of the cubic term of the transfer,
and it widens V_L by only 10 %, which the supply, noise and compression budgets want (see the operating point below).

Every bench and study holds the inputs at V_CM = 0.70 V.

Ports
-----

========= ======================================================================
Port      Use
========= ======================================================================
VDD, VSS  1.5 V supply and ground; VSS is also every p+ ring
INP, INN  well inputs (the n-wells of MW1 and MB1, and of MW2 and MB2)
OUT       current output
VT        gate of MT, sets I_B
G1, G2    gate degeneration nodes, for the fuse devices of the section
PM        gate of the pfet output mirror, for the section's fuse current
========= ======================================================================

Devices
-------

Sizes are in params/wlr_ota.toml, which writes both the layout and the subcircuit, together with V_CM. W is per
finger.

============== ============== ========================================= ====================
Device         Type           D / G / S / B                             W/L (um) x fingers
============== ============== ========================================= ====================
MT             pfet_01v8_lvt  vc / VT / VDD / VDD                       0.42/4 x 1
MS1, MS2       pfet_01v8_lvt  a1, a2 diodes from vc, body vc            2/8 x 1
MS3            pfet_01v8_lvt  a3 diode from vc, body vc                 0.42/16 x 1
MW1, MW2       pfet_01v8_lvt  G1 / G1 / a1 / INP, G2 / G2 / a2 / INN    1/1 x 1
MB1            pfet_01v8_lvt  m / G1 / a3 / INP                         1/1 x 1
MB2            pfet_01v8_lvt  VSS / G2 / m / INN                        1/1 x 1
MG1, MG2       nfet_01v8_lvt  G1, G2 diodes to VSS                      8/2 x 2
MN1, MN2       nfet_01v8_lvt  OUT / G1 / VSS, PM / G2 / VSS             8/2 x 2
MP1, MP2       pfet_01v8_lvt  PM diode from VDD, OUT / PM / VDD         0.42/16 x 1
============== ============== ========================================= ====================

MT, MP1 and MP2 are long and narrow so that they leak little at ff and 85 C at the low end of the tuning range (a
0.42/16 pfet_01v8_lvt conducts about 0.04 nA there with no gate drive, the figure of the plan's tuning budget). The MS diodes need no such care, because a
diode carries no current at zero bias, but they cannot be made wide either. At ff and 85 C a wide MS carries the arm
current at a few millivolts, where it behaves as a resistor and the transfer stops being tanh-shaped (attempt 1
below). At 2/8 um the fit still holds there.

Operating point and linear range
--------------------------------

The budgets of the section (supply current, noise and compression) want V_L between 0.75 V and 0.9 V at 27 C with
the bump pair in place. The first OTA had 1.28 V. In eq. (3) of the cochlea paper the well coefficient 1 - kappa of
MW is small at these well biases, and the narrow 0.42/16 MS diodes made the source degeneration term large. The bump
pair then widened that by 1.39 (attempt 0 below).

We tried each lever in turn. Every figure in the table comes from ``python benches/studies/bump_candidates.py`` (the
candidate 3 row, schematic, I_ref = 3 nA), run at tt 27 C and again with ``--process ff --temp 85`` on a copy of the
project whose params/wlr_ota.toml differs from the drawn one as the row says. "Refused" means the dc fit refused the
sweep, which fails the linear_range row.

=== ================================================================ ========= ========= =========================
#   Sizes and V_CM                                                   V_L tt    k tt      V_L ff 85 C
=== ================================================================ ========= ========= =========================
0   landed: MS and MS3 0.42/16, MG 2/2 x 2, MB 1/1 x 2, V_CM 0.65 V   1.279     +0.43     1.785
1   as 0 with MS and MS3 at 4/2                                      1.043     +0.28     refused (0.055 I_B rms)
2   as 0 with MS and MS3 at 2/8 and MG at 8/2 x 2                    1.126     +0.32     1.511
3   as 2 with V_CM 0.55 V                                            1.086     +0.35     1.499 (core refused)
4   drawn: as 2 with MS3 0.42/16, MB 1/1 x 1, V_CM 0.70 V            0.889     -0.08     1.159
5   as 4 with MW and MB at two fingers (w stays 1)                   0.869     -0.09     1.275 (core refused)
=== ================================================================ ========= ========= =========================

k is the normalised cubic term of the transfer (c3/c1^3, -1/3 for tanh, zero for eq. (4) at w = 2). Wider MS
(attempt 2) gave 12 % and is drawn. Wider MS still (attempt 1) gave more at tt but broke the fit at ff, 85 C. V_CM is
a weak lever (the V_CM study below). The step that reached the target came from the bump pair. Our core is already
more linear than tanh (k of -0.16 without the bump pair), so the full w = 2 branch of eq. (4) overshoots the cubic
term to +0.3 and widens V_L by 1.4. A weak branch cancels most of the cubic term and widens by 1.1 (next section).
Attempt 5 gains another 2 % but the core without the bump pair no longer fits at ff, 85 C, so it was left for the
matching work, which has to enlarge MW anyway.

The drawn OTA gives V_L = 0.890 V at tt, 27 C on the extracted netlist (the DC transfer below), inside the target.

Bump pair
---------

The study ``python benches/studies/bump_candidates.py`` (tt, 27 C, I_ref = 3 nA, schematic written from the params
file finger by finger) sweeps the OTA core with each bump connection of the plan. It fits V_L with the dc fit, takes
the cubic term k from an odd fit within 0.3 V_L of the zero crossing (poisefilter/cubic.py), and reads the share of
I_MT that the bump branch takes at balance. At balance eq. (4) gives the bump branch a share s = (w/2)/(2 + w/2) of
I_B and widens V_L by 1/(1 - s), which is the hand column.

========================================= ========= ========= ======== ======= ===========
Candidate (drawn sizes)                   V_L (V)   widening  k        share   hand 1/(1-s)
========================================= ========= ========= ======== ======= ===========
none, core without bump pair and MS3      0.812     1         -0.155   0       1
1, pair from vc to VSS                    refused             n/a      0.974
2, pair across a1 and a2                  0.637     0.785     -0.276   0       1
3, MS3 diode from vc, pair to VSS         0.889     1.096     -0.077   0.097   1.107
========================================= ========= ========= ======== ======= ===========

Candidate 1 takes 97 % of I_MT, so the output swings only 8 % of I_B and the fit refuses it. Candidate 2 takes nothing
at balance and makes the transfer narrower and less linear. Candidate 3 is the only one that behaves like eq. (4),
and its measured widening agrees with the hand figure from its own share within 1 %. The script ranks the fitted
candidates by their distance from eq. (4) at w = 2 in widening and k, and picks candidate 3.

The strength of the candidate 3 branch is set by MS3 and the B devices. The same script with ``--bump-diode W L`` and
``--bump-fingers N`` gives, at V_CM 0.70 V:

============================ ========= ========= ========
MS3 (um), B fingers          V_L (V)   widening  k
============================ ========= ========= ========
2/8, 2 (MS3 equal to MS)     1.138     1.402     +0.313
1/8, 2                       1.074     1.323     +0.187
1/16, 2                      0.985     1.213     +0.049
0.5/16, 2                    0.930     1.146     -0.025
0.5/16, 1                    0.905     1.115     -0.060
0.42/16, 2                   0.908     1.119     -0.050
0.42/16, 1 (drawn)           0.889     1.096     -0.077
============================ ========= ========= ========

The cubic term crosses zero near MS3 at 0.5/16 um, where V_L is 0.93 V. We draw the weakest branch instead, the only
one inside the V_L target at this V_CM. Its k of -0.077 is a quarter of the tanh value. By the small-signal expansion
(third harmonic about |k| u^2/4 with u the peak input over the small-signal V_L) it is worth 0.05 % at the 100 mV rms
of the THD row.

V_CM
----

``python benches/studies/vcm_study.py`` runs the dc bench at each V_CM from 0.50 V to 0.80 V at tt 27 C and ff 85 C,
reads the current into the input wells at balance, and runs the OTA as a follower biased for the 100 Hz end
(I_ref = 0.8 nA, ff, 85 C, no load). It picks the lowest V_CM at which the ff, 85 C fit misses the tanh by at most
0.045 I_B rms (0.9 of the point where the fit refuses), the input leakage is at most 8 pA (1 % of the 0.8 nA bias)
and the follower offset is within 1.25 times the best of the grid. The figures below are from that run on the
generated schematic.

======= ======== ======== ========= ========= =========== ============= ================
V_CM    V_L tt   V_os tt  V_L ff85  rms ff85  a1 - V_CM   follower ff85 follower leak
(V)     (V)      (mV)     (V)       (I_B)     ff85 (mV)   OUT-INP (mV)  ff85 (pA)
======= ======== ======== ========= ========= =========== ============= ================
0.50    0.830    -75.1    refused   0.053     -337        148.4         0.13
0.55    0.849    -68.0    1.151     0.048     -379        136.6         0.13
0.60    0.866    -59.8    1.159     0.042     -421        125.9         0.13
0.65    0.879    -51.0    1.164     0.037     -463        116.2         0.13
0.70    0.889    -41.4    1.160     0.031     -505        107.2         0.13
0.75    0.896    -31.9    1.156     0.026     -546        98.7          0.13
0.80    0.898    -22.1    1.146     0.019     -588        90.6          0.13
======= ======== ======== ========= ========= =========== ============= ================

V_L moves by only 8 % over the whole range, because the MW sources follow V_CM (a1 sits 100 mV to 600 mV below it),
so the well junction stays reverse biased and 1 - kappa changes little. Everything else improves with a higher V_CM:
the fit at ff, 85 C, the systematic offset and the follower at the 100 Hz end. The rule picks 0.70 V, the lowest point
whose follower offset is within 1.25 times the best.

The schematic has no junction areas, so its leakage is only what is left of gmin (set to 1e-15 S in the study). The
same study on the extracted netlist (``signoff extract signoff/poisefilter.toml wlr_ota``, then ``vcm_study.py
--netlist build/extracted/wlr_ota.spice``) gives 1.6 pA into INP at ff, 85 C at every V_CM, within the 8 pA limit.
Its INN reading is 42 pA, and that run refuses every V_CM for it. The whole of it comes from Magic's extraction, which
gives one dummy of MB2 (diffusions on VSS, body INN) a source area of 122 um2 and a perimeter of 841 um. That is
every p+ tap of the VSS net lumped onto the one pfet on VSS, where the drawn p+ of MB2's VSS column is about 0.3 um2.
With that one area set to 0.145 um2 in a copy of the extracted netlist, the same study gives 1.6 pA on both inputs and
follower offsets within 2 mV of the schematic ones. The extracted run also refuses 0.50 V and 0.55 V at ff, 85 C (0.058 and 0.054 I_B rms), and it misses
by 0.042 I_B rms at 0.70 V. Note that the lump also loads OUT of a follower through INN in every extracted bench,
which moved the ff, 85 C follower offset at 0.70 V from 106 mV to 64 mV in that run.

The follower at the 100 Hz bias sits 107 mV above its input at ff, 85 C (the plan's finding R12). That is the output
mirror copying high, not leakage, and it belongs to the offset work.

DC transfer
-----------

The dc bench drives VT from a diode-connected pfet with MT's W/L fed by I_ref = 3 nA, holds INN and OUT at V_CM and
sweeps INP from -0.25 V to 1.5 V in 10 mV steps. Its post script keeps the stretch of the sweep around balance where
no well junction (a1, a3 against INP, a2 and m against INN) is forward biased by more than 0.25 V, and fits
I_out = I_B tanh((V_d - V_os)/V_L) with I_B held at I_ref. It prints no figure when I_out does not change sign, swings
less than half of I_B, or leaves the tanh by more than 5 % of I_B rms.

The figures below come from ``signoff sim signoff/poisefilter.toml dc`` on the extracted netlist. The rms miss and the
zero crossing come from the same runs' dc.dat through poisefilter/dcfit.py. The linear_range row asks for V_L of at
least 0.4 V and is met at every corner.

========= ========= =============== ========= ============== ===========
Corner    vl_v (V)  vl_small_v (V)  vos_mv    crossing (mV)  rms (I_B)
========= ========= =============== ========= ============== ===========
tt        0.890     0.927           -42.2     -55.8          0.014
tt_cold   0.835     0.850           -30.4     -41.4          0.010
tt_hot    1.022     1.055           -69.0     -75.9          0.011
ss        0.903     0.915           -24.8     -38.3          0.012
ss_cold   0.879     0.858           -15.4     -25.5          0.010
ss_hot    0.987     1.018           -40.8     -54.9          0.012
ff        0.905     0.959           -64.2     -75.3          0.013
ff_cold   0.823     0.862           -47.6     -58.9          0.013
ff_hot    1.183     1.148           -141.5    -105.1         0.041
========= ========= =============== ========= ============== ===========

The fit holds I_B at I_ref, which is only as good as the bias mirror. The comparison test (tests/test_dc_compare.py)
runs the same bench on the schematic at tt, 27 C, probes MT's own current and holds three estimates of V_L within 15 %
of each other: the fit with I_B = I_ref, the fit with I_B = I_MT and I_MT/g_m at balance.

Note that sampled vl_v figures of the dc bench carry the mismatch of the bench's bias copy of MT, which the fit reads
as V_L, so they are not quoted as V_L.

Systematic offset
-----------------

The offset is negative at every corner (OUT sits low), from -15 mV at ss_cold to -141 mV at ff_hot. It comes from the
output mirrors, whose drains sit at different voltages. At balance MG1 and MG2 have their drains at G1 (about 0.19 V
at tt), MN1 at OUT (V_CM) and MN2 at PM (about 1.06 V). The nfet_01v8_lvt copies grow with drain voltage even at
L = 2 um, so MN1 copies its arm 17 % high and MN2 29 % high, and the arm 2 path wins. The study
``python benches/studies/mirror_copy.py --vl 0.89`` reads the device currents at balance on the schematic at the nine
corners and turns the ratio of the two paths into V_os = -V_L atanh((r2 - r1)/(r2 + r1)):

========= ========= ========= ========= ======== ===============
Corner    MN1/MG1   MN2/MG2   MP2/MP1   r2/r1    predicted (mV)
========= ========= ========= ========= ======== ===============
tt        1.175     1.293     1.004     1.105    -44.5
tt_cold   1.171     1.273     1.003     1.090    -38.2
tt_hot    1.191     1.325     1.006     1.120    -50.3
ss        1.166     1.251     1.002     1.075    -32.3
ss_cold   1.162     1.228     1.002     1.058    -25.0
ss_hot    1.177     1.280     1.003     1.091    -38.9
ff        1.184     1.337     1.006     1.135    -56.5
ff_cold   1.181     1.319     1.004     1.122    -51.1
ff_hot    1.210     1.377     1.012     1.151    -62.7
========= ========= ========= ========= ======== ===============

The prediction, made with one V_L of 0.89 V for every corner, gives 66 % to 98 % of the bench's zero crossing at
every corner but ff_hot, and a unit test holds the two within a factor of 1.6 at tt. At ff_hot it gives 60 %, or 79 %
with that corner's own V_L of 1.18 V, and the fit's V_os lies 36 mV from the real crossing there because the transfer
is least tanh-shaped.

Reducing the offset means equal drain voltages on the two copies, or copies that care less about their drain
voltage. The same study with MG and MN lengthened to 8/8 um, at the sizes of attempt 2 above, gave a path ratio of
1.078 instead of 1.126 at tt, so longer mirrors alone remove about a third of it. Holding MN2's drain
near OUT with a drain-matching device, or trimming through an offset pin, can take out the rest. That work and the
10 mV aim at tt belong to the matching issue.

Layout
------

The cell is built by our own device code in three rows inside one p+ ring to VSS. The top row holds the VDD n-well
(MT, then MP1 and MP2 side by side with end dummies) and the vc n-well (MS1 and MS2 on one diffusion with a shared
source, and MS3). The middle row holds MW1, MB1, MB2 and MW2, each in its own n-well with its own n-tap (the input
pin) and its own closed p+ ring. The bottom row holds the two nfet stripes, MG1 with MN1 and MG2 with MN2, each in
A B B A order with end dummies. Every group has a tap strip along its diffusion, which keeps every diffusion within
15 um of a tap.

Nets are routed in horizontal met2 tracks in the channels between the rows, reached by met1 stubs, and a net that
appears in more than one channel is carried by a met1 feed on the right of the cell. The cell takes 4,263 um2 (the
area figure of ``signoff run signoff/poisefilter.toml``), about 110 um by 39 um (the outline that the generator draws), much of it routing. The channel
router takes no doglegs, so some finger counts give a cyclic stub order and the build stops with a RoutingError (MG
at 4/2 x 4, for one). 8/2 x 2 routes.

The end dummies of the long devices are 2 um long, because they only have to give the end fingers the same diffusion
edge as the inner ones. Every dummy has both diffusions on one net and its gate on a net that keeps it off.
