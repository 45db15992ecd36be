Design review
=============

The fuse filter cells are a set of SKY130 layout primitives and, built from them, a fuse second-order gm-C section made of two wide-linear-range subthreshold OTAs. The plan went through a design review before any design work, and the tables below keep every finding with its failing case, severity, fix, covering test or run, and where it stands today.

The full cases are in "Design review of the fuse filter cells plan". A finding is open until the part that covers it exists, and the status column names that part.

What exists today
-----------------

Only some of the covering items have been built. The primitives well_pair, degeneration_pair, mirror (nfet and pfet, 1:1 and 1:n), guard_ring (a p+ ring to VSS and an n+ ring in n-well to VDD) and mim_array are drawn at three parameter sets each from params/primitives.toml, and their 21 cells go through DRC, LVS and extraction in the sign-off command. The wlr_ota and follower_integrator layouts go through DRC, LVS and extraction in the sign-off command. The dc bench runs on wlr_ota with a post script that fits the transfer, the offset bench runs wlr_ota as a follower over 40 mismatch samples, and the fi and range benches run on follower_integrator with post scripts for THD and the 1 % amplitude. Two unit tests belong to the dc bench. One feeds the fit a curve that never crosses zero and expects a failure. The other compares the fitted V_L with a schematic run that probes MT's current, and with I_B/g_m. The fi bench has its own tests against an RC and against eq. (5) by hand.

The OTA's operating point was set by three studies among the bench studies, written up in the OTA note: the bump candidate study (a dc sweep of each bump connection at tt, 27 C), the V_CM study (tt 27 C and ff 85 C, with the follower at the 100 Hz bias) and the mirror copy study (the nine corners at balance). The OTA figures quoted from the dc bench come from ``signoff sim signoff/poisefilter.toml dc`` on the extracted netlist at the nine corners, and the CI budget table has every bench timed on 2 cores. The matching work added the mismatch-share study (each device group's share of the offset, 40 seeds at tt) and the follower excess-phase study (the OTA as a follower with 1 pF). The follower-integrator work added the noise split study (each device's share of the output noise). The fuse section is drawn and signed off through DRC, LVS and extraction, with its section, tuning and startup benches, the fuse tracking study, the node load study and the well leakage study (fuse section note). The rings-and-wells check runs on every block with input devices and on the three well pairs, and it catches the guard_ring_deleted fault, while LVS catches input_wells_merged (primitives note). The sizing study (sizing note) sized the OTA and the section on their own benches over 800 seeded trials, and its pick, trial 755, is the drawn design. The DC gain study (fuse section note, DC gain and the cascodes) traces the section's DC gain term by term, and the fuse arms and OTA1's output sinks are cascoded since. The other three faults, the fuse DC check and the eq. (3) check are still to be built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The supply budget missed the arm 2 copy that each OTA draws through MP1 and MP2 (5/3 I_B per OTA) and most of the fuse current (about 1.3 I_B per arm, the positive arm drawn twice). The section takes 40 nA to 45 nA at tt, 27 C (1 pF, V_L 1.2 V) and up to 60 nA at ss_hot, where the plan had 21 nA against the 25 nA limit.
     - high
     - The budget is now I_section = 2 (I_B + 2a) + 2 I_F, about 6 I_B, closed at ss_hot with high MIM and parasitics. I_B must stay below 4.2 nA there and C V_L at 85 C below 0.66 pF V, so V_L is aimed at 0.75 V to 0.9 V at 27 C and each section capacitor at about 0.5 pF.
     - ``supply_current`` row at nine corners, and a hand calculation of the formula against the section bench at tt
     - Partly done. The formula holds: tests/test_section_bench.py probes I_B and a in OTA2 on the schematic at tt, 27 C, and 2.424 nA, 1.324 nA and an I_F of 2.029 nA give 14.20 nA by hand against the bench's 14.20 nA. The row itself is missed at tt_hot, ss, ss_hot and ff_hot on the extracted netlist (32.2 nA at ss_hot, ``signoff run signoff/poisefilter.toml``), because a is 0.55 I_B with the weak bump branch and the wiring, the MF3 drains and two well inputs hold about 0.45 pF on V1 (fuse section note, Supply current). Open for the sizing study. After the sizing study (sizing note) the row is missed at all nine corners, 25.78 nA to 36.71 nA (``signoff run signoff/poisefilter.toml`` at commit b470e35), with the bump pair at full strength: the widening puts V_L at 1.30 V to 1.71 V and I_B follows it. Open.
   * - R2
     - At the paper's fuse sizes (w2 1.6, w1 0.625, relative to MG) g is 0.2 at V_A = 0, so Q is 0.55 and there is no peak. Q of 2 to 4 wants V_A at -50 mV to -80 mV, which the chip cannot make, while an ideal bench source would let the rows pass.
     - high
     - The fuse devices are 20 to 100 times MG's W/L, which puts the working V_A at +30 mV to +80 mV. V_A0 stays at 0 V or above, and the section bench prints ``va_v``.
     - unit test that V_A0 in the section's parameter file is not negative, and the section bench at nine corners
     - Done for the parameters, with one shortfall. V_A0 is 30 mV in params/fuse_section.toml, and tests/test_generators.py holds it at 0 or above. w2 is 39 times MG's W/L, but w1 is 10.5 times, below the 20 of the fix, because every step in g costs fuse current and the supply row is open. The section bench prints ``va_v`` (25.3 mV to 35.8 mV over the corners). After the sizing study V_A0 is 2 mV and w1 and w2 are one and two 12/2 um fingers, 7.5 and 15 times MG's W/L of 0.80, so the fuse works near V_A = 0 (sizing note).
   * - R3
     - The magnitude of an .ac response is the same for Q and -Q. For a 12 dB target the two roots (g 1.75 and 2.25) are 6.5 mV apart in V_A. In the behavioural model the unstable root oscillates at 727 mV peak to peak and shows 20.7 dB of compression, more than the stable 6.5 dB, so a broken section would pass.
     - high
     - V_A is not searched. Q is read at the -90 degree crossing, where the gain equals Q and which an unstable section does not have. The binding stability row keeps Q at 5 or below at every corner, and the startup row catches a section that never settles.
     - ``stability`` and ``startup`` rows, and one run with V_A0 in the unstable range that must fail the stability row
     - Done, with a correction to the fix. The stability row is met at the nine corners (Q 0.94 to 1.19) and the startup row too (1.25 ms to 1.56 ms). The fix assumed that an unstable section never reaches -90 degrees. On the drawn section V_A0 = 0 (g near 3) leads by 118 degrees and then falls through -90 degrees at 1 kHz with a gain of 7e-4 (the section bench on the schematic at tt in tests/test_section_bench.py). The section bench now refuses a phase lead above 45 degrees below 1 kHz and a gain below -3 dB at 1 Hz, and tests/test_section_bench.py runs V_A0 = 0 and stand-ins on either side of both limits. The tuning post script refuses the same lead.
   * - R4
     - g follows exp(-V_A/U_T). A V_A fixed for g = 1.75 at tt, 27 C gives about 0.95 at -20 C (no peak) and about 3 at 85 C (oscillation). Twelve mismatch samples of the fuse stack show 10% sigma of current, so about 8% of sections oscillate and V1 and VOUT carry about 100 mV sigma of DC offset.
     - high
     - VA is PTAT in every bench (V_A0 T/300.15 K, one V_A0 for all corners). The compression study looks for a smaller V_L0 so that the 6 dB drop comes at a lower Q. Fuse and GM devices are sized for a few percent of current mismatch.
     - ``stability`` row at nine corners, the 10-sample ``section_mismatch`` stretch row, and 40 section samples in the crossing runs
     - Partly done. VA is PTAT in the three section benches, and the stability row is met at the nine corners with Q of 0.94 to 1.19 at V_A0 of 30 mV. The 10-sample section_mismatch stretch row reads 0.98 to 1.06 at tt. Open: the 40 samples of the crossing runs, and the higher Q that compression needs. After the sizing study Q is 2.45 to 3.05 at the nine corners with V_A0 of 2 mV, and compression is met (6.34 dB to 8.04 dB), ``signoff run signoff/poisefilter.toml`` at commit b470e35.
   * - R5
     - With N = 5.5, eq. (5) gives 1.03 mV at tt, 27 C with 1 pF and 1.19 mV at ff_hot (0.87 pF, V_L 1.43 V), over the 1.0 mV limit. The probe's 0.60 mV and 0.69 mV correspond to N of about 3 and had no bump pair.
     - high
     - V_L is aimed at 0.75 V to 0.9 V at 27 C, which is 0.63 V to 0.76 V at -20 C against the 0.4 V limit.
     - ``noise`` row at nine corners, and the ``noise_vs_eq5`` stretch row with its hand calculation
     - Done for the noise row, which is met at the nine corners with 0.416 mV to 0.561 mV (fi bench, ``signoff run signoff/poisefilter.toml``, extracted netlist), and no longer pending. The noise_vs_eq5 stretch row reads N of 2.0 to 2.2, under the paper's 5 to 6. The follower-integrator note explains the difference (section Noise against eq. (5)), and tests/test_fi_bench.py works eq. (5) by hand from the printed figures.
   * - R6
     - A planted fault must turn a passing item into a failing one. The symmetric fuse ratio and the GM short were to be caught by section rows that will fail at some corner when the section first lands, and the locked pending list cannot take a row for a fault.
     - medium
     - Each fault is caught by an item that passes on the clean build from the day its part lands. The fuse DC check catches w2 = w1, the eq. (3) check catches the missing bump pair and the GM short, and LVS with the rings-and-wells check catches the layout faults.
     - the five fault entries, each added with the part that it tests
     - Partly done. The layout faults are entries of signoff/poisefilter.toml and pass in ``signoff run signoff/poisefilter.toml``: guard_ring_deleted is caught by the rings-and-wells check and input_wells_merged by lvs:wlr_ota, with a second entry of the same patch caught by the rings-and-wells check (primitives note). Open: the fuse DC check, the eq. (3) check and the three faults that they catch.
   * - R7
     - Extraction renumbers the devices, so MT's current cannot be probed. Holding I_B at the VDD current (1.67 I_B with the bump pair) reads V_L as 2.0 V instead of 1.13 V, and a free I_B reads 1.74 V, so the linear range row would pass on a figure about 1.5 times too high.
     - medium
     - In the bench, VT is driven by a diode-connected pfet with MT's W/L fed by I_ref, and the fit holds I_B at I_ref.
     - unit test comparing the fitted V_L with a schematic run that probes MT's current and with I_B/g_m
     - Done. Covered by the comparison test of the dc fit (tests/test_dc_compare.py, run by ``make test`` at tt, 27 C on the schematic at the sizes and V_CM of params/wlr_ota.toml), which holds the three estimates within 15 %, and by the linear_range row of ``signoff run signoff/poisefilter.toml`` at nine corners. The comparison with eq. (3) comes with the eq. (3) check.
   * - R8
     - The load section on VOUT shared the DUT's VDD source, so the bench would read about twice the section current and fail a good design.
     - medium
     - The load section has its own VDD source, and only the DUT's source is measured.
     - the hand calculation of R1 against the section bench
     - Done. The load section has its own VDDL, and the hand calculation of R1 from the bench's printed currents matches ``idd_na`` within 0.1 %.
   * - R9
     - The 13-device OTA cannot balance its mirror drains (MG near 0.3 V, OUT near V_CM, PM near 1.15 V). The probe follower sat 61 mV high with 8 um mirrors and 125 mV with 2 um mirrors, and both OTAs shift the same way. VOUT then never comes within 10 mV of V_CM, which fails start-up for an unrelated reason, and each section in a cascade lifts the DC level of the next.
     - medium
     - The startup bench compares the settled state with a .op at the same bias. The section's VOUT - VIN becomes a stretch row, and the OTA study chooses between long mirrors, drain-matching devices and an offset trim pin.
     - ``startup`` row and ``section_offset`` stretch row
     - Done for start-up, which is compared with the .op at the same bias and met at the nine corners (1.25 ms to 1.56 ms). The section_offset stretch row reads 15.7 mV to 46.1 mV, unmet. Open: the OTA offset work. The dc bench puts the OTA's V_os at -15 mV (ss_cold) to -141 mV (ff_hot) at I_ref of 3 nA (``signoff sim signoff/poisefilter.toml dc``, extracted netlist). The mirror copy study puts it on MN2, whose drain sits at PM: the arm 2 path copies 11 % higher than the arm 1 path at tt. Longer mirrors remove about a third of that, and the rest needs a drain-matching device or a trim.
   * - R10
     - 40 minutes on 8 cores is about 320 core-minutes, or about 160 minutes on a 2-core machine, against the 60-minute limit. The section benches searched their bias for every row, each compression tone at Q = 4 needs about 6 ms to settle, and the faults reran whole rows.
     - high
     - The budget is 90 core-minutes. One section bench searches its bias once per corner for all of its figures, the short compression form uses three tones near the peak, searches have a fixed length, and a layout fault runs only the check it targets.
     - the CI budget table in the design notes, with each short bench timed on 2 cores (``taskset -c 0,1``) and renewed when a bench is added
     - Done for what is built. The CI budget table holds every bench, the rings-and-wells check, the three layout faults and the whole CI run, 17.8 core-minutes on two cores in a fresh clone at commit 6dede50, after the sizing study (23.6 at the commit that added the primitives' three sets). Each layout fault rebuilds only the OTA and runs only lvs:wlr_ota or the rings-and-wells check. The table is renewed when a bench or fault is added.
   * - R11
     - At W/L 2/2 the three output mirror pairs alone give about 100 mV of offset sigma at V_L0 = 0.8 V against the 15 mV stretch limit. A 1 pF array inside a dummy ring takes about 2,250 um2, not 650 um2, so the section is about 12,000 um2 to 14,000 um2 rather than 6,000 um2.
     - medium
     - Mirror sizes come from the Pelgrom budget in the plan, section Operating point and budgets, and the area budget is redone there.
     - ``offset_sigma`` and ``area`` stretch rows
     - Partly done. The mismatch-share study (OTA note, section Matching) measured each group's share, and the budget now includes MW and MG, which the plan left out. The drawn OTA has 10.5/3.95 x 3 um mirrors (124 um2 of gate each). The offset bench gives 18.7 mV of sigma as a follower over 40 samples (``signoff run signoff/poisefilter.toml``, extracted netlist), and the dc bench's fit gives 22.3 mV over its 40 samples (``signoff sim signoff/poisefilter.toml dc --corner tt --samples 40``). 15 mV needs more gate area and so more excess phase (finding M2), and the stretch row stays unmet. The OTA takes 7,231 um2 and the follower-integrator 12,220 um2. The section takes 28,086 um2 against the 20,000 um2 stretch row (fuse section note). Open: the area row. After the sizing study the OTA takes 5,662 um2, the follower-integrator 9,872 um2 and the section 24,741 um2 (``signoff run`` at commit b470e35), and the offset sigma reads 47.9 mV with MG and MN at 10.8 um2 of gate each.
   * - R12
     - At ff, 85 C a 2/2 pfet_01v8_lvt leaks 1.3 nA at V_SG = 0, while the 100 Hz corner needs I_B of about 0.8 nA (about 0.27 nA per arm). MP1 sits at 9 mV and copies with a gain of 5.8, the follower puts OUT 792 mV above INP, and ``tuning_low`` fails. The fuse current copies 12% to 23% high through MP1 and MP2 and moves V1 by 190 mV to 350 mV.
     - high
     - MP1, MP2 and MS are sized for current density, and MP1's drain is matched to MP2's where headroom allows. The first OTA study runs the follower at ff, 85 C and 0.8 nA.
     - ``tuning_low`` row at ff_hot, and the dc bench's ``vos_mv`` at ff_hot and the 100 Hz bias in the OTA study
     - Partly done. MP1 and MP2 are 1.41/53.6 um and MT is 2.7/25.6 um, the W/L of the 0.42/16 and 0.42/4 devices of the tuning budget. MS1 and MS2 are diodes, which carry no current at zero bias. With the longer mirrors of the matching work the V_CM study puts the follower at ff, 85 C and 0.8 nA 49 mV above its input at V_CM 0.70 V (schematic), where it was 107 mV. The tuning bench reaches 499.9 Hz at ff_hot at the lowest, because the section's DC gain and junction leakage leave no counted point below it. Open: the ``tuning_low`` row and that offset.
   * - R13
     - With MG1's drain shorted to VSS the output current never changes sign (0.66 nA to 1.54 nA over the sweep). With I_B held at 7.5 nA the fit reads the slope as a V_L of about 4 V, which passes the 0.4 V limit.
     - medium
     - The dc post script prints no figure and fails when I_out does not change sign across the sweep or swings less than half of I_B. The GM-short fault is caught by the eq. (3) check (R6).
     - unit test of the fit on a curve that never crosses zero, and the GM-short fault
     - Partly done. The fit's refusal and its unit test are in place. Open: the GM-short fault, built with the eq. (3) check.

Second review
-------------

A later reading of the plan found four more cases. S3 was settled by simulation and S4 by a numerical evaluation of the fuse arms. S1 and S2 need the section, which is not built, so they were not run. S1, S2 and S4 are rules for benches and checks that are not built yet, and each rule is written into the pending reason of the row or check that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - At 200 mV rms the gain peak moves down in frequency, so tones placed around the small-signal peak miss it and the compression row can pass while the true drop is below 6 dB. A describing-function estimate at V_L0 0.5 V, w2/w1 2.56 and Q 2.7 gives a true drop of 5.5 dB against a bench reading of 6.1 dB to 6.5 dB.
     - high
     - The section bench takes the 200 mV rms peak as the largest gain over tones from 0.3 f_c to 1.1 f_c, with at least one low tone among them. The extra tone counts against the CI budget of R10.
     - ``compression`` row (section bench)
     - Done in the section bench, whose tones are 300 Hz (0.3 f_c), the small-signal peak and the point halfway between. The compression row is open (0.18 dB at tt_cold).
   * - S2
     - When MG leaves weak inversion at the 10 kHz bias, Q rises as V_T tunes the section up. With MG at W/L 0.4, g of 1.6 at 1 kHz (Q 2.5) becomes 1.92 at 10 kHz (Q 12.5), and the tuning rows would still count that corner.
     - high
     - The tuning bench counts a corner frequency only where its small-signal Q is 5 or below, and MG is sized to stay in weak inversion at the 10 kHz bias.
     - ``tuning_low`` and ``tuning_high`` rows (tuning bench)
     - Done in the tuning bench, which counts a point only at Q of 5 or below. Its linear read of Q between sweep points is 13 % low at Q = 5 halfway between two points, a listed miss in tests/test_tuning_post.py. On the drawn section Q rises from 1.0 at 1 kHz to 1.57 at 300 nA at tt. MG is 4/2 um today (two fingers of 2/2), wider than the case assumed. A hand estimate with a specific current of about 0.9 uA for that size (2 n mu C_ox U_T^2 W/L with mu C_ox near 250 uA/V2) puts the 14 nA arm current of the 10 kHz bias at an inversion coefficient of about 0.02, so MG stays in weak inversion there. No simulation has checked this yet.
   * - S3
     - Neither bump-pair connection in the plan (section The wide-linear-range OTA) gives the 3/2 widening. In the bump candidate deck (tt, 27 C, I_ref 3 nA), candidate 1 (pair from vc to VSS) takes 99.2% of I_MT at balance, and in the earlier dc sweep the output swings only 2% of I_B. Candidate 2 (pair across a1 and a2) takes nothing at balance, and in the earlier dc sweep it narrows V_L by a factor of 0.73.
     - high
     - Candidate 3 is drawn in wlr_ota. A diode MS3 runs from vc to the top of the series pair (MB1 source on a3, MB2 drain on VSS). With MS3 equal to MS and w = 2 the branch takes a third of I_B and widens V_L by 1.40, but our core is already more linear than tanh, so the cubic term overshoots to +0.31 (c3/c1^3, -1/3 for tanh). The branch chosen in the operating-point work was weak (MS3 0.42/16 um, w = 1): 9.7 % of I_MT, a widening of 1.10 and a cubic term of -0.08. With MW at 6/3 um from the matching work the B devices (1/1 um) have w = 0.5, and the drawn branch takes 4.2 % of I_MT, widens V_L by 1.04 and leaves a cubic term of -0.18, with V_L inside the 0.75 V to 0.9 V aim.
     - the bump candidate study (``python benches/studies/bump_candidates.py``, tt, 27 C), the dc bench, and the bump-removed fault with the eq. (3) check
     - Fixed. Note that the eq. (3) check must separate a widening of 1.04 from none, not 1.5 from none, so it needs a much tighter tolerance than the plan's 1.5 times. The sizing study replaced the weak branch: MS3 7.68/2.52 um x 2 with MB at w = 0.94 widens small-signal V_L by 1.77 at tt on the schematic (1.59 in the tanh fit), so the eq. (3) check now separates 1.77 from none (sizing note).
   * - S4
     - The fuse DC check compared the peak of the net fuse current with the peak of a single arm, x_p = ln(w2/w1)/4 = 0.235. The net current of both arms peaks near x = 0.70 (0.79 with the bump pair), so a correct section would fail the check. The fuse peak study among the bench studies (``benches/studies/fuse_peak.py``, w2/w1 = 2.56, arm currents summing to a constant) confirms it: one arm peaks at x = 0.235 and the net current at x = 0.700, or 0.787 with a bump pair of w = 2.
     - medium
     - The check computes the expected peak numerically from the difference of both arms, with OTA2's arm currents including the bump pair, and keeps the 30% tolerance around that value.
     - fuse DC check with its unit tests, and the symmetric fuse ratio fault
     - Open (fuse DC check). The rule is recorded in its pending row.

Found in the operating-point work
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - Magic's extraction of wlr_ota lumps every p+ tap of the VSS net (122 um2, 841 um of perimeter) onto one dummy of MB2, whose diffusions are on VSS and whose body is INN. Every extracted bench then sees a 42 pA reverse-biased junction from INN to VSS at ff, 85 C, where the drawn one leaks about 1.6 pA. A follower has INN on OUT, and at the 0.8 nA bias of the 100 Hz end the lump moved its offset from 106 mV to 64 mV in the V_CM study on the extracted netlist. In the follower-integrator the lump (183 um2) adds about 0.2 pF to OUT, which lowered the extracted noise and THD (1.077 % against 1.142 % at ss_cold).
     - medium
     - Magic gives the whole p+ area of a net to the first pfet terminal on that net that its netlister visits, and MB2's drain must be on VSS. A shorted pfet MVSS with both diffusions on VSS, off, now sits in the top VDD well of the OTA, and in the drawn layouts the lump lands on it, between VSS and VDD, where it does no harm. The visiting order is not spatial, and other sizes moved the lump back onto MB2 (attempt 2 of the follower-integrator note's distortion work), so a test holds it. At the sizes of trial 755 the follower-integrator's array, then in its own row above the OTA, moved the lump onto MB2's VSS dummy, and no place or shape of MVSS that we tried brought it back. The array filled the end of the OTA's shortest row, and the lump was on MVSS in all three blocks. With MB at 1.5 um (second sizing run) the end of that row put the lump on MB2's dummy again, and the array now leads the row, where the lump lands on a dummy in a VDD well (follower-integrator note, Layout).
     - tests/test_fi_bench.py, which runs ``signoff extract`` on wlr_ota, follower_integrator and fuse_section and fails when a transistor terminal on VSS with more than 20 um2 of area has a body other than a supply. In fuse_section the lump lands on one of the two MVSS, and MF1's and MF3's drains are lumped the same way onto their own nets.
     - Fixed for the drawn layouts. A layout change that moves the lump fails that test and has to move MVSS, or the floorplan as at trial 755.
   * - P2
     - The ff, 85 C dc fit runs close to its 5 % rms limit. Wider MS diodes (4/2 um) or a V_CM of 0.55 V and below make it refuse the sweep on the extracted netlist, which would fail the linear_range row at ff_hot.
     - medium
     - In the operating-point work MS1 and MS2 stopped at 2/8 um with V_CM at 0.70 V, where the extracted ff_hot fit missed by 0.041 I_B rms. The V_CM study keeps 10 % of the limit in hand.
     - the linear_range row at ff_hot, and the V_CM study
     - Met. The matching sizes made the MS diodes long (13.2/9.9 um x 3), and the extracted ff_hot fit now misses by 0.018 I_B rms, 64 % inside the limit.

Found in the matching work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - Sampled vl_v of the dc bench ran from 0.69 V to 2.23 V on the first OTA, and 0.21 V of its sigma remained with the mismatch of every OTA device scaled away. The bench's bias copy XMR and MT (0.42/4 um each) mismatch by about 8 mV each, so I_B leaves I_ref by tens of percent, and the fit, which holds I_B at I_ref, reads that as V_L. A V_L spread quoted from those samples would be the bias copy's, not the OTA's.
     - low
     - Sampled vl_v is not quoted as V_L, and the OTA note says so. MT and the bias copy are now 2.7/25.6 um (2 x 12.8), which the bench's XMR lines follow through a test against the parameter file.
     - ``signoff sim signoff/poisefilter.toml dc --corner tt --samples 40`` on the extracted netlist, which now gives 0.046 V of vl_v sigma (0.79 V to 0.99 V)
     - Done. No document quotes a sampled vl_v as V_L.
   * - M2
     - Sizing every mirror and input device for the 15 mV offset_sigma row (attempts 2 and 3 in the OTA note) puts the internal poles of the OTA at the filter's corner. The follower with 1 pF then has 38 to 42 degrees of phase in excess of one pole at its -3 dB frequency, and a section of two such followers cannot hold the Q of 5 that the stability and tuning rows ask for.
     - high
     - The gate areas are shared out for about 5 degrees of excess phase instead, with the offset-against-phase rule of the OTA note. The offset stays at 28.5 mV of sigma on the extracted netlist, unmet against the 15 mV stretch row.
     - ``python benches/studies/follower_phase.py`` (5.3 degrees drawn), ``python benches/studies/mismatch_share.py`` and the attempts table of the OTA note
     - Open. The offset_sigma stretch row is unmet. A larger integrating capacitance or an offset trim are the ways out, for the follower-integrator and section work.

Found in the follower-integrator work
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The follower-integrator's THD at 100 mV rms is 1.142 % at ss_cold, 1.063 % at tt_cold and 1.000 % at ff_cold on the extracted netlist, almost all second harmonic. The well coefficient 1 - kappa of MW falls as the input common mode rises (d ln g_m / dV_CM of -0.49 /V at ss, -20 C), and the follower moves the common mode with the signal. The plan's V_CM window (0.5 V to 0.8 V) gives at best 1.074 % at ss_cold.
     - high
     - None drawn. MG and MN at 10.5/1.0 x 3 meet the row (0.957 % at ss_cold) through the drain dependence of MN1, which is also the OTA's output conductance, and they cost 0.6 dB more of the follower's DC gain (finding F2). A V_CM near 0.95 V meets it with the V1 swing of the section cut to about 0.4 V above its DC level. The choice goes with the section work, which has to settle the DC gain first.
     - ``thd`` row at nine corners, and the attempts in the follower-integrator note (section Distortion)
     - Met after the sizing study: 0.379 % to 0.861 % at the nine corners (ss_cold the worst) at V_CM 0.97 V, ``signoff run signoff/poisefilter.toml`` at commit b470e35. The crossing at ss, -20 C on 1.4 V reads 1.777 %, listed with the corner crossings.
   * - F2
     - The follower's DC gain is -0.71 dB at tt (schematic), because the OTA's output conductance is 8.5 % of its g_m. A section of two followers then loses 1.42 dB at DC, more than the 1 dB within which the tuning bench counts a corner frequency, so tuning_low and tuning_high would fail at every corner, and a cascade loses that much in every section.
     - high
     - The section work raises the OTA's output resistance (a cascode on MN1 and MN2 with a bias from the section, or longer MN and MG) and measures the section's DC gain before the tuning bench. That removes the cancellation that attempt 3 of F1 relies on, so F1 and F2 are settled together.
     - ``tuning_low`` and ``tuning_high`` rows (tuning bench), and the follower's DC gain measured there
     - Open, and measured. With GMIN lowered the section's DC gain is -0.94 dB to -1.12 dB at the 1 kHz bias on the extracted netlist at the nine corners (section bench), and the tuning bench counts no point at tt, tt_hot and ss_hot (fuse section note, Tuning). After the sizing study the section's DC gain is -1.8 dB to -2.0 dB at the 1 kHz bias (section bench, ``signoff run`` at commit b470e35), since the wider V_L halves g_m against an output conductance that fell only by a quarter (sizing note, Conflicts), and the tuning bench counts at most one point a corner. Open.

Review of the change to the operating point
-------------------------------------------

After the follower-integrator landed, the plan's operating point was changed (the bump pair at full strength, the
sizing study, the locked crossings), and a second reading of the plan found five faults, O1 to O5 of "Design
review of the fuse filter cells plan". The rows below follow them with what covers each today.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - O1
     - Excess phase was budgeted on the 1 pF follower, but the section's own load is about 0.4 pF, where the OTA has 12.7 to 14.5 degrees and the section oscillates near g of 1.63 to 1.67, below the 1.75 that the compression model wanted.
     - high
     - The stability budget comes from the section's -90 degree Q at every corner with its real capacitors, never from a fixed g, and the sizing study reads Q on the section's extracted load with the fuse gates on G1 and G2.
     - the stability row at nine corners, the section_mismatch stretch row, and the sizing study's Q constraint (section bench at five corners on each trial's extracted netlist)
     - Done. The study runs the section bench on each trial's extracted section, and at trial 755 Q is 2.45 to 3.05 at the nine corners, 2.29 to 2.81 at the crossings and 3.19 at worst over 10 mismatch samples (section_mismatch), ``signoff run`` and ``signoff sim signoff/crossings.toml section`` at commit 01ba7d9. The schematic netlist of the same section reads Q of 24.3 at tt, so the stability rests on the extracted load of V1 and VOUT (sizing note, The chosen point), and the margin to oscillation is not known.
   * - O2
     - With V1 usable from 0.10 V to VDD - 0.12 V, V1 swings 0.67 V to 0.71 V peak at 200 mV rms for V_L0 of 0.80 V to 0.85 V, so no V_CM fits; the THD row alone wants V_CM near 1.0 V.
     - high
     - V_L0 goes to 0.5 V to 0.6 V with the widened V_L at 0.75 V to 0.9 V, V1 and VOUT swing is a constraint of the sizing study, and THD headroom comes from the output conductance and a common-mode-dependent bias.
     - the sizing study's swing constraint (v1_min_v, v1_max_v, vout_min_v and vout_max_v of the section bench at tt, ss_cold and ff_hot), tests/test_section_swing.py, and the thd row with the crossings
     - Partly done. The section bench prints V1's and VOUT's extremes, and a 30 ms run agrees with them. No trial reached V_L0 under 0.77 V, and all 47 trials with 6.6 dB of compression put V1 at 1.39 V to 1.40 V, above the 1.38 V bound, trial 755 included (1.398 V at tt). THD is met at V_CM 0.97 V but missed at the 1.4 V crossing (1.777 %). Open, with the conflict in the sizing note.
   * - O3
     - In the section the fuse feeds V1 - VOUT = e VOUT back, so the DC gain is 1/((1 + e)^2 - g e); a per-follower DC gain target of -0.2 dB would cost 13.7 times the MN and MG gate area and raise the THD.
     - high
     - No per-follower DC gain target. The tuning bench holds the section's DC gain, and MN1's drain dependence is a sizing variable for the THD.
     - the tuning rows with their 1 dB DC gain condition, and the thd row
     - Done. No per-follower target is set. The formula left out the fuse arms' drain conductance on V1, which took the section to -1.86 dB at tt at trial 755 (N3 below). With the fuse arms and OTA1's sinks cascoded the section's DC gain is -0.004 dB to +0.134 dB at the 1 kHz bias, and the tuning rows count runs from below 100 Hz at every corner (fuse section note, DC gain and the cascodes).
   * - O4
     - A widening of 1.35 in small-signal V_L reads 1.29 to 1.31 in a tanh fit, and the bump factor 1 + w/4 does not fit the drawn circuit, so the bump-removed check had about 1.3 times of margin, not 1.5.
     - medium
     - The check compares small-signal V_L with small-signal, takes the bump factor from the widening measured at the drawn sizes, and keeps clean and fault at least 1.2 times apart.
     - the b_transistors_removed fault with its check, and the sizing study's widening constraint with tests/test_sizing_widening.py
     - Partly done. The drawn widening is 1.768 small-signal and 1.59 in the tanh fit, and tests/test_sizing_widening.py matches it with the .ac g_m ratio within 3 %. Open: the fault and its check.
   * - O5
     - A 9,000 um2 OTA leaves too little of the 20,000 um2 section for the arrays, the fuses, the ring and the wiring.
     - medium
     - Each OTA is held to about 7,500 um2, and the section area is a constraint of the sizing study.
     - the area stretch row and the sizing study's area constraints
     - Partly done. The study holds the OTA to 7,500 um2 (5,662 um2 drawn) and checks the section last, since with today's assembly no point of its space reaches 20,000 um2 (20,405 um2 at the smallest devices). The section takes 24,741 um2, and the area stretch row stays missed.

Review of the section repair plan (N1 to N5)
--------------------------------------------

After the sizing study's pick missed the supply and tuning rows, the plan was changed again (the V_L0 aim dropped,
the widening held to 1.35 to 1.6, a floorplan for node load, cascodes on the fuse drains, a second sizing run), and
a reading of that change found five faults, N1 to N5 of "Design review of the fuse filter cells plan".

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - Each well input reads about 100 fF at 1 kHz, so V1 and VOUT hold about 200 fF before any MIM, and a rule that MIM be 60 % of each node puts V1 at 0.72 pF against the 0.44 pF that the supply allows.
     - high
     - The well inputs count as schematic load, and only what the schematic lacks is budgeted: the extracted-to-schematic I_ref ratio at most 1.25 and a wiring figure for each net. The dummies over each input well are a lever on the fixed load.
     - the floorplan work's I_ref ratio and node_load figures
     - Partly done. The floorplan for node load is drawn and the dummies over the input wells are 0.5 um. The ratio is 1.44 at tt (5.23 nA extracted against 3.63 nA on the schematic), and VOUT, OTA1's G1 and the fuse nets meet their wiring figures while V1 (80.7 fF), PM, OTA2's G1 and G2 and the source nets do not. The ratio splits about evenly into junction areas and wiring (fuse section note, Floorplan and node load).
   * - N2
     - With the bump pair each arm carries a = I_B/(2 W), so at a fixed corner the arm and fuse currents do not depend on the widening W, and a widening of 1.35 instead of 1.77 saves only about 2.5 nA of 30.2 nA.
     - high
     - The supply budget is written in a, W, g and rho = (w2 + w1)/(w2 - w1), and the levers are C, V_L0 and w2/w1.
     - the second sizing run with w2/w1 from 1.5 to 8
     - Open. The branch study reads the budget at tt on the schematic: 29.63 nA by the formula against 30.18 nA drawn, the rest OTA2's uncascoded copies and MQ, and the two fuse arms take 18.3 nA (rho 4, g 2.29). The section draws 36.0 nA to 53.5 nA extracted (fuse section note, Supply current). The second sizing run searched w2/w1 up to 8 and found no feasible trial: its trials under 25 nA at tt run at w2/w1 of 7 to 8 with at most 0.64 dB of compression. The section drawn after it (MB 1.5 um, V_A0 5.75 mV) draws 26.07 nA on the schematic at tt, 16.6 nA of it in the fuse arms, and 31.10 nA to 46.76 nA extracted (``signoff run`` at commit 2882c99; sizing note, Second run).
   * - N3
     - A longer MN leaves e at 0.083 or more, a stack costs compression, a cascode costs V1's swing, and each removes MN's share of the THD cancellation, so the output devices cannot bring the section's DC gain inside the tuning bench's 1 dB.
     - high
     - The DC gain is taken from the fuse side, with a narrow nfet cascode on the drains of MF1 and MF3, after a trace that settles the fuse's g.
     - benches/studies/dc_gain.py with tests/test_dc_gain.py, the tuning rows at nine corners, and the thd row with the crossing ss_cold_1v4
     - Done, with one change to the fix. The trace matches the section bench within 0.001 dB with the fuse at V_A0 and off, and shows the fuse's g through its gates at 1.7 at DC and 1 kHz alike, with the negative arm's drain conductance on V1 taking 1.34 off the DC reading of 0.44. It also shows e1, not e2, as the lever (-0.1 dB for 0.01 of e1, while more e2 raises the gain). So OTA1's MN1 and MN2 are cascoded as well as the fuse drains, and OTA2 and the follower-integrator are left as they were, so the thd row does not move (0.379 % to 0.861 %, and 1.777 % at ss_cold_1v4 as before, which stays on the pending list). The section's DC gain is -0.004 dB to +0.134 dB at the 1 kHz bias at the nine corners, tuning_low is met at all nine (5.9 Hz to 84 Hz) and tuning_high stays open at 1.3 kHz to 6.8 kHz (``signoff run`` at commit d01a03e; fuse section note, DC gain and the cascodes, and Tuning).
   * - N4
     - A fuse finger of 12/14 um raises I/g_ds only from 3.8 V to 6.3 V, so the DC g goes from 0.44 to about 0.86, while the extra gate area moves the pole of G1 and G2 from 23 kHz to 7 kHz and costs 0.1 to 0.2 of g at 1 kHz.
     - medium
     - The cascode of N3 instead of a longer channel.
     - tests/test_dc_gain.py: the cascoded arms keep at least 80 % of their 1 kHz g at DC, and a copy with the cascodes closed falls back
     - Done. The fuse keeps 12/2 um fingers. Its g from the arm currents reads 1.59 at DC and 1.59 at 1 kHz on the schematic at tt (``python benches/studies/dc_gain.py`` at commit d01a03e). With MC1 and MC3 closed in a copy of the netlist the DC reading falls to -0.48, below the landed section's 0.44, which we put down to the five fingers of MF3 on V1 (not traced further); the test that expects 0.44 is a listed miss.
   * - N5
     - 1/Q is linear in g, so a margin of mean plus three sigma on Q passes sections above Q of 5; the pick's 80 samples give 1/Q a mean of 0.41 less three sigma of 0.090, which is 0.14.
     - medium
     - The margin is held on 1/Q, mean less three sigma at least 0.2 over 80 samples at tt.
     - the 80-sample runs of the floorplan work and of the second sizing run
     - Open. The 80-sample run on the floorplan for node load reads 1/Q of 0.319 less three sigma of 0.074, which is 0.098, with Q of 1.90 to 6.85 and six samples refused by the bench for a DC gain loss from OTA1's offset (fuse section note, Mismatch). The second sizing run held 0.2 as a constraint on its candidates, but it had no feasible trial, and the section drawn after it reads 0.310 less three times 0.085, which is 0.054, with Q of 1.69 to 9.42 and six samples latched (sizing note, Second run, 80 samples at tt).
