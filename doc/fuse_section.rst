fuse_section: fuse second-order section
=======================================

The fuse section is the second-order low-pass of Figure 4 of the cochlea paper ("An Analog VLSI Cochlea with New
Transconductance Amplifiers and Nonlinear Gain Control"). OTA1 is a follower-integrator from VIN onto V1 and OTA2 a
follower-integrator from V1 onto VOUT. Four fuse transistors, MF1 to MF4, take their gates from OTA2's GM nodes and
return a bump-shaped current into V1. Near balance the fuse is positive feedback of strength g, which sets Q, and at
large V1 - VOUT both fuse arms shut off, which is what compresses the response at large inputs. Both OTAs are the
wlr_ota of the OTA note with the sizes of params/wlr_ota.toml, OTA1 with its output sinks cascoded, and VT drives both
of them, so one bias sets the corner
frequency. The section's own sizes are in params/fuse_section.toml.

The section as drawn today has nfet cascodes on the drains of the fuse arms and on OTA1's output sinks, biased from
VT inside the section, three and five fuse fingers, and a floorplan drawn for node load. DC gain and the cascodes,
Floorplan and node load, Tuning and Results describe it at V_A0 = 7.25 mV with MB at 5.11 um, with the runs that made
each figure. The second sizing run then drew MB at 1.5 um, for a widening of 1.59 inside the plan's 1.35 to 1.6, and
V_A0 at 5.75 mV, and its sign-off figures, crossings and 80 samples are in the sizing note, Second run; the figures of
this note's sections are those of the section before that run unless a paragraph says otherwise. The
other sections keep the figures of the design before the sizing study, unless a paragraph says otherwise. The study
(sizing note) moved MW, MS, MS3, MB, MG and MN, V_CM, the section capacitors, the fuse and V_A0 to its trial 755, and
the sizing note gives those sizes and the sign-off figures at them.

Ports
-----

========= ======================================================================
Port      Use
========= ======================================================================
VDD, VSS  1.5 V supply and ground, the MIM bottom plates and the p+ ring
VIN       input, the well of OTA1's MW1 and MB1
VOUT      output, C2, the well of OTA2's MW2 and MB2, and the next section's input
V1        first integrator node, C1, OTA1's output and INN well, OTA2's INP well, MF3's drain
VT        gate of both MT devices, sets the corner frequency
VA        source of both fuse stacks, sets Q
========= ======================================================================

VOUT is meant to drive the input of one further section and little else. Q rises steeply with any further
capacitance on VOUT and falls without that load, so the route to the next section must be short, a readout must be
buffered, and the last section of a cascade needs a dummy section on its VOUT.

The fuse
--------

The four devices are wired as in the table of "Fuse filter cells: architecture", section The fuse section. MF1 (w2)
runs from OTA1's PM to f1 with its gate on OTA2's G1, MF2 (w1) from f1 to VA with its gate on G2, MF3 (w2) from V1 to
f2 on G2, and MF4 (w1) from f2 to VA on G1. The positive arm is drawn from VDD through OTA1's MP1 and copied into V1
by MP2, and the negative arm sinks from V1.

========= ================ ====================== ===========================
Device    Fingers          W/L                    Against MG (31.5/3.95)
========= ================ ====================== ===========================
MF2, MF4  14 of 12/2 um    84                     10.5 times (w1)
MF1, MF3  52 of 12/2 um    312                    39 times (w2)
========= ================ ====================== ===========================

w2/w1 is 3.71, so one arm peaks at x_p = ln(w2/w1)/4 = 0.33 of V_L0, against 0.235 at the paper's 2.56. A finger is
12 um wide because a wider one puts its far end more than 15 um from the tap under its stripe (LU.2 of the kit's
DRC deck). The length is 2 um because the fuse gates sit on the MG diodes, and the current of a fuse finger has to
follow MG's over the corners. ``python benches/studies/fuse_tracking.py`` drives MG with 1.6 nA and reads one finger
of each length with its gate on MG's gate. Per unit W/L against MG it reads 0.652 at tt for L = 2 um, and moves from
-13 % to +15 % of that over the nine corners. At 1 um the spread is -29 % to +38 %, and at 4 um -1.4 % to +3.9 %
at twice the area. At trial 755's MG (2.94/3.66 um, one finger) the same study at commit 81924fa reads 0.867 at tt
for L = 2 um with a spread of -2.4 % to +2.4 %, -18.4 % to +20.7 % at 1 um and -7.5 % to +9.6 % at 4 um.
tests/test_fuse_tracking.py holds a finger of MG's own width and length at 1.00 within 3 %.

VA is PTAT in every bench, V_A = V_A0 T/300.15 K with V_A0 = 5.75 mV (params/fuse_section.toml), so
exp(-V_A/U_T) and with it g is the same at every temperature.

The hand estimate that follows belongs to the section before the sizing study, with the fuse of the table above and
V_A0 = 30 mV, and not to the section as drawn. The near-balance formula of "Fuse filter cells: architecture",
section The fuse section, with w1 and w2 relative to MG and the 0.652 of the tracking study, gives

    g = 0.652 exp(-V_A/U_T) w1 w2 (w2 - w1) / (w1 + w2)^2 = 0.652 x 0.314 x 4.79 = 0.98

at tt. For two equal time constants Q = 1/(2 - g), so Q = 0.98 by hand, and the section bench read 1.014 at tt on
that section's extracted netlist and 0.94 to 1.19 over the nine corners. That V_A0 sat at the bottom of the +30 mV
to +80 mV range of design review R2, and its Q was too low for compression. V_A0 = 0 is the unstable case of design
review R3 (g near 3 at tt by the same formula for that fuse), and tests/test_section_bench.py runs it on the drawn
section.

DC gain and the cascodes
------------------------

A follower-integrator loses 1/(1 + e) at DC, with e = g_out/g_m of its OTA. In the section the fuse feeds V1 - VOUT
back into V1, and the tuning bench counts a corner frequency only where the section's DC gain is within 1 dB of
unity. Before the cascodes the section lost 1.86 dB at tt on the schematic with the fuse and 2.02 dB with it off,
so the fuse gave back only 0.16 dB.

``python benches/studies/dc_gain.py`` takes the DC gain apart. At the section bench's I_ref it splices zero-volt
sources into the drains of the two fuse arms and puts V1 and VOUT each on a source in series with a capacitor, which
is 1e-24 F while the section runs free and 1 F while one node is held. Each held .ac at 1 Hz moves one thing (VIN,
V1, VOUT, a current drawn from o1_PM, or the negative arm's drain) and reads one term. poisefilter/dcgain.py puts
the terms back together as

    VOUT/VIN = 1 / ((1 + e1 + d)(1 + e2) - f (s1 (1 + e2) + s2)),    V1/VIN = (1 + e2) VOUT/VIN

where f is the fuse's transconductance from o2_G1 - o2_G2 through the arms' gates over OTA1's g_m, s1 and s2 are
OTA2's split o2_G1 - o2_G2 per volt of V1 and of VOUT, and d is the load that the arms' drains put on V1 over OTA1's
g_m. The positive arm's part of d reaches V1 through OTA1's mirror and is small, because o1_PM is a diode node.

All figures in the table are at tt, 27 C on the schematic, from ``python benches/studies/dc_gain.py --netlist
tests/cases/dcgain/uncascoded_section.spice --va0 0.002`` for the section before the cascodes (views/ at commit
01ba7d9) and from ``python benches/studies/dc_gain.py`` for the section as drawn.

=========================================== ================= =================
Term                                        Before            Drawn
=========================================== ================= =================
V_A0                                        2 mV              14 mV
I_ref at the 1 kHz corner                   2.828 nA          3.625 nA
e1 (OTA1, fuse on)                          0.152             0.062
e2 (OTA2)                                   0.121             0.122
d, negative arm / positive arm              0.144 / 0.0006    0.0185 / 0.00001
fuse g through the gates, DC / 1 kHz        1.70 / 1.67       1.68 / 1.66
fuse g from the arm currents, DC / 1 kHz    0.44 / 1.54       1.59 / 1.59
V1/VIN, bench / terms (dB)                  -0.867 / -0.867   1.014 / 1.014
VOUT/VIN, bench / terms (dB)                -1.859 / -1.860   0.018 / 0.017
VOUT/VIN with d left out (dB)               -0.639            0.199
VOUT/VIN per unit of e1 / of e2             -7.86 / +2.84 dB  -9.76 / +5.24 dB
=========================================== ================= =================

With the fuse off (VA at 0.4 V) the terms give the bench's VOUT/VIN of -2.020 dB and -1.117 dB to within 0.001 dB.
tests/test_dc_gain.py runs the study on the drawn section and holds the cascoded arms' DC g at 80 % or more of its
1 kHz g. It also compares the DC g with a .dc sweep of VIN by 5 mV either side of V_CM, within 10 %, and holds the
expression against the bench on the terms of the section before the cascodes, where it misses by 1.22 dB once d is
left out. With MC1 and MC3 closed in a copy of the drawn netlist (gates on VDD) the DC g from the arm currents
falls to -0.48 against 2.42 at 1 kHz. The test also expects it near the 0.44 of the section before the cascodes,
and that part is a listed miss, which we put down to the five fingers of MF3 on V1 (not traced further).

This settles which g the section has. Through its gates the fuse had about 1.7 at DC and at 1 kHz alike. The 0.44
and the 1.5 were both readings of the arms' net current over G1 (V1 - VOUT). The negative arm's drain sits on V1,
which follows VIN, while V1 - VOUT at DC is only e2/(1 + e2) of V1, so its drain conductance (0.144 of G1) was
multiplied by 9.3 in that reading and took 1.34 off it. At 1 kHz V1 - VOUT is as large as V1 and the drain part
hardly shows. The drain term is a real load on V1, as large as e1 itself, and the formula 1/((1 + e)^2 - g e) of
design review O3 left it out.

It also settles the lever. VOUT/VIN falls by about 0.1 dB for every 0.01 of e1, and rises with e2, because the
fuse's g in the loop is above 1. Lowering e2 alone loses gain. Trials on copies of the schematic at tt (fuse
cascodes of 2/1 um, VCAS from two diodes at 200 pA, V_A0 2 mV, scratch decks) read -1.08 dB with OTA2's MN1
cascoded and +0.06 dB with OTA1's MN1 and MN2 cascoded instead.

The section therefore has two kinds of nfet cascode, all gated from one internal net VCAS:

============ ============ ======== ====================== ==============================================
Device       W/L (um)     Drain    Source                 Role
============ ============ ======== ====================== ==============================================
MC1          8/0.5 x 2    o1_PM    c1 (MF1's drain)       positive fuse arm follows G1 - G2 alone
MC3          8/0.5 x 2    V1       c3 (MF3's drain)       negative fuse arm follows G1 - G2 alone
MK1          2/1          V1       o1_k1 (OTA1's MN1)     lowers e1
MK2          2/1          o1_PM    o1_k2 (OTA1's MN2)     keeps OTA1's mirror drains matched
MQ           0.42/80      VCAS     VDD, gate VT           a twentieth of MT's W/L, so about I_B/20
MD1          0.42/80      VCAS     VSS, gate VCAS         diode that sets VCAS
============ ============ ======== ====================== ==============================================

MK2 is needed beside MK1: with MK1 alone OTA1's MN1 and MN2 see different drain voltages, and the section's offset
was 92 mV in the same trials against 5 mV with both. OTA2 is left as the wlr_ota block draws it, and so is the
follower-integrator, so the thd row, which the follower-integrator holds, does not move.

VCAS comes from VT and takes about a twentieth of I_B, so the cascodes' bias follows the fuse and arm currents over
the whole tuning range. MD1 is long and runs at about a hundred times the current density of MC1 and MC3, so the
fuse drains sit at the difference of two V_GS of the same kind of device, with no threshold in it. At ss_cold, tt
and ff_hot and 300 pA to 60 nA of I_ref c1 stays between 0.092 V and 0.169 V on the schematic, and MF1 keeps 2.7 U_T
to 3.9 U_T across it (operating points of the section bench's fixture at fixed I_ref). OTA1's MN1 keeps 0.086 V to
0.163 V. Earlier forms of the bias were tried and dropped. The first row is a schematic trial, the second the section
bench on the extracted netlist of a scratch build with one and two fuse fingers (neither committed), and the
third ``signoff run`` at commit 6fd4008:

================================================== ======================= ===============================
VCAS                                               Q                       Why dropped
================================================== ======================= ===============================
ideal 0.6 V (a direction only, schematic, tt,      2.75 at -20 C to 3.44   c rises about 1.4 mV/K with
V_A0 6 mV)                                         at 85 C                 the cascode's V_GS
two diodes in series (0.42/2 and 0.42/2), I_B/10   2.33 to 4.33 at nine    c holds one threshold and falls
                                                   corners, V_A0 1 mV      with temperature, so Q spread
                                                                           1.86 times
one long diode 0.42/80, I_B/10, MC 8/0.5           2.91 to 3.68 at nine    MQ drew 0.6 nA at the 1 kHz
                                                   corners, V_A0 15 mV     bias; kept at a twentieth of
                                                                           I_B with MC of two fingers
================================================== ======================= ===============================

The cascodes took part of the section's Q with them. Some of the Q of trial 755 came from the uncascoded drains
and their coupling to G1 and G2, and with one and two fuse fingers the cascoded section reached Q of only 1.6 to
2.7 at V_A0 of 0 V. The fuse is therefore three and five fingers of 12/2 um (w2/w1 of 1.67, 22 and 37 times MG's
W/L) at V_A0 = 14 mV. Two and four fingers gave a wider spread of Q over the corners (2.73 to 3.98 at 16 mV) and
missed 6 dB of compression at ff_cold where tt stayed under Q of 3.5. With three and five fingers Q at tt sits
between 3.44 (14 mV) and 2.96 (15 mV), and 15 mV misses 6 dB at ff_cold (5.72 dB), so 14 mV is the one value on the
1 mV grid that holds Q at tt under 3.5 and compression at every corner (4.13 at tt for 13 mV). Every figure of this
paragraph comes from the section bench at nine corners on the extracted netlist of a scratch build of that
variant, run through the sizing study's runner (``signoff extract`` and the committed deck), and no committed run
repeats them.

The load that the cascodes add is small against what they take off. ``python benches/studies/node_load.py`` on
the extracted netlist of the sign-off run at commit d01a03e reads:

====== ========== ======================================================= ========== =====================
Net    Wiring     Largest neighbours                                      Diffusion  Before the cascodes
====== ========== ======================================================= ========== =====================
V1     190 fF     VSS 54 fF, VCAS 46 fF, VDD 15 fF, o1_mp1_0_n1 14 fF     34 um2     188 fF, 226 um2
VOUT   118 fF     VSS 48 fF, VDD 14 fF, o1_g2 14 fF, V1 14 fF             12 um2     112 fF, 23 um2
o1_PM  180 fF     VSS 54 fF, VDD 45 fF, o1_g2 18 fF, o1_mp1_0_n1 16 fF    19 um2     173 fF, 213 um2
c1     15 fF      o2_g1 4 fF, o1_pm 4 fF                                  31 um2
c3     16 fF      o2_g2 4 fF, f2 4 fF                                     31 um2
VCAS   134 fF     V1 46 fF, VSS 46 fF, o1_m 15 fF, o2_pm 12 fF            1 um2
====== ========== ======================================================= ========== =====================

The fuse drains' diffusion left V1 and o1_PM for c1 and c3, and the wiring stayed about where it was. VCAS runs
beside V1 for much of its length, but it is a quiet node that the section holds from VT, so its 46 fF acts on V1 as
a capacitor to ground. With both fuse arms in one row and the two long VCAS devices in the shortest rows, the
section is 23,178 um2, against 24,741 um2 before the cascodes, both over the 20,000 um2 stretch row.

The cascodes need V1 above c3 and OTA1's o1_k1 by a few U_T. At 200 mV rms the section bench keeps V1 between
0.348 V and 1.393 V and VOUT between 0.480 V and 1.284 V at the nine corners, against c3 and o1_k1 of at most
0.17 V. At the 1.4 V crossings V1 stays between 0.398 V and 1.298 V and VOUT between 0.531 V and 1.184 V
(``signoff sim signoff/crossings.toml section`` at commit d01a03e). The cascodes hold the bottom of the swing, and
the top is set by V_CM. V1's top is 13 mV over VDD - 0.12 V at ss_cold on 1.5 V and 18 mV over it at ss_cold_1v4,
as it was at trial 755 (1.398 V at tt), so that part of the swing rule is not met and stays with the V_CM choice
of the second sizing run.

Floorplan and node load
-----------------------

The section's rows are, from the top: both OTAs' common wells (MS1, MS2, MS3), both input rows, one row with the
sinks and the fuse, both output mirrors over two rows, and the VCAS pair (MQ, MD1). Each row then shares a channel
with every row that it has nets with: the common wells with the inputs (a1, a2, vc), the inputs with the sinks (G1,
G2, the well taps of V1 and VOUT) and the sinks with the mirrors (PM, OUT). OTA1's bias well leads its input row, so
its V1 wells (MB2, MW2) meet OTA2's (MW1, MB1) in the middle of the block. The middle row holds, from the left, the
positive fuse arm with MC1 at its right end, OTA1's sinks with MK2 at the left end and MK1 at the right, C1, the
negative fuse arm with MC3 at its left end, OTA2's sinks and C2. So MC1 meets MK2 on o1_PM and MK1, C1 and MC3 meet
on V1, and the fuse gates share the channel of OTA2's MG diodes. MP2 of each folded mirror is drawn right to left,
so OUT leaves at the outer end of the first mirror row and each device's fold node is short.

The router changed in three ways, all in poisefilter/assembly.py:

- A net in more than one channel is carried over the rows by one met3 feed near its median stub, not by a met1 feed
  at the block's right edge. The feed lands on each of its channel tracks with a via2 alone, and keeps 1.54 um from
  any group that holds a MIM array, in the rows it crosses and the rows beside its end channels.
- A group lower than its row has the bottom stubs of each net joined by a met2 strap just below the group, and only
  the middle stub goes on to the channel. A net that its strap closes inside the group (OTA1's k1 and k2) needs no
  channel at all.
- The dummies over each input well are 0.5 um long, not 2 um (MW) and 1.69 um (MB), which takes 23 um2 of gate off
  each input (finding N1 of the design review). They still give the end fingers their diffusion edge.

The section is 14,629 um2, under the 20,000 um2 stretch row, against 23,178 um2 before.

``python benches/studies/node_load.py`` on the extracted netlist of ``signoff run`` (wiring in fF, the wells' own
area capacitance included), before on the section at commit d01a03e and drawn at commit 4eb2469:

======== ======== ======= ===========================================================
Net      Before   Drawn   Largest neighbours, drawn
======== ======== ======= ===========================================================
V1       190      80.7    VSS 53.0, o1_g2 6.3, VA 4.1, VDD 3.4
VOUT     118      45.7    VSS 33.2, o2_g2 4.2, o2_a3 3.7
o1_pm    180      51.6    VSS 21.6, VDD 16.9, VA 4.5
o2_pm    113      52.2    VSS 24.2, VDD 15.0, o2_g1 4.1
o1_g1    130      24.6    VSS 12.3, o1_a1 2.3, VIN 2.1
o1_g2    129      32.2    VSS 12.7, V1 6.3, o1_a2 3.2
o2_g1    136      78.9    VSS 23.6, o2_g2 12.5, VDD 11.0
o2_g2    120      76.6    VSS 23.5, o2_g1 12.5, f2 4.6
o1_a1    137      35.0    o1_vc 17.4, VSS 6.0, VDD 4.4
o1_a2    125      37.0    o1_vc 10.7, VSS 9.9, VT 5.6
o2_a1    96       37.0    o2_vc 16.7, VSS 5.9, VDD 3.8
o2_a2    83       30.1    o2_vc 10.2, VSS 6.6, o2_a3 4.3
o1_vc    203      133.4   VSS 87.6, o1_a1 17.4, o1_a2 10.7
o2_vc    177      121.8   VSS 82.8, o2_a1 16.7, o2_a2 10.2
c1, c3   15, 16   14, 14  o2_g1 4.3, f1 3.6 and o2_g2 4.5, VSS 3.1
VCAS     134      66.6    VSS 38.9, VDD 10.9, o2_g1 2.9
======== ======== ======= ===========================================================

VOUT, OTA1's G1 and the fuse nets meet their figures (60 fF and 30 fF). These do not:

- V1 at 80.7 fF. Its four input wells are 136.5 um2 of n-well (16 fF at 0.12 fF/um2), and C1's met4 and its
  edges over the bottom plate add about 10 fF. With C1 at one unit of 3.6 um the same floorplan read 63.3 fF.
- PM of both OTAs at 52 fF. PM runs on the gates of MP1 and MP2, which are 13.4 um long and stacked four deep, so
  each mirror row is 66 um wide and PM reaches across it twice, over the VDD well (15 fF to 17 fF).
- OTA2's G1 and G2 at 77 fF to 79 fF. They reach the fuse gates of the positive arm on the far side of OTA1's
  sinks, which is the price of MC1 sitting beside MK2.
- The source nets a1 and a2 at 30 fF to 37 fF, half of it to vc, and vc itself at 122 fF to 133 fF, most of which is
  the common n-well (about 600 um2). vc is the OTA's tail and sees only common-mode signal.

The hand estimate of ``python benches/studies/net_metal.py build/gds/fuse_section.gds V1`` traces V1 from its label
and takes the kit's area and fringe values from Magic's technology file: 56.9 fF against the 80.7 fF that Magic
extracts, a ratio of 1.42. The estimate leaves out coupling to other nets. tests/test_net_metal.py holds the ratio
within 1.5 on every build.

Q and the capacitors
~~~~~~~~~~~~~~~~~~~~

With the stray load gone the extracted Q moved toward the schematic's, and both were then set from what the schematic
holds. Q = sqrt(r)/(r + 1 - g) falls as r = tau1/tau2 rises, and the layout adds more to V1 than to VOUT, so the
extracted r is larger than the schematic's and the extracted Q lower. On a scratch build of this floorplan with the
old capacitors (one unit of 3.6 um on V1 and six of 3.2 um on VOUT) the schematic read Q of 4.69 and the extracted
2.67 at V_A0 = 20 mV. The section bench on copies of that extracted netlist read 4.34 nA of I_ref with every
parasitic capacitor, 4.23 nA with those on V1 and VOUT alone, 3.57 nA with all but those, 3.46 nA with none, and
2.78 nA with none and the junction areas removed as well, which is the schematic's figure to four digits. So the
extracted netlist differs from the schematic only by its capacitors and junction areas, and most of the difference
sits on V1 and VOUT.

C1 and C2 were therefore drawn in about the ratio of the stray load that the layout adds to V1 and VOUT (about 1.6),
so that r is nearly the same on both netlists. Three units on V1 and one on VOUT (3.6 um and 3.2 um) gave Q of 3.48
extracted and 3.80 on the schematic at 8.5 mV, and 4.08 nA of I_ref (scratch builds as in DC gain and the cascodes,
and ``signoff run`` on that build). That section missed tuning_low at ss_hot (134.8 Hz), and so did every smaller
pair. At ss_hot and the bottom of the tuning range the extracted section loses more than 1 dB at DC below 0.5 nA of
I_ref, while the schematic loses 0.37 dB at 30 pA (``signoff sim signoff/poisefilter.toml tuning --corner ss_hot
--schematic``). The loss comes from Magic's booking of the n+ taps of V1's and VOUT's input wells (23.1 um2 and 165
um of perimeter on V1, 8.0 um2 and 58 um on VOUT) as the source junction of one nfet dummy to VSS, which leaks at 85
C: with those two junctions zeroed in a copy of the extracted netlist of that sign-off run the section reaches 83.6
Hz at ss_hot.
The taps sit in the wells of their own net, and what they stand for is the well's diode to the substrate, which
Magic does not extract. With that diode put in by hand in the same copy (the kit's ps2nw card, 136.5 um2 and 95.4
um on V1, 68.2 um2 and 47.7 um on VOUT, as drawn by net_metal.py) the low end reads 74.7 Hz at ss_hot and 110 Hz at
ff_hot, so a real section needs the capacitance as well. The low end of the range, not the supply, sets the
capacitors.

Larger arrays are fragile in a second way. Magic gives the whole p+ tap area of VSS (about 290 um2) to the first
pfet terminal on VSS that its netlister visits, and the shorted pfet MVSS in the top VDD well is there to take it
(OTA note, Layout). Of six larger pairs whose netlists we checked, five moved it onto a dummy of OTA2's MB2, whose
well is VOUT, and the extracted section then had no -90 degree crossing at 1 kHz. tests/test_fi_bench.py fails on
such a build. The drawn pair is three units of 5.4 um on V1 and two of 4.8 um on VOUT (87.5 um2 and 46.1 um2 of
MIM), with the lump on MVSS.

V_A0 then sets g. At 7 mV the extracted Q at tt is 3.68, at 7.5 mV the low end at ss_hot reads 101.4 Hz, one
point of the bench's grid too high, and at 7.25 mV it reads 61.5 Hz with Q of 3.51 extracted and 3.23 on the
schematic at tt (``signoff sim`` with ``--at va0=...`` on this build, and the sign-off run in Results). The two Q are
within 9 % of each other, and the extracted one is 0.01 over the 3.5 that the plan asks for. The low end holds by one
point of the grid: at ss_hot the 0.3 nA point counts and its DC gain is close to the 1 dB bound.

At tt the extracted section needs 5.23 nA of I_ref against 3.63 nA on the schematic, a ratio of 1.44 against the
1.25 that the plan asks for. In the scratch build with the old capacitors the ratio split into 1.25 for the
junction areas, which the schematic leaves out, and 1.25 for the wiring, and zeroing the two lumped taps alone took
I_ref from 4.34 nA to 4.08 nA.

The benches
-----------

All three benches use the same fixture. VT comes from a copy of MT fed by I_ref on its own supply VDDB, VA from the
PTAT source, VIN from an ideal source at V_CM = 0.97 V, and VOUT drives the input of a second fuse_section on its
own supply VDDL, so only the DUT's VDD is measured (design review R8). The section and startup benches search I_ref
with the same lines, which tests/test_startup_bench.py holds equal.

ngspice puts GMIN across every junction, and its default of 1 pS is as large as the OTA's g_m at the 100 Hz bias.
tests/test_section_bench.py runs the follower-integrator at 30 pA of I_ref, where it reads -3.58 dB of DC gain with
the default and -0.66 dB with 1e-15 S, and at 3 nA, where it reads -0.716 dB and -0.668 dB. The three section
benches therefore set ``.option gmin=1e-15``. The dc, offset, fi and range benches keep the default, since they run
near the 1 kHz bias.

Section bench (benches/section.sp). I_ref is bisected on a log scale from 0.1 nA to 100 nA in 24 steps for -90 degrees
of VOUT/VIN at 1 kHz, with the phase unwrapped from 1 Hz. That crossing is the corner whatever the Q, and the
magnitude of VOUT/VIN there is Q (``q_ss``). A search that ends more than half a degree off prints no figure. The
architecture expects an unstable section never to reach -90 degrees, but at V_A0 = 0 the phase rises to +118 degrees
and then falls through -90 degrees at 1 kHz with a gain of 7e-4 (the bench on the schematic at tt in
tests/test_section_bench.py, which prints both in its refusal). The bench therefore refuses a sweep whose unwrapped
phase leads by more than 45 degrees below 1 kHz, and also one whose gain at 1 Hz is below -3 dB, which is what a
latched operating point gives. tests/test_section_bench.py runs the V_A0 = 0 case on the drawn section, and stand-ins
on either side of both limits (43 and 47 degrees of lead, -2.9 dB and -3.1 dB). At the searched bias it prints the
DUT's supply current (``idd_na``), half the current of the VA source (``ifuse_na``), ``offset_abs_mv``, ``va_v``, the
gain at 1 Hz of VOUT and of V1 (``dc_gain_db``, ``v1_gain_db``) and the small-signal peak between 300 Hz and 1.1 kHz.
Then it runs sines of 10 mV and 200 mV rms at 300 Hz, at the peak and halfway between, each for 8 ms and two periods
more, and 100 mV rms at the peak for THD. benches/section_post.py takes the gain of the fundamental in the last two
periods of each, the largest at each level, their difference (``gain_drop_db``) and the THD. Over the same two periods
of the three 200 mV rms runs it takes the least and the greatest sample of V1 and of VOUT (``v1_min_v``,
``v1_max_v``, ``vout_min_v``, ``vout_max_v``) for the sizing study. On the schematic at tt, 27 C V1 swings from
0.3436 V to 1.189 V and VOUT from 0.3675 V to 1.180 V, both at the peak tone of 1030 Hz. tests/test_section_swing.py
runs that tone for 30 ms at the bench's I_ref, and V1's extremes in its last two periods agree with the bench's
within 1 uV, so the 8 ms the bench waits is enough to settle.

Tuning bench (benches/tuning.sp). I_ref steps from 30 pA to 300 nA at four points a decade. At each point an ac sweep
from 0.1 Hz to 1 MHz gives the -90 degree crossing and Q there, the gain at 0.1 Hz gives the DC gain, and an .op gives
VT. benches/tuning_post.py counts a point when it has a crossing, its DC gain is within 1 dB of unity, Q is 5 at most
(second review S2), its phase leads by no more than 45 degrees below the crossing, as in the section bench, and VT
lies between 0 and the supply. The range is the run of consecutive counted points, in order of I_ref, around the
counted point nearest 1 kHz, so a range with a hole in it is not reported whole. Q is read by linear interpolation
between points 12 % apart, which reads 13 % low for a Q of 5 halfway between two points. tests/test_tuning_post.py
keeps that case as a listed miss. The drawn section reads Q of 0.9 to 1.6 in the sweep, where the error stays below
2.4 %.

Startup bench (benches/startup.sp). After the search and an .op at the searched bias, VDD, VDDB, VDDL and I_ref ramp
from 0 in 10 us with every node at 0 V (``uic``), and the run lasts 30 ms. benches/startup_post.py gives the time
after which VOUT stays within 10 mV of its .op value, and requires it to hold for the last 2 ms (design review R9).
A section that comes up in another state than the .op fails. The stand-in latch in tests/cases/startup does that,
and a stand-in of two gm-C stages settles within 3 % of its hand value (tests/test_startup_bench.py).

Supply current
--------------

``python benches/studies/supply_branches.py --bench build/fp/sch_tt`` splits the section's VDD current at tt on
the schematic into its branches. It splices a zero-volt source into every branch of a copy of the netlist and runs
one .op of the section bench's circuit at the bench's I_ref (3.632 nA, from ``signoff sim
signoff/poisefilter.toml section --corner tt --schematic --out build/fp/sch_tt``). The VDD branches sum to the
bench's 30.18 nA to five digits, and tests/test_supply_branches.py holds that sum within 2 % of a plain .op of the
section with VT on an ideal source.

=================== ========== ==========================================================
Branch              nA         Where it goes
=================== ========== ==========================================================
MT, OTA1 and OTA2   3.67 each  I_B: the two arms (MG1, MG2) and the bump branch (MS3)
MP1 of OTA1         10.10      OTA1's arm copy (0.99 nA) and the positive fuse arm (9.12)
MP2 of OTA1         10.10      its copy onto V1, sunk by MK1 (0.92) and the negative arm (9.18)
MP1, MP2 of OTA2    1.19 each  OTA2's arm copies
MQ                  0.24       VCAS
wells, MVSS         0.0005
=================== ========== ==========================================================

The budget of design review R1, 2 (I_B + 2 a) + 2 I_F with a = 0.997 nA (the mean of the four MG) and I_F = 9.15
nA, gives 29.63 nA, and its form a (4 W + 4 + 2 g rho) gives 29.34 nA at W = 1.768 and rho = 4. The 0.55 nA that
the first leaves out is OTA2's copies running 18 % above their arms, because MN1 and MN2 of OTA2 have no cascode and
their drains sit near 0.95 V against 0.25 V on the MG diodes (0.39 nA), and MQ (0.24 nA). The fuse arms carry 18.3
nA, 61 % of the section, because g is 2.29 by I_F/(rho a) at rho = 4. That is where the second sizing run can still
take current: a lower rho (w2/w1 over 1.67) or a smaller g with the compression won back elsewhere. The OTAs' own
branches are 2 (I_B + 2 a) = 11.3 nA.

On the extracted netlist the section draws 36.0 nA to 53.5 nA over the nine corners (Results), against 41.6 nA to
56.9 nA before the floorplan. The floorplan took the stray load off, but the low end of the tuning range at ss_hot
needs most of it back as MIM (Q and the capacitors), and V_A0 came down from 14 mV to 7.25 mV to hold Q with the
new capacitor ratio. This floorplan is one recorded attempt on the supply row, which stays open.

The paragraphs below are from the design before the floorplan.

The cascoded section draws 41.6 nA to 56.9 nA at the 1 kHz bias (Results), against 25.8 nA to 36.7 nA at trial 755
before the cascodes. It needs 6.68 nA of I_ref at tt against 5.32 nA, because MC1, MC3, MK1 and the VCAS wiring add
to V1 and o1_PM, and each fuse arm carries 13.0 nA (``ifuse_na``, half the VA source's current, at tt). On the
schematic at tt an arm carries 7.09 nA against 3.39 nA at trial 755 (``signoff sim signoff/poisefilter.toml section
--corner tt --schematic`` at commits d01a03e and bb26f3f). Three and five fingers at V_A0 = 14 mV are what gave the
compression back after the cascodes (DC gain and the cascodes), and at w2/w1 of 1.67 rho = (w2 + w1)/(w2 - w1) is
4, so the two arms take 26 nA of the 47.6 nA at tt. Two and four fingers (rho of 3) drew 37.7 nA at tt but left no
V_A0 with Q under 3.5 at tt and 6 dB at ff_cold (scratch builds, as in DC gain and the cascodes). MQ adds about a
twentieth of I_B. The supply row stays on the pending list for the floorplan and the second sizing run. The rest
of this section describes the design before the sizing study.

The budget of design review R1 is

    I_section = 2 (I_B + 2 a) + 2 I_F

with I_B through each MT, the arm current a copied twice in each OTA and I_F the standing current of one fuse arm.
tests/test_section_bench.py runs the section bench on the schematic at tt, 27 C and probes I_B and a in OTA2, which
carries no fuse current: I_B 2.424 nA, a 1.324 nA and I_F 2.029 nA give 14.20 nA by hand, and the bench's ``idd_na``
is 14.20 nA. The test holds them within 10 % and checks that dropping one I_F would miss by more. Note that a is 0.55
I_B, not the I_B/3 of the architecture's budget: the bump branch of the drawn OTA takes only 4 % of I_MT, so each OTA
draws 2.1 I_B. I_F is 0.84 I_B at this g.

On the extracted netlist the row is missed at the hot corners and at ss:

========= ========= ========= ========= ========= =========
Corner    iref_na   idd_na    ifuse_na  q_ss      dc_gain_db
========= ========= ========= ========= ========= =========
tt        4.17      24.63     3.50      1.014     -1.04
tt_cold   3.67      20.67     2.69      0.942     -1.07
tt_hot    4.78      30.89     4.44      1.033     -1.12
ss        4.38      25.48     3.57      1.003     -1.02
ss_cold   3.84      21.29     2.72      0.936     -1.05
ss_hot    5.07      32.22     4.59      1.017     -1.10
ff        3.95      23.61     3.39      1.037     -1.06
ff_cold   3.48      19.93     2.63      0.957     -1.10
ff_hot    3.86      25.59     3.67      1.187     -0.94
========= ========= ========= ========= ========= =========

The hot corners need more I_B because V_L grows with temperature and the high MIM corner adds capacitance at ss.
Three layouts of the section were run against the row:

=== ============================================================ =========== ========================================
No. Section                                                      ss_hot      Run
=== ============================================================ =========== ========================================
1   three MIM units on each node, the arrays in a row of their    40.69 nA    ``signoff run`` of the first layout
    own above the OTAs
2   one unit on V1 and four on VOUT, at the end of the shortest   32.22 nA    ``signoff run`` of this note
    OTA row
3   as 2, with w1 of 10 fingers (w2/w1 = 5.2)                     29.85 nA    ``signoff sim signoff/poisefilter.toml
                                                                              section --corner ss_hot`` on that build
=== ============================================================ =========== ========================================

The third lowers Q to 0.90 at ss_hot and moves the arm peak x_p from 0.33 to 0.41 of V_L0, which the compression
row would pay for, so it was not kept. Closing the row needs the bump pair at full strength (a = I_B/3 takes each
OTA from 2.1 I_B to 1.67 I_B) and less wiring on V1 and VOUT, besides w2/w1. These are variables of the sizing
study, which runs next on this section.

Tuning
------

With the cascodes the tuning bench counts a run at every corner that starts below 100 Hz, so tuning_low is met.
The run stops between 1.3 kHz and 6.8 kHz, and tuning_high stays open. ``signoff run signoff/poisefilter.toml`` at
commit d01a03e, extracted:

========= ============ ============ ======== ==============================================================
Corner    fc_min_hz    fc_max_hz    Points   Points past the run
========= ============ ============ ======== ==============================================================
tt        6.856        2289         12       Q 5.47 at 30 nA, DC gain beyond 1 dB from 95 nA
tt_cold   7.18         2440         12       Q 6.09 at 30 nA, 13.7 at 53 nA, 52 at 95 nA
tt_hot    30.61        3540         11       DC gain -1.32 dB at 53 nA; below 95 pA DC gain
ss        5.854        1321         11       Q 5.40 at 16.9 nA, DC gain beyond 1 dB from 95 nA
ss_cold   6.807        1435         11       Q 5.62 at 16.9 nA, phase lead from 53 nA
ss_hot    84.16        2011         7        Q 5.03 at 30 nA, DC gain from 53 nA; below 533 pA DC gain
ff        11.85        6794         14       DC gain -3.34 dB at 95 nA
ff_cold   7.692        2522         12       Q 5.10 at 30 nA, DC gain beyond 1 dB from 95 nA
ff_hot    41.34        3666         11       DC gain -1.38 dB at 53 nA; below 95 pA DC gain +2.5 dB to +4.7 dB
========= ============ ============ ======== ==============================================================

The DC gain is no longer what stops the run. The section bench reads -0.004 dB to +0.134 dB at the 1 kHz bias at
the nine corners (Results), and the tuning bench stays within 0.4 dB from 30 pA to about 50 nA at tt. Three things
stop it instead. We traced them on a build with two and four fuse fingers at V_A0 = 16 mV, which stops in the same
way (1.2 kHz to 2.6 kHz), by the DUT's Y parameters at V1 and VOUT, operating points and added capacitance
(scratch decks, not committed):

- Q rises with I_ref. The fuse's feedback over OTA1's g_m rises from 1.49 at 30 pA to 1.88 at 95 nA at tt, because
  OTA2's MG diodes, at W/L 0.80 and about I_B/4, move toward moderate inversion (g_m U_T/I_D from 0.82 to 0.68),
  while the fuse devices run at about a sixth of that current density and stay weak (0.63 or more up to 300 nA).
  A two-node model built from the 1 Hz conductances and capacitances alone gives the rise, and at tt_cold it puts
  the pole pair in the right half plane at 95 nA. The inner nodes add 15 % to 60 % to Q, OTA2's mirror node o2_PM
  the most, and bring the lead down to 53 nA. No inner node has a resonance of its own near the corner.
- From about 95 nA OTA1's MP2 leaves saturation (0.310 V across it against 0.222 V needed at tt), because the long
  and narrow output mirror carries the positive fuse arm, about five times the OTA's half current, on top of its own.
  The DC gain then falls by 1 dB to 9 dB. MC1 and MK2 are still saturated there.
- At ss_cold MT runs out of headroom near 30 nA of I_ref and carries no more than about 61 nA, so with C2 of six
  units f_c tops out near 9.3 kHz at any V_A0.

At the 100 Hz end the hot corners lose DC gain below 100 pA to 500 pA of I_ref. At 85 C the n+ junctions on V1 leak
48 pA and those on VOUT 20 pA (Magic lumps each node's diffusion onto one dummy finger, MC3's on V1), against OTA
branch currents of 14 pA to 40 pA at 30 pA of I_ref, which moves V1 to 0.75 V at ss_hot and 169 pA. The counted runs
still start at 84 Hz at ss_hot and lower elsewhere.

Three attempts on tuning_high are recorded:

=== ================================================================= ===================================================
No. Section                                                           Result
=== ================================================================= ===================================================
1   trial 755 of the sizing study, no cascodes (sizing note)          no counted point at six corners, DC gain -1.8 dB to
                                                                      -2.0 dB at the 1 kHz bias
2   cascoded arms, three and five fingers, V_A0 15 mV, VCAS at        1488 Hz (ss_cold) to 4135 Hz, ``signoff run`` at
    I_B/10 (commit 6fd4008)                                           that commit
3   V_A0 raised to 35 mV on the build of the trace; then one and six  at 35 mV six corners reach 10 kHz, but ss_cold
    fingers with C2 of two units at 37 mV                             tops out at 9265 Hz and the hot bottoms pass 100 Hz;
                                                                      one and six fingers reach 100 Hz to 10 kHz at all
                                                                      nine corners with Q of 1.2 to 1.35 at 1 kHz, and
                                                                      compression falls to 0.36 dB to 0.84 dB
=== ================================================================= ===================================================

The third attempt shows the conflict. The range wants a low Q at 1 kHz, so that the rise to 10 kHz stays under 5,
and the compression row wants Q near 3 at 1 kHz. The levers lie outside the section's own sizes: MG and MN wide
enough to stay in weak inversion over the range, an output mirror for OTA1 that carries the fuse arm with
headroom, and a V_CM or core that leaves MT room at ss_cold. They belong to the second sizing run.

Q is read by linear interpolation between points 12 % apart, which reads 13 % low for a Q of 5 halfway between two
points. tests/test_tuning_post.py keeps that case as a listed miss.

Start-up
--------

Every corner settles in 1.25 ms to 1.56 ms, against the 20 ms row, and ends within 10 mV of its .op value.

Mismatch
--------

``signoff sim signoff/poisefilter.toml section --corner tt --samples 80 -j 4 --out build/fp/mc80`` on the extracted
netlist at commit 4eb2469 (the tool's fixed seed) gives a figure for 74 of the 80 samples:

=============================== ===========================
Figure                          80 samples at tt
=============================== ===========================
Q, least and greatest           1.90 and 6.85
Q, mean and sigma               3.31 and 0.85
samples with Q above 5          3 (samples 14, 21 and 60)
1/Q, mean and sigma             0.319 and 0.074
1/Q, mean less three sigma      0.098, against 0.2
samples with no figure          6 (10, 11, 38, 68, 72, 76)
=============================== ===========================

The margin that the plan holds on 1/Q is missed, and by more than at trial 755 (0.14), because the drawn Q at tt is
higher (3.51 against 2.67) and g sits nearer its limit. The spread of g comes from the matching of the fuse devices
against OTA2's MG, and the second sizing run has the plan's 0.2 as a constraint on its candidates.

The six samples without a figure are refused by the section bench, which reads their DC gain at 1 Hz at -4.4 dB to
-13.5 dB and calls the operating point latched. Their operating points, from an .op added to copies of the samples'
decks at the searched bias, say otherwise for the three that we looked at. In samples 10, 11 and 76 V1 sits 149 mV
above, 145 mV below and 295 mV above VIN, while the arm nodes of both OTAs stay within 15 mV of each other (o1_G1
against o1_G2, o2_G1 against o2_G2), so neither OTA has latched. OTA1's offset moves V1 far from V_CM, and the section
loses its DC gain there. That is a DC gain loss from the offset (the OTA's offset sigma is 61.6 mV in the
offset_sigma stretch row), and a design fault to mend with the offset in the second sizing run. The bench's -3 dB
threshold stays as it is. The other three were not looked at.

Well leakage at ff, 85 C
------------------------

Magic does not extract the n-well to substrate diode, so no bench sees it. Each OTA input is two n-wells, MW's (52.2
um2, 31.6 um of perimeter) and MB's (44.8 um2, 26.9 um), drawn at the sizes of trial 755, and V1 and VOUT each carry
two inputs. ``python benches/studies/well_leakage.py`` takes JS, JSW, N, EG, XTI and TREF from the kit's
sky130_fd_pr__model__parasitic__diode_ps2nw card and scales them to 85 C with the standard junction law. Run at commit
249bdc5, it gives 0.49 pA for an MW well and 0.42 pA for an MB well at 0.7 V of reverse bias, 1.83 pA for a node. The
same wells in ngspice with the kit's diode read 2.40 pA, because ngspice's temperature law for this level-3 card
differs from the textbook one (both agree within 0.1 % at TREF, 30 C, and tests/test_well_leakage.py holds both
points). At the earlier sizes (MW 6/3 um, MB 1/1 um) the study read 1.44 pA by hand and 1.91 pA in ngspice. The effect
at the 100 Hz end was also worked out at the earlier sizes, where I_ref was about 300 pA (83 Hz at tt and 71 Hz at
ss_hot in the tuning bench) and V_L about 1 V: 1.9 pA against g_m = I_B/V_L moved a node by about 6 mV. We have not
rerun the tuning bench at the new sizes. GMIN has to stay far below these currents in that deck, since its default
adds 2.8 pA at this bias.

With the 0.5 um dummies of the floorplan work the wells are 38.1 um2 and 25.6 um (MW) and 30.2 um2 and 22.1 um
(MB), and the same study reads 1.37 pA a node by hand and 1.84 pA in ngspice (``python
benches/studies/well_leakage.py`` at commit 4eb2469). With MB at 1.5 um (sizing note, Second run) the MB well is
12.5 um2 and 14.9 um, and the study reads 1.08 pA a node by hand and 1.48 pA in ngspice (at commit 2882c99). The low
end of the tuning range at the hot corners is where this matters (Q and the capacitors).

Results
-------

The section as drawn, ``signoff run signoff/poisefilter.toml`` on the extracted netlist, nine corners, at commit
4eb2469. The schematic of the same section reads Q of 3.23 at tt with 3.63 nA of I_ref and 30.18 nA of supply
(``signoff sim signoff/poisefilter.toml section --corner tt --schematic``), against 3.51, 5.23 nA and 43.2 nA
extracted.

==================== ================================== ========= ========= ========= ==========================
Figure               Condition                          Least     tt        Greatest  Limit
==================== ================================== ========= ========= ========= ==========================
idd_na (nA)          1 kHz corner, nine corners         36.16     43.23     53.75     at most 25
q_ss                 1 kHz corner, nine corners         3.191     3.509     3.631     at most 5
gain_drop_db (dB)    10 mV against 200 mV rms           6.932     7.594     7.910     at least 6
dc_gain_db (dB)      1 Hz at the 1 kHz bias             0.323     0.442     0.483
settle_ms (ms)       10 us ramp from 0 V, nine corners  3.505     3.942     3.942     at most 20
fc_min_hz (Hz)       counted run, nine corners          7.177     8.586     61.49     at most 100
fc_max_hz (Hz)       counted run, nine corners          2856      2856      8117      at least 10,000
thd_pct (%)          100 mV rms at the peak             5.438     6.593     7.152     at most 1 (stretch)
offset_abs_mv (mV)   VOUT - VIN at DC                   9.21      20.13     35.55     at most 20 (stretch)
area_um2             bounding box                                 14,629              at most 20,000 (stretch)
==================== ================================== ========= ========= ========= ==========================

The least and greatest fall at ff_cold and ss_hot for the supply, ss_cold and ff for Q, ff_cold and ff_hot for
compression, and ss_cold and ff_hot for the offset. tuning_low is met by one point of the bench's grid at ss_hot
(Q and the capacitors). One of the ten samples of the section_mismatch stretch row (sample 10) gives no figure
(Mismatch, above), so that row is printed as not measured. The offset went from 8.1 mV to 22.7 mV before to 9.2 mV to
35.5 mV, with the stronger fuse at 7.25 mV. V1 swings between 0.323 V and 1.385 V at 200 mV rms.

Compression is measured at the 1 kHz bias. At a fixed V_A0, Q falls with the bias and the compression with it, so a
section tuned below 1 kHz compresses by less than these figures. Lowering V_A raises Q there.

The thd row is held by the follower-integrator. Its OTA now has the shorter input dummies and the new routing, and
it reads 0.372 % to 0.847 % at the nine corners in the same run, against 0.379 % to 0.861 % before. The OTA's
offset_sigma stretch row went from 47.9 mV to 61.6 mV in the same run, which we have not traced. At the locked
crossings (``signoff sim signoff/crossings.toml fi`` at commit 6fd4008) the thd read 1.777 % at ss_cold_1v4, which
stays on the pending list with the other crossing misses. The crossings were not run again on this floorplan.

Before the floorplan, the locked crossings (``signoff sim signoff/crossings.toml`` with the section, tuning and
startup benches at commit d01a03e, extracted) read Q of 2.87 to 3.89, compression of 8.02 dB to 10.7 dB, start-up
in 2.93 ms to 4.03 ms and fc_min of 6.7 Hz to 66.2 Hz, all met, while the supply (40.7 nA to 53.6 nA) and fc_max
(1411 Hz to 3517 Hz) missed at all five.
