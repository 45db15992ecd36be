wlr_ota: wide-linear-range OTA
==============================

The sizes and figures in this note are those of the design before the sizing study, unless a paragraph says otherwise.
The study (sizing note) moved MW, MS, MS3, MB, MG and MN, V_CM, the section capacitors, the fuse and V_A0 to its trial
755, and the sizing note gives the drawn sizes and the sign-off figures at them.

The OTA is the amplifier of Figure 2 of the cochlea paper ("An Analog VLSI Cochlea with New Transconductance
Amplifiers and Nonlinear Gain Control", section 2). MT sets the bias current I_B from VT. Each arm is a source
degeneration diode (MS), a pfet whose n-well is the input (MW) and a gate degeneration diode (MG). MG is also the
input of the output mirror, so MN1 sinks the arm 1 copy from OUT while MN2, MP1 and MP2 source the arm 2 copy into it.
Raising INP lowers the arm 1 current, so OUT follows INP and the transfer is I_out = I_B tanh((V_INP - V_INN)/V_L).

The bump pair (MB1, MB2) takes current from the arms near balance. Its top is fed by a third diode MS3 from vc, so
that the B sources sit near the W sources. MS3 is narrow and each B device is 1/1 um, half the W/L of MW (w = 0.5),
which keeps the bump branch weak. It takes 4 % of I_B at balance and widens V_L by 4 %, and it leaves the cubic term
of the transfer at about half its tanh value (see the bump pair below).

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
finger, and a device longer than the kit's 20 um model bins is drawn as a series stack of equal gates (L = stack x
segment).

============== ============== ========================================= =============================
Device         Type           D / G / S / B                             W/L (um) x fingers
============== ============== ========================================= =============================
MT             pfet_01v8_lvt  vc / VT / VDD / VDD                       2.7/25.6 (2 x 12.8) x 1
MS1, MS2       pfet_01v8_lvt  a1, a2 diodes from vc, body vc            13.2/9.9 x 3
MS3            pfet_01v8_lvt  a3 diode from vc, body vc                 0.42/16 x 1
MW1, MW2       pfet_01v8_lvt  G1 / G1 / a1 / INP, G2 / G2 / a2 / INN    6/3 x 1
MB1            pfet_01v8_lvt  m / G1 / a3 / INP                         1/1 x 1
MB2            pfet_01v8_lvt  VSS / G2 / m / INN                        1/1 x 1
MG1, MG2       nfet_01v8_lvt  G1, G2 diodes to VSS                      10.5/3.95 x 3
MN1, MN2       nfet_01v8_lvt  OUT / G1 / VSS, PM / G2 / VSS             10.5/3.95 x 3
MP1, MP2       pfet_01v8_lvt  PM diode from VDD, OUT / PM / VDD         1.41/53.6 (4 x 13.4) x 1
============== ============== ========================================= =============================

MT, MP1 and MP2 keep a small W/L so that they leak little at ff and 85 C at the low end of the tuning range. MP1 and
MP2 have the W/L of a 0.42/16 pfet_01v8_lvt, which conducts about 0.04 nA there with no gate drive (the figure of the
plan's tuning budget), and MT has the W/L of the 0.42/4 device of the same budget. Their gate area comes from the
matching work below. The MS diodes need no such care, because a diode carries no current at zero bias. A short wide
MS (4/2 um, attempt 1 of the operating point) carries the arm current at a few millivolts at ff and 85 C, where it
behaves as a resistor and the transfer stops being tanh-shaped. At 9.9 um the fit holds there with 0.018 I_B rms.

Operating point and linear range
--------------------------------

The budgets of the section (supply current, noise and compression) want V_L between 0.75 V and 0.9 V at 27 C with
the bump pair in place. The first OTA had 1.28 V. In eq. (3) of the cochlea paper the well coefficient 1 - kappa of
MW is small at these well biases, and the narrow 0.42/16 MS diodes made the source degeneration term large. The bump
pair then widened that by 1.39 (attempt 0 below).

We tried each lever in turn, at the small device sizes that the OTA had before the matching work. Every figure in
the table comes from ``python benches/studies/bump_candidates.py`` (the candidate 3 row, schematic, I_ref = 3 nA),
run at tt 27 C and again with ``--process ff --temp 85`` on a copy of the project whose params/wlr_ota.toml differed
from the one of that time as the row says. "Refused" means the dc fit refused the sweep, which fails the linear_range
row.

=== ================================================================ ========= ========= =========================
#   Sizes and V_CM                                                   V_L tt    k tt      V_L ff 85 C
=== ================================================================ ========= ========= =========================
0   landed: MS and MS3 0.42/16, MG 2/2 x 2, MB 1/1 x 2, V_CM 0.65 V   1.279     +0.43     1.785
1   as 0 with MS and MS3 at 4/2                                      1.043     +0.28     refused (0.055 I_B rms)
2   as 0 with MS and MS3 at 2/8 and MG at 8/2 x 2                    1.126     +0.32     1.511
3   as 2 with V_CM 0.55 V                                            1.086     +0.35     1.499 (core refused)
4   chosen: as 2 with MS3 0.42/16, MB 1/1 x 1, V_CM 0.70 V           0.889     -0.08     1.159
5   as 4 with MW and MB at two fingers (w stays 1)                   0.869     -0.09     1.275 (core refused)
=== ================================================================ ========= ========= =========================

k is the normalised cubic term of the transfer (c3/c1^3, -1/3 for tanh, zero for eq. (4) at w = 2). Wider MS
(attempt 2) gave 12 % and was taken. Wider MS still (attempt 1) gave more at tt but broke the fit at ff, 85 C. V_CM is
a weak lever (the V_CM study below). The step that reached the target came from the bump pair. Our core is already
more linear than tanh (k of -0.16 without the bump pair), so the full w = 2 branch of eq. (4) overshoots the cubic
term to +0.3 and widens V_L by 1.4. A weak branch cancels most of the cubic term and widens by 1.1 (next section).
Attempt 5 gains another 2 % but the core without the bump pair no longer fits at ff, 85 C, so it was left for the
matching work, which has to enlarge MW anyway.

Attempt 4 gave V_L = 0.890 V at tt, 27 C on the extracted netlist. The matching sizes then moved V_L to 1.14 V,
because longer MW, MG and MN devices lose the short-channel effects that narrowed the transfer (attempt 2 of the
matching table below). Raising the W/L of MS to 4 and of MW to 2 at the new gate areas brought it back. The ``dc``
sweep of the bench deck on the schematic (tt, 27 C) gave these V_L at the attempt 2 areas:

============================================== ========= =========
MS and MW W/L                                  V_L tt    V_L ff 85 C
============================================== ========= =========
0.25 and 0.33 (attempt 2 as it stood)          1.138     1.403
MS at 1                                        0.997     1.127
MS at 4                                        0.909     0.809
MW at 2                                        1.076     1.351
MS at 4 and MW at 2 (attempt 3)                0.880     0.789
============================================== ========= =========

These runs were made with a scratch script, which is not committed, that writes the OTA finger by finger into the
dc bench, as the bump study does. The drawn OTA gives V_L = 0.873 V at tt, 27 C on the extracted netlist (the DC transfer below), inside the
target.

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
none, core without bump pair and MS3      0.842     1         -0.206   0       1
1, pair from vc to VSS                    refused             n/a      0.939
2, pair across a1 and a2                  0.617     0.733     -0.291   0       1
3, MS3 diode from vc, pair to VSS         0.873     1.038     -0.176   0.042   1.044
========================================= ========= ========= ======== ======= ===========

Candidate 1 takes 94 % of I_MT, so the output swings only 16 % of I_B and the fit refuses it. Candidate 2 takes nothing
at balance and makes the transfer narrower and less linear. Candidate 3 is the only one that behaves like eq. (4),
and its measured widening agrees with the hand figure from its own share within 1 %. At the smaller sizes of the
operating-point work (MW 1/1 um, so w = 1) the same run gave candidate 3 a share of 9.7 %, a widening of 1.096 and
k = -0.077. The script ranks the fitted
candidates by their distance from eq. (4) at w = 2 in widening and k, and picks candidate 3.

The strength of the candidate 3 branch is set by MS3 and the B devices. The same script with ``--bump-diode W L`` and
``--bump-fingers N`` gave, at V_CM 0.70 V and the sizes of the operating-point work:

============================ ========= ========= ========
MS3 (um), B fingers          V_L (V)   widening  k
============================ ========= ========= ========
2/8, 2 (MS3 equal to MS)     1.138     1.402     +0.313
1/8, 2                       1.074     1.323     +0.187
1/16, 2                      0.985     1.213     +0.049
0.5/16, 2                    0.930     1.146     -0.025
0.5/16, 1                    0.905     1.115     -0.060
0.42/16, 2                   0.908     1.119     -0.050
0.42/16, 1 (chosen)          0.889     1.096     -0.077
============================ ========= ========= ========

The cubic term crossed zero near MS3 at 0.5/16 um, where V_L was 0.93 V. We took the weakest branch instead, the
only one inside the V_L target at this V_CM. With MW at W/L 2 the branch is weaker still (w = 0.5), and the drawn k of
-0.176 is about half the tanh value. By the small-signal expansion (third harmonic about ``abs(k) u^2 / 4`` with u the peak
input over the small-signal V_L) it is worth 0.11 % at the 100 mV rms of the THD row.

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
whose follower offset is within 1.25 times the best. That table and the rule's choice were made at the sizes of the
operating-point work. With the drawn matching sizes the same study gives:

======= ======== ======== ========= ========= =============
V_CM    V_L tt   V_os tt  V_L ff85  rms ff85  follower ff85
(V)     (V)      (mV)     (V)       (I_B)     OUT-INP (mV)
======= ======== ======== ========= ========= =============
0.50    0.829    -39.4    0.786     0.029     63.1
0.60    0.855    -28.2    0.795     0.016     56.0
0.65    0.865    -22.1    0.799     0.011     52.7
0.70    0.873    -16.0    0.801     0.009     49.4
0.75    0.880    -10.4    0.801     0.012     46.2
0.80    0.883    -4.6     0.800     0.017     42.9
======= ======== ======== ========= ========= =============

The rule would now take 0.65 V. We keep 0.70 V, where the systematic offset at tt is 6 mV smaller, until the section's
benches show how much of the V1 swing and of MT's headroom at the top of the tuning range a higher V_CM costs. V_CM of
0.75 V or 0.80 V would bring the tt offset to -10 mV or -5 mV (the systematic offset below).

The schematic has no junction areas, so its leakage is only what is left of gmin (set to 1e-15 S in the study). The
same study on the extracted netlist (``signoff extract signoff/poisefilter.toml wlr_ota``, then ``vcm_study.py
--netlist build/extracted/wlr_ota.spice``) gives 1.6 pA into INP at ff, 85 C at every V_CM, within the 8 pA limit. Its
INN reading is 42 pA, and that run refuses every V_CM for it. The whole of it comes from Magic's extraction, which
gives one dummy of MB2 (diffusions on VSS, body INN) a source area of 122 um2 and a perimeter of 841 um. That is every
p+ tap of the VSS net lumped onto the one pfet on VSS, where the drawn p+ of MB2's VSS column is about 0.3 um2. With
that one area set to 0.145 um2 in a copy of the extracted netlist, the same study gives 1.6 pA on both inputs and
follower offsets within 2 mV of the schematic ones. The extracted run also refuses 0.50 V and 0.55 V at ff, 85 C
(0.058 and 0.054 I_B rms), and it misses by 0.042 I_B rms at 0.70 V. Note that the lump also loaded OUT of a follower
through INN in every extracted bench, which moved the ff, 85 C follower offset at 0.70 V from 106 mV to 64 mV in that
run. Those runs were made before the VSS sink described under Layout, which now takes the lump off INN.

The follower at the 100 Hz bias sat 107 mV above its input at ff, 85 C with the small mirrors (the plan's finding R12).
That was the output mirror copying high, not leakage. With the longer mirrors it sits 49 mV above its input.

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
tt        0.873     0.887           -17.3     -33.6          0.016
tt_cold   0.775     0.771           -13.3     -24.8          0.011
tt_hot    0.989     1.024           -26.2     -44.5          0.016
ss        0.856     0.853           -10.3     -24.8          0.014
ss_cold   0.760     0.737           -8.0      -16.3          0.010
ss_hot    0.993     1.010           -16.5     -35.4          0.016
ff        0.890     0.921           -25.2     -43.2          0.018
ff_cold   0.792     0.806           -20.0     -34.0          0.014
ff_hot    0.814     0.836           -40.0     -43.9          0.018
========= ========= =============== ========= ============== ===========

The fit holds I_B at I_ref, which is only as good as the bias mirror. The comparison test (tests/test_dc_compare.py)
runs the same bench on the schematic at tt, 27 C, probes MT's own current and holds three estimates of V_L within 15 %
of each other: the fit with I_B = I_ref, the fit with I_B = I_MT and I_MT/g_m at balance.

Note that sampled vl_v figures of the dc bench carry the mismatch of the bench's bias copy of MT, which the fit reads
as V_L, so they are not quoted as V_L.

Matching
--------

Each device group's share of the offset comes from ``python benches/studies/mismatch_share.py``. It runs the dc bench
on the schematic at tt, 27 C over seeds 1 to 40 and keeps the kit's mismatch of one group at a time. Every other kit
device gets mult = 10000, which in the kit's models divides only the mismatch term of the threshold and leaves the
current alone. A sample's offset is the zero crossing of I_out, which needs no fit. These are the shares of the drawn
OTA and, for comparison, of the OTA before this work (MW 1/1, MP 0.42/16, MS 2/8, MG and MN 8/2 x 2, MT 0.42/4 um):

======================= ============= ==============
Group                   drawn (mV)    before (mV)
======================= ============= ==============
MW1, MW2                16.8          49.3
MP1, MP2                12.2          40.9
MN1, MN2                10.9          25.7
MG1, MG2                8.5           15.2
MS1, MS2                3.2           17.9
MT, MS3, MB, bias copy  0.3 each      0.8 to 1.4
all groups kept         26.2          76.9
======================= ============= ==============

A test compares the study with a second simulation. It steps MP2's gate by 2 mV to get the offset per millivolt of
threshold and multiplies that by sqrt(2) times the kit's 10.9 mV um / sqrt(W L), and the MP share (seeds 1 to 20) must
agree within a factor of 1.4. The weak-inversion hand value, which takes kappa/U_T = 27 /V for the current change per
volt, gives 21.3 mV against the study's 12.9 mV and is kept as a listed miss. MP runs in moderate inversion, where
g_m/I_D is 16.4 /V (measured at 0.42/16 um and 1.86 nA).

Note that the sampled figures differ between netlists, because the kit draws its random numbers in instance order.
The same sizes give 11.8 mV and 13.1 mV (crossing and fit) on one extracted netlist and 14.4 mV on the schematic
(attempt 3 below). The dc bench's vos_mv comes from the tanh fit, which sits about 17 mV above the crossing on
average and spreads about 10 % more (28.5 mV against 25.6 mV on the drawn OTA's extracted runs).

Sampled vl_v figures of the dc bench carry the mismatch of the bench's bias copy of MT, which the fit reads as V_L,
so they are not quoted as V_L.

Offset against internal poles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A group's share of the offset falls as one over the root of its gate area, while the capacitance that it hangs on an
internal node grows with the area. The conductance of those nodes is set by the arm current, and so is the corner of
the filter, so at any bias a smaller offset brings the internal poles closer to the corner. We measure this with
``python benches/studies/follower_phase.py``, which runs the OTA as a unity follower with 1 pF to VSS (the
follower-integrator of the section) at tt, 27 C and I_ref = 3 nA and reports the phase in excess of 45 degrees at the
-3 dB frequency. A single pole has none. Scaling one group of the OTA before this work by a factor in W and L (its
W/L stays, ``--params`` with the earlier file and ``--scale SECTION=FACTOR``) gives:

================== =============== ===============
Group              gate area x 4   gate area x 16
================== =============== ===============
none               1.1             1.1
MW (well_input)    1.8             4.5
MP (output mirror) 1.5             3.1
MG and MN          1.9 at x 2.25   11.4
MS                 0.8             -0.3
MT                 1.1             1.1
================== =============== ===============

The figures are degrees of excess phase. MG and MN at x 4 stop the build with a RoutingError. The input wells, the
PM node and the G1 and G2 nodes are the ones that count. MS and MT cost nothing.

The attempts below were each run on a copy of the project whose params/wlr_ota.toml differs as the row says, with the
bench's bias copy written from that file. V_L is vl_v of ``signoff sim signoff/poisefilter.toml dc --corner tt
--schematic``, sigma is the case "all" of the share study, the excess phase comes from the follower study, and the
area is the outline of the generated cell. Every attempt after 0 has the drawn MT.

=== ========================================================= ======= ======= ========= ==========
#   Sizes (um)                                                V_L tt  sigma   excess    area
                                                              (V)     (mV)    (deg)     (um2)
=== ========================================================= ======= ======= ========= ==========
0   before this work                                          0.889   76.9    1.1       4,263
1   every group at 4 x its gate area and its W/L: MW 2/2,     1.078   42.5    3.6       8,985
    MP 0.84/32, MS 4/16, MG and MN 16/4 x 2
2   areas for 15 mV at the W/L of 0: MW 3.9/11.7 x 3,         1.125   13.8    38.5      10,543
    MP 2.8/106, MS 7/28, MG and MN 12.8/6.4 x 4
3   as 2 with MS at W/L 4 (14/7 x 2) and MW at W/L 2          0.880   14.4    42.4      10,464
    (8.25/8.25 x 2), for V_L
4   areas for about 5 degrees: MW 5.4/2.7, MP 1.26/48,        0.863   27.2    5.2       6,708
    MS 14/7 x 2, MG and MN 14.1/3.54 x 2
5   drawn: MW 6/3, MP 1.41/53.6, MS 13.2/9.9 x 3,             0.873   26.2    5.3       7,174
    MG and MN 10.5/3.95 x 3
=== ========================================================= ======= ======= ========= ==========

Attempt 2 shares the gate area out by the rule below with layout area as the cost. It reaches 15 mV, but the longer
devices widen V_L by 28 %, which attempt 3 takes back through the W/L of MS and MW. Attempt 3 gives 13.1 mV of sigma on
the extracted netlist (``signoff sim signoff/poisefilter.toml dc --corner tt --samples 40`` on its copy), which meets
the offset_sigma row, but its follower has 42 degrees of excess phase. Its internal poles sit at the filter's own
corner, and a second-order section of two such followers cannot hold its Q. The stability and tuning rows of the
section count only corners with Q of 5 at most, so we do not trade them for a stretch row.

We size for about 5 degrees of excess phase instead, which puts the internal poles about ten times above the corner.
If a group adds offset variance k_i / A_i and excess phase a_i A_i at gate area A_i, the least offset for a phase
budget Phi comes with A_i proportional to sqrt(k_i / a_i), and it is (sum of sqrt(k_i a_i))^2 / Phi in variance. With
the shares of a run close to attempt 3 (MG and MN at 17.07/6.4 x 3) and phase costs from the same follower circuit
(run with a scratch script, which is not committed, on a netlist written finger by finger without dummies that reads
about a degree lower than the drawn one), the rule gave MW about 15 um2, MP about
60 um2 and MG and MN about 100 um2 each, and 26 mV of sigma at 5 degrees. That is attempt 4. MS costs no phase, so the
drawn MS is twice the area of attempt 3, and MT moved into the input row to keep the cell narrow.

The drawn OTA gave 28.5 mV of vos_mv sigma on the extracted netlist (``signoff sim signoff/poisefilter.toml dc
--corner tt --samples 40``, from -63.7 mV to +50.8 mV, 25.6 mV from the zero crossings of the same runs), against the
15 mV aim of the offset_sigma row. The same command gives 22.3 mV since the VSS sink was added, because the mismatch
draws follow the order of the instances in the netlist, and the offset bench of the follower-integrator note gives
18.7 mV. By the rule above, 15 mV at this bias and capacitance needs about three times the gate area of the drawn
mirrors and input devices and about 15 degrees of excess phase. Attempts 2 and 3 also show about 10,500 um2 per OTA
for 15 mV, which would put the section about a third over its 20,000 um2 stretch row. The drawn OTA takes 7,174 um2
(``signoff run signoff/poisefilter.toml`` at the matching work, 7,231 um2 with the VSS sink). Ways to more matching at
the same phase are a larger capacitance in the follower-integrator (the corner and noise scale with it) or an offset
trim.

MT sets the time constants of both OTAs of a section from one VT, so their ratio matters more than MT's own share of
the offset. At 2.7/25.6 um the kit's coefficient gives 1.31 mV of threshold sigma per device, 1.85 mV between two
copies, and a current ratio sigma of 5.0 % at kappa/U_T = 27 /V (a hand calculation). MT is in moderate inversion at
these currents, so the simulated ratio would be smaller.

Systematic offset
-----------------

The offset is negative at every corner (OUT sits low), from -8 mV at ss_cold to -40 mV at ff_hot and -17 mV at tt
(the DC transfer table). It comes from the output mirrors, whose drains sit at different voltages. At balance MG1
and MG2 have their drains at G1 (about 0.18 V at tt), MN1 at OUT (V_CM) and MN2 at PM (about 1.07 V). The
nfet_01v8_lvt copies grow with drain voltage, so MN1 copies its arm 10 % high and MN2 17 % high, and the arm 2 path
wins. The study ``python benches/studies/mirror_copy.py --vl 0.87`` reads the device currents at balance on the
schematic at the nine corners and turns the ratio of the two paths into V_os = -V_L atanh((r2 - r1)/(r2 + r1)):

========= ========= ========= ========= ======== ===============
Corner    MN1/MG1   MN2/MG2   MP2/MP1   r2/r1    predicted (mV)
========= ========= ========= ========= ======== ===============
tt        1.104     1.172     1.006     1.068    -28.7
tt_cold   1.103     1.162     1.005     1.059    -24.9
tt_hot    1.121     1.198     1.007     1.076    -32.0
ss        1.098     1.151     1.004     1.052    -22.2
ss_cold   1.097     1.138     1.003     1.041    -17.4
ss_hot    1.108     1.171     1.005     1.062    -26.3
ff        1.110     1.195     1.007     1.085    -35.3
ff_cold   1.108     1.186     1.006     1.077    -32.2
ff_hot    1.143     1.236     1.010     1.092    -38.4
========= ========= ========= ========= ======== ===============

The prediction gives 85 % of the dc bench's zero crossing at tt (-28.7 mV against -33.6 mV), and the fit's vos_mv
sits 16 mV above the crossing. The offset grows with the supply, because PM follows VDD while OUT stays at V_CM: ``signoff sim
signoff/poisefilter.toml dc --corner tt --at vdd=1.4,1.6`` gives -6.7 mV at 1.4 V and -27.3 mV at 1.6 V.

We tried these to bring it towards 10 mV at tt:

1. Longer mirrors. MG and MN went from 8/2 x 2 to 10.5/3.95 x 3 with the matching work, and the tt offset went from
   -42 mV to -17 mV on the extracted netlist. The copy ratios fell from 1.18 and 1.29 to 1.10 and 1.17.
2. Longer still at the same area. MG and MN at W/L 4 (7.46/5.6 x 3) and W/L 2 (7.9/7.9 x 2) gave -16.3 mV and
   -16.5 mV, so length no longer helps. These and the figures of attempt 3 come from the dc bench on a netlist written
   finger by finger (schematic) by the scratch script of the V_L table above, which is not committed.
3. A drain-matching diode. A pfet diode between PM and MN2's drain (4/1 um, body on PM) puts MN2's drain near OUT. It
   gave +0.5 mV at tt but -35 mV at ff, 85 C and +26 mV at ss, -20 C, against -37 mV and -8 mV without it in the same
   runs, and it keeps the supply dependence, so it is not drawn.
4. V_CM. The drains balance better with OUT higher: -10.4 mV at 0.75 V and -4.6 mV at 0.80 V (the V_CM table above).
   This is left to the section work, as said there.

A cascode on MN1 and MN2 with one gate bias would hold both drains at one voltage over the supply and the corners,
and it needs that bias from the section.

Layout
------

The cell is built by our own device code in five rows inside one p+ ring to VSS. The top two rows are VDD n-wells
that hold MP1 and MP2, each drawn as one finger of four series gates folded over the two rows. Each row holds half of
each device, and the two devices trade sides from one row to the next, so the pair is cross-coupled. The node between
the halves of a device is routed like any other net. The third row is the vc n-well with MS1 and MS2 in A B B A order
on one diffusion with a shared source, and MS3. The fourth row holds MW1, MB1, MB2 and MW2, each in its own n-well
with its own n-tap (the input pin) and its own closed p+ ring, and MT in its own VDD n-well. The bottom row holds the
two nfet stripes, MG1 with MN1 and MG2 with MN2, each in A B B A order with end dummies. Every group has a tap strip
along its diffusion, which keeps every diffusion within 15 um of a tap for fingers up to 14 um wide. A 16 um MS
finger put its far corner 15.6 um from the taps and failed LU.3 in a trial of the sizing study, so the study keeps
fingers at 14 um or less.

Nets are routed in horizontal met2 tracks in the channels between the rows, reached by met1 stubs, and a net that
appears in more than one channel is carried by a met1 feed on the right of the cell. Two stubs of one net closer
than 0.4 um share a via. The cell takes 7,231 um2 (the area figure of ``signoff run signoff/poisefilter.toml``),
about 103 um by 71 um (the outline that the generator draws), and much of its height is routing channels. Some
finger counts give a cyclic stub order in a channel (MS at 14/7 x 2 with the drawn MW and MG, for one). There the
router takes a dogleg: it splits one net's track in two at an x at least 0.42 um from every stub and joins the two
tracks with a met1 jog. A cycle with no such x still stops the build with a RoutingError.

The end dummies of the long devices are 2 um long, because they only have to give the end fingers the same diffusion
edge as the inner ones. Every dummy has both diffusions on one net and its gate on a net that keeps it off.

The top VDD well also holds MVSS, a 0.42/0.5 um pfet with both diffusions on VSS and its gate on VDD. It does
nothing in the circuit. Magic's netlist gives the whole p+ tap area of a net to the first pfet terminal on that net
that it visits, and on VSS that was MB2, whose well is INN, so every extracted follower had about 0.2 pF and a
junction leak of the VSS rings on its output. In the drawn layout the lump lands on MVSS, between VSS and VDD. The
visiting order is not spatial, and some other sizes put it back on MB2, so tests/test_fi_bench.py runs ``signoff
extract`` on the OTA, the follower-integrator and the fuse section and fails when the lump sits on any body but a
supply. At the sizes of trial 755 the follower-integrator's load array, then in a row of its own above the OTA, put
the lump on MB2's VSS dummy again. Moving MVSS within the top well, giving it up to six gates or other W and L, or
putting it in the second VDD row did not bring it back, while the array at the end of the OTA's shortest row did, so
the follower-integrator is drawn that way (follower-integrator note, Load capacitor).
