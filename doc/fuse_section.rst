fuse_section: fuse second-order section
=======================================

The fuse section is the second-order low-pass of Figure 4 of the cochlea paper ("An Analog VLSI Cochlea with New
Transconductance Amplifiers and Nonlinear Gain Control"). OTA1 is a follower-integrator from VIN onto V1 and OTA2 a
follower-integrator from V1 onto VOUT. Four fuse transistors, MF1 to MF4, take their gates from OTA2's GM nodes and
return a bump-shaped current into V1. Near balance the fuse is positive feedback of strength g, which sets Q, and at
large V1 - VOUT both fuse arms shut off, which is what compresses the response at large inputs. Both OTAs are the
wlr_ota of the OTA note with the sizes of params/wlr_ota.toml, and VT drives both of them, so one bias sets the corner
frequency. The section's own sizes are in params/fuse_section.toml.

The sizes and figures in this note are those of the design before the sizing study, unless a paragraph says otherwise.
The study (sizing note) moved MW, MS, MS3, MB, MG and MN, V_CM, the section capacitors, the fuse and V_A0 to its trial
755, and the sizing note gives the drawn sizes and the sign-off figures at them.

Unless a row says otherwise, every figure below comes from ``signoff run signoff/poisefilter.toml`` on the extracted
netlist at the commit that added this note.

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

VA is PTAT in every bench, V_A = V_A0 T/300.15 K with V_A0 = 30 mV, so exp(-V_A/U_T) and with it g is the same at
every temperature. The near-balance formula of the same section, with w1 and w2 relative to MG and the 0.652 of the
tracking study, gives

    g = 0.652 exp(-V_A/U_T) w1 w2 (w2 - w1) / (w1 + w2)^2 = 0.652 x 0.314 x 4.79 = 0.98

at tt. For two equal time constants Q = 1/(2 - g), so Q = 0.98 by hand. The section bench reads 1.014 at tt on
the extracted netlist and 0.94 to 1.19 over the nine corners.

V_A0 sits at the bottom of the +30 mV to +80 mV range of design review R2. Q is low for compression, which the
compression study has to raise with V_L0, w2/w1, the fuse-to-MG ratio and V_A0 together, but every step in g costs
supply current, and the supply row is already open (below). V_A0 = 0 is the unstable case of design review R3 (g
near 3 at tt by the same formula), and tests/test_section_bench.py runs it.

Capacitors and node load
------------------------

C1 on V1 is one cap_mim_m3_1 unit of 4.8 um and C2 on VOUT is a 2 x 2 array of the same unit, each inside its own
ring of dummy units. At the kit's 2 fF/um2 with the 0.15 um edge of the follower note that is 49 fF and 196 fF at
tt. Both arrays sit at the end of the shortest OTA row, next to the fuse rows.

The drawn capacitors are small because the rest of each node is not. ``python benches/studies/node_load.py`` on the
extracted netlist of the sign-off run reads:

====== ================= ======================================================== ============ =========
Net    Wiring            Largest neighbours                                        Diffusion    MIM
====== ================= ======================================================== ============ =========
V1     262 fF            VSS 70 fF, o2_g2 45 fF, o1_g1 34 fF, f2 24 fF             226 um2      23 um2
VOUT   120 fF            VSS 54 fF, o2_g2 21 fF, VDD 12 fF, o1_pm 11 fF            23 um2       92 um2
o1_pm  251 fF            VSS 65 fF, o2_g1 63 fF, VDD 32 fF, f1 25 fF               213 um2
====== ================= ======================================================== ============ =========

The diffusion on V1 is MF3's drains, which Magic lumps onto one dummy finger (122.5 um2 and 866 um of perimeter),
and o1_pm carries MF1's drains the same way. The wiring is long because the channel router carries every net that
appears in more than one channel on a feed at the right edge of the block, so each of V1's channels holds a wire
across most of the 200 um width. Design review R1 budgets about 0.5 pF for each node in all, and V1 is there with
only one MIM unit. C2 takes four units so that VOUT's time constant stays near V1's, which keeps Q from falling. With
three units on each node (0.3 pF of MIM), the sign-off run of the first layout of this block needed 5.26 nA of I_ref
at tt and drew 40.7 nA at ss_hot.

The section reads 1.66 for Q at tt on its schematic netlist (tests/test_section_bench.py), where the wiring and
the drain areas are absent, against 1.014 extracted. The extracted V1 carries more of the load than VOUT, and
unequal time constants lower Q.

The benches
-----------

All three benches use the same fixture. VT comes from a copy of MT fed by I_ref on its own supply VDDB, VA from the
PTAT source, VIN from an ideal source at V_CM = 0.70 V, and VOUT drives the input of a second fuse_section on its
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

The tuning bench counts few points. With GMIN lowered the section's DC gain is -1.0 dB to -1.2 dB from 100 pA to 30 nA
at tt, just outside the 1 dB rule. The section bench prints the gain at 1 Hz of V1 and of VOUT. At tt they are -0.36
dB and -1.04 dB, so OTA2 alone, a plain follower, loses 0.68 dB (0.58 dB to 0.70 dB over the corners), and the fuse's
positive feedback gives OTA1 back about half of the same loss. This is finding F2 of the design review, the OTA's
output conductance, and it is for the OTA to mend. At 85 C the DC gain falls further below 1 nA of I_ref, to -2.6 dB
at 300 pA at ss_hot on the extracted netlist against -1.19 dB on the schematic (``signoff sim signoff/poisefilter.toml
tuning --schematic --corner ss_hot``), which has no drain areas, so the junction leakage of the drawn diffusions takes
it there.

========= ============ ============ ================
Corner    fc_min_hz    fc_max_hz    Points in range
========= ============ ============ ================
tt        none         none         0
tt_cold   10.22        94.79        5
tt_hot    none         none         0
ss        14.81        236.9        6
ss_cold   9.715        156.9        6
ss_hot    none         none         0
ff        12.98        92.46        5
ff_cold   10.82        32.94        3
ff_hot    499.9        1291         3
========= ============ ============ ================

The crossings themselves span 9.5 Hz to 44 kHz at tt over the sweep, and Q rises from 1.0 at 1 kHz to 1.57 at 300 nA
of I_ref, the rise that second review S2 expects as MG leaves weak inversion, well inside the limit of 5. Both tuning
rows stay open until the DC gain has a margin to the 1 dB rule, which the OTA's output conductance decides.

Start-up
--------

Every corner settles in 1.25 ms to 1.56 ms, against the 20 ms row, and ends within 10 mV of its .op value.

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

Results
-------

==================== ================================== ========= ========= ========= ==========================
Figure               Condition                          Least     tt        Greatest  Limit
==================== ================================== ========= ========= ========= ==========================
idd_na (nA)          1 kHz corner, nine corners         19.93     24.63     32.22     at most 25
q_ss                 1 kHz corner, nine corners         0.936     1.014     1.187     at most 5
settle_ms (ms)       10 us ramp from 0 V, nine corners  1.251     1.333     1.557     at most 20
gain_drop_db (dB)    10 mV against 200 mV rms           0.18      0.22      0.44      at least 6
fc_min_hz (Hz)       six corners with a range           9.715     none      499.9     at most 100
fc_max_hz (Hz)       six corners with a range           32.94     none      1291      at least 10,000
thd_pct (%)          100 mV rms at the peak             1.59      2.21      2.75      at most 1 (stretch)
offset_abs_mv (mV)   VOUT - VIN at DC                   15.7      34.4      46.1      at most 20 (stretch)
q_ss, 10 samples     mismatch at tt                     0.977               1.056     at most 5 (stretch)
area_um2             bounding box                                 28,086              at most 20,000 (stretch)
==================== ================================== ========= ========= ========= ==========================

The section is 200.5 um by 140.1 um.
