follower_integrator: follower-integrator with 1 pF
==================================================

The sizes and figures in this note are those of the design before the sizing study, unless a paragraph says otherwise.
The study (sizing note) moved MW, MS, MS3, MB, MG and MN, V_CM, the section capacitors, the fuse and V_A0 to its trial
755, and the sizing note gives the drawn sizes and the sign-off figures at them.

The follower-integrator is one wlr_ota in unity feedback with a 1 pF MIM capacitor from OUT to VSS. It is the first
order low-pass from which the fuse section is built (section 2 of the cochlea paper, "An Analog VLSI Cochlea with New
Transconductance Amplifiers and Nonlinear Gain Control"). INN is tied to OUT inside the cell, so the corner frequency
is g_m / (2 pi C) and VT tunes it through I_B. The OTA is the one of the OTA note, with the sizes of
params/wlr_ota.toml, and the cell adds only the capacitor and one p+ ring around both.

Every figure below comes from ``signoff run signoff/poisefilter.toml`` on the extracted netlist at the commit that
added this note, unless its row says otherwise.

Ports
-----

========= ======================================================================
Port      Use
========= ======================================================================
VDD, VSS  1.5 V supply and ground; VSS is also the MIM bottom plate and every p+ ring
IN        input, the n-well of MW1 and MB1
OUT       output, the MIM top plate, and the n-well of MW2 and MB2
VT        gate of MT, sets I_B and so the corner frequency
========= ======================================================================

Load capacitor
--------------

CL is a mim_array of 4 x 4 cap_mim_m3_1 units of 5.4 um by 5.4 um (params/follower_integrator.toml) inside a ring of
20 dummy units of the same size. The bottom plate is one met3 sheet under every unit, on VSS. The top plates are
joined in met4 by straps in the gaps between the unit rows and a bus beside the array, and the dummies have their top
plates on the sheet. The kit's model that the sign-off runs use gives 61.6 fF a unit ((5.4 um + 0.15 um)^2 at 2
fF/um2), so the 16 units make 0.986 pF at tt. The high MIM parameters of the ss corners (2.23 fF/um2 and 0.245 um)
give 1.14 pF, and the low ones of the ff corners give 0.85 pF.

The extracted netlist of ``signoff run`` adds 0.17 pF of wiring capacitance on OUT, most of it (0.11 pF to VSS) the
met4 straps over the met3 sheet, and the OTA's junctions and gates make the remaining 0.04 pF at tt. The fi bench
reads the whole load from the admittance of OUT (``c_pf``): 1.198 pF at tt, 1.35 pF to 1.36 pF at the ss corners and
1.04 pF to 1.06 pF at the ff corners.

The array fills the end of the OTA's shortest row, beside the sinks, as the section's arrays do, and the channel
router ties INN to OUT. It used to take a row of its own above the OTA's rows. At the sizes of trial 755 that put
Magic's lumped VSS tap area (171 um2) on the dummy of MB2 whose diffusions are on VSS and whose well is OUT. Run at
tt on the netlist of ``signoff extract`` at commit 01ba7d9, the fi bench read 1.374 pF on OUT. Beside the sinks the
lump lands on MVSS (see Layout in the OTA note), and the same run at commit 5f86c46 reads 1.181 pF. The cell is 9,872
um2 (the area figure of ``signoff run`` with ``--only drc,lvs`` over the three blocks at commit 5f86c46), where the
old floorplan's outline at the same sizes is 10,522 um2.

After the second sizing run drew MB at 1.5 um, the end of that row put the lump on MB2's dummy again (on OUT, a VSS
area of 139.8 um2 in ``signoff extract``, caught by tests/test_fi_bench.py). Of the array at the start or end of each
of the five rows, the start of the shortest row put it on a dummy whose well is VDD, and that is where the array is
drawn now; the cell is 7,572 um2 (``signoff run signoff/poisefilter.toml`` at commit 2882c99, sizing note, Second
run).

The fi bench
------------

The bench (benches/fi.sp) drives VT from a copy of MT fed by I_ref, as every OTA bench does. It first bisects I_ref
on a log scale between 0.3 nA and 100 nA, in 24 steps, for -45 degrees of VOUT/VIN at 1 kHz. A search that ends more
than half a degree off prints no figure. Then it runs four analyses at that bias:

1. The admittance of OUT at 1 kHz with IN at DC, from a test current. Its real part is the loop's g_m and its
   imaginary part over 2 pi 1 kHz is the whole capacitance at OUT. V_L = I_ref / g_m (``vl_v``). "Fuse filter cells:
   architecture", section Testbenches, takes C as g_m / (2 pi f_c), which reads 19 % high here (1.43 pF against 1.198
   pF at tt), because the OTA's internal poles add about 5 degrees at the corner and the search stops at -45 degrees
   in all.
2. ``.noise`` at OUT from 1 Hz to 1 MHz. ngspice integrates it in V rms (``vn_rms_mv``).
3. n_eff = v_n^2 C / (q V_L), eq. (5) of the cochlea paper solved for N, with C and V_L from the same run.
4. A 100 mV rms sine at 1 kHz for 6 ms with 1 us steps. The post script (benches/fi_post.py) takes the last two
   periods and gives the THD of harmonics 2 to 9 (``thd_pct``).

Three figures are held by a second simulation or a hand calculation in tests/test_fi_bench.py. The same deck run on
an RC with a 1 kHz corner reads 64.3 uV, which is kT/C at 1 pF less the 0.13 % beyond 1 MHz, and reads 1.000 pF and
6.28 nS back from the admittance. n_eff is eq. (5) worked by hand from the printed ``vn_rms_mv``, ``c_pf`` and
``vl_v``. An ac sweep at the searched I_ref puts -45 degrees at 1 kHz within 1 %. The THD post script is checked on
synthetic sines (tests/test_spectrum.py).

Results
-------

========================= ===================================== ========= ========= ========= =========
Figure                    Condition                             Least     tt        Greatest  Limit
========================= ===================================== ========= ========= ========= =========
vn_rms_mv (mV)            1 Hz to 1 MHz, nine corners           0.416     0.498     0.561     at most 1.0
thd_pct (%)               100 mV rms at 1 kHz, nine corners     0.656     0.888     1.142     at most 1.0
n_eff                     eq. (5), nine corners                 2.01      2.11      2.16      5 to 6 (stretch)
dr_db (dB)                range bench, tt only                            47.1                at least 60 (stretch)
vos_mv sigma (mV)         offset bench, 40 samples at tt                  18.7                at most 15 (stretch)
iref_na (nA)              I_ref for the 1 kHz corner            6.41      7.88      9.95
vl_v (V)                  I_ref / g_m at that bias              0.729     0.878     1.029
c_pf (pF)                 all that loads OUT                    1.043     1.198     1.358
========================= ===================================== ========= ========= ========= =========

The noise row is met at every corner with at least 44 % in hand. The THD row is missed at ss_cold (1.142 %) and
tt_cold (1.063 %) and sits at its limit at ff_cold (1.000 %). It stays on the pending list, and the section
Distortion below gives the analysis and the attempts.

The supply matters little. At 1.4 V and 1.6 V (``signoff sim signoff/poisefilter.toml fi --corner tt,ss_cold,ff_hot
--at vdd=1.4,1.6``) the noise moves by under 1 % and the THD by under 3 %, with 1.169 % at ss_cold and 1.4 V the
worst.

Noise against eq. (5)
---------------------

The paper gives v_n^2 = N q V_L / C with N between 5 and 6. We measure N = 2.0 to 2.2 at the nine corners, so our
follower-integrator is about 1.6 times quieter in rms than eq. (5) predicts. With the tt figures (C of 1.198 pF, V_L
of 0.878 V) eq. (5) gives 0.77 mV to 0.84 mV for N from 5 to 6, against 0.498 mV measured. The noise split study
(``python benches/studies/noise_split.py --corner tt``, and the same with ss_cold and ff_hot, on the schematic) takes
the .noise contribution of every device and gives each group's share of N.

=================== ========= ========= =========
Group               tt        ss_cold   ff_hot
=================== ========= ========= =========
MN1                 0.595     0.565     0.621
MN2                 0.556     0.528     0.579
MG1                 0.343     0.341     0.303
MG2                 0.333     0.325     0.292
MP1 and MP2         0.209     0.185     0.235
MS1 and MS2         0.053     0.048     0.054
MW1 and MW2         0.043     0.038     0.057
MT and bench copy   0.003     0.002     0.004
bump pair and MS3   0.000     0.000     0.000
all (N)             2.136     2.033     2.146
=================== ========= ========= =========

The study runs the kit's process sections with nominal passives, so its ss_cold and ff_hot N differ a little from
the sign-off figures (2.033 against 2.013 at ss_cold), and the sum of the shares equals the bench's n_eff of the same
run.

The output mirror devices make almost all of it. MN1 and MN2 put their channel noise straight onto OUT, and MG1 and
MG2 reach it through MN1 and MN2. The input side (MW, MS, MT and the bump pair) adds about 0.1 together, because the
source and gate degeneration shunt its noise, which is the "shunting by low conductance pathways" of the paper. The
flicker noise of the kit's models is under 3 % of each device's part except in MW (about 14 %), even with the
integration starting at 1 Hz.

A hand count shows where the difference from the paper lies. For a follower-integrator with a white current noise
S_i on OUT, v_n^2 = S_i / (4 g_m C). A device in one arm carries about I_B/2, so its full shot noise 2 q I_B/2 on OUT
is q I_B, which gives v_n^2 = q V_L / (4 C), a quarter in eq. (5). The kit's models do not give shot noise in weak
inversion. The study's ``--device`` mode (tt, 0.7 V across the channel, at 100 kHz) reads 2.19 times 2qI for an
nfet_01v8_lvt of 10.5/3.95 um at 1 nA and 2.09 at 3 nA, and 0.49 and 0.53 for a pfet_01v8_lvt of 1.41/13.4 um. Each
of MN1 and MN2 is then worth about 0.5, close to the 0.56 to 0.6 of the split, and the pfet mirror is quieter than
shot noise would make it. Twelve devices at a quarter each would make N = 3, not the 12 that the
paper names as its upper bound, so the paper counts in a different unit, perhaps with V_L or the noise defined
otherwise. The paper defers that derivation to its reference [3], which we do not have, so we cannot say which. The
noise row holds the simulated figure in any case.

Distortion
----------

Almost all of the THD is second harmonic. At tt the schematic gives 0.901 % of second harmonic in 0.902 % of THD,
with 0.037 % of third (a scratch copy of the fi deck, not committed). The bump pair leaves little third harmonic at
100 mV rms, as designed. The second harmonic comes from the well input. The
well coefficient 1 - kappa of MW depends on the gate-to-well voltage, so g_m falls as the input common mode rises. A
dc grid of the OTA on the schematic (INP and INN moved together against a fixed OUT) gives d ln g_m / dV_CM of -0.40
/V at tt, 27 C and -0.49 /V at ss, -20 C, and -0.22 /V at ff, 85 C. Moving OUT alone adds +0.08 /V (MN1's drain
dependence), so the follower sees about -0.32 /V at tt. For a follower at its corner, a g_m that varies as
(1 + k V_cm) gives a second harmonic of about 0.177 k A at input amplitude A, which is 0.80 % for k = -0.32 /V and A =
141 mV peak, against the 0.90 % simulated. The grid and that estimate come from a scratch script, which is not
committed. The cold corners are worst because G1 sits higher there and the gate-to-well voltage is smaller.

In this first-order picture the second harmonic depends on k and the amplitude but not on V_L or the capacitor, so the
usual lever (a wider V_L) does not help. We tried four others, each with the committed tools on the extracted netlist.
A changed size means a copy of params/wlr_ota.toml with that section changed, built, and run with ``signoff sim
signoff/poisefilter.toml fi --corner ss_cold,tt_cold,ff_cold,tt``.

1. A higher V_CM raises the gate-to-well voltage. ``signoff sim signoff/poisefilter.toml fi --corner ss_cold --at
   vcm=0.6,0.7,0.8,0.9,1.0`` gives 1.215 %, 1.142 %, 1.074 %, 1.016 % and 0.968 % at ss_cold, and 1.134 % to 0.905 %
   at tt_cold. The row needs V_CM near 0.95 V, outside the 0.5 V to 0.8 V that the architecture allows (section
   Operating point and budgets), and it would leave the section's V1 only about 0.4 V of swing above its DC level.
2. MW at a larger W/L and the same area, 6/1 x 3, gives 1.048 % at ss_cold, 0.962 % at tt_cold and 0.882 % at
   ff_cold. 9/1.5 x 2 gives 1.101 %, 1.022 % and 0.954 %. Both layouts put Magic's lumped VSS tap area on INN (see
   Layout in the OTA note), so they compare with the drawn OTA with the lump on INN, which gave 1.077 %, 0.992 % and
   0.923 %. MW's W/L is not a lever.
3. MG and MN at 10.5/1.0 x 3, four times the W/L at a quarter of the gate area, give 0.957 % at ss_cold, 0.879 % at
   tt_cold, 0.820 % at ff_cold and 0.721 % at tt, which meets the row. The gain comes from MN1's shorter channel,
   whose drain dependence on OUT cancels more of the input's. The same drain dependence is the OTA's output
   conductance, and the follower's DC gain falls from -0.71 dB to -1.31 dB at tt (schematic, an ac point at 1 Hz added
   to the fi deck in a scratch copy). V_L falls to 0.735 V at tt, under the 0.75 V to 0.9 V aim, and a quarter of the
   gate area in MN and MG would about double their share of the offset.
4. Other MG/MN and MS sizes between these (10.5/2.0 x 3, 21/1.98 x 3, 14/1.98 x 3) could not be built, because the
   channel router found a cyclic stub order.

Attempt 3 shows that the row can be met by trading the follower's DC gain for distortion. We have not drawn it. Two
drawn followers already lose 1.42 dB at DC, more than the 1 dB that the tuning bench of the section allows, and a
cascade of sections loses that in every section. The section work has to raise the OTA's output resistance (a cascode
on MN1 and MN2, or longer mirrors), and that removes the cancellation. With no drain dependence at OUT, the estimate
above gives at least 1.2 % at ss_cold (it read 11 % low against the simulation at tt). Meeting both needs a higher
gate-to-well voltage or a smaller common mode coefficient of the well input, which is why the row stays open with
1.142 % at ss_cold as its figure. Finding F1 of the design review keeps this trade.

Dynamic range
-------------

The range bench (benches/range.sp, tt only) runs the same search and noise and then the sine at 40, 60, 80, 100, 120,
150, 200 and 300 mV rms. The post script (benches/range_post.py) interpolates the amplitude of 1 % THD on a log-log
scale between the grid points around it. It reads 112.7 mV rms over 0.498 mV of noise, so ``dr_db`` is 47.1 dB
against the paper's 60 dB. The THD grows in proportion to the amplitude, because it is second harmonic, so the range
ends near 100 mV rms for the reason given under Distortion. The paper reaches 1 V rms with a 5 V supply and V_L of
1.72 V.

Offset
------

The offset bench (benches/offset.sp) runs wlr_ota as a unity follower at V_CM with I_ref of 3 nA and prints VOUT -
VIN. Over the 40 fixed seeds at tt it gives 18.7 mV of sigma on the extracted netlist and 18.7 mV on the schematic
(``signoff sim signoff/poisefilter.toml offset --samples 40`` with and without ``--schematic``), with a mean near
+29 mV, the systematic offset of the follower. The stretch row asks for 15 mV. The mirror and input devices were sized
from the Pelgrom budget as far as the excess phase allows, which the OTA note explains under Matching and finding M2
of the design review records. By Pelgrom's law 15 mV needs (18.7 / 15)^2 = 1.6 times the gate area of the devices
that make the offset, and that area adds excess phase, which M2 limits. An offset trim is the other way.

The dc bench's vos_mv sigma over its 40 samples is 22.3 mV (``signoff sim signoff/poisefilter.toml dc --corner tt
--samples 40``). It is a fit parameter over the whole tanh window, where the follower reads the single point at which
the output current is zero with OUT on INN. A sigma from 40 samples also carries about 11 % of sampling error, and
the draws follow the order of the instances in the netlist, so a layout change moves it. The layout before the VSS
sink (see the OTA note) gave 28.5 mV for the dc bench with the same sizes.

DC gain
-------

The follower's DC gain is -0.71 dB at tt and -0.70 dB at ss, -20 C (schematic, an ac point at 1 Hz added to the fi
deck in a scratch copy). The OTA's output conductance is 8.5 % of its g_m, because g_m is small by design (I_B over
V_L) and MN1's 3.95 um channel has a noticeable drain dependence in weak inversion. No row of the follower-integrator
holds the DC gain, but the section's tuning bench does (finding F2 of the design review).
