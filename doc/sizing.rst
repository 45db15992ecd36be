Sizing study of the fuse section
================================

The section's rows pull against each other. Compression wants a high Q and a narrow core, supply wants little
current on small nodes, THD wants a high input common mode and a strong output conductance, and V1 has to swing
inside the supply at 200 mV rms. Only the section's own benches see all of them together, so we size the OTA and
the section with a seeded optimiser that runs those benches. The study is ``benches/studies/sizing.py`` with the
trial code in ``poisefilter/sizing.py``.

How a trial runs
----------------

Each trial takes one point of the variables below, writes wlr_ota, follower_integrator and fuse_section with the
same build code that writes views/ (GDS, SPICE and pins in its own folder under build/studies/sizing/), and runs the
project's dc, fi, section and tuning decks and their post scripts. The widening runs on the schematic netlist, as
the bump-pair finding asks. Everything else runs on the netlists that ``signoff extract`` gives for the trial's
layouts, because the schematic has neither wiring nor drain areas and read Q of 1.66 on the section before the study against
1.01 extracted (fuse section note, Capacitors and node load). Extraction takes about 5 s a trial.

Every ngspice run has one thread and its own folder, with the kit's models at the corner's process, temperature,
supply and passives, as the sign-off runs use them. The decks are the committed ones with only V_CM and V_A0 changed
on their ``.param`` line.

The stages run in this order, and a trial stops after the first stage that holds a miss, with every figure of that
stage recorded:

======================= ==================================================================================
Stage                   Constraints
======================= ==================================================================================
OTA area                wlr_ota outline at most 7,500 um2
widening                vl_small_v at tt with MB1 and MB2 over vl_small_v without them, at least 1.35
dc, each corner         tanh fit within 0.04 I_B rms, linear_range
fi, each corner         thd, noise
section, each corner    stability (q_ss), supply_current, compression, and at tt, ss_cold and ff_hot V1 and
                        VOUT between 0.1 V and VDD - 0.12 V at 200 mV rms
tuning, each corner     tuning_low, tuning_high
section area            fuse_section outline at most 20,000 um2
======================= ==================================================================================

The corners are tt, ss_cold, ss_hot, ff_cold and ff_hot of the specification, in that order, with dc, fi, section
and tuning at one corner before the next. Every binding row must hold with 10 % of margin, so supply_current must
read 22.5 nA or less, compression 6.6 dB or more, and so on. The section area runs last because no point of the
space meets it with today's assembly: the MP rows, MT's well and the routing channels alone hold the section above
20,000 um2 (20,405 um2 with the smallest devices that the ranges allow).

A section that the bench calls unstable or latched, and a tuning run in which no point counts, have no figure.
They count as a miss of the whole limit of their row (a relative margin of -1), with the bench's own words as the
reason. A run that breaks (an ngspice error, a missing or garbled output file, a fit that refuses the sweep, a
build that the router refuses) fails the trial. A failed trial has no score and the sampler is told so.

Score and pick
--------------

The margin of a row is (limit - figure)/limit for a maximum and (figure - limit)/limit for a minimum. The sampler
maximises the number of stages a trial passed plus, for a feasible trial, its least row margin, and for any other
trial the worst slack (margin less the margin needed) of the stage that stopped it, held between -1 and 0. Counting
stages first keeps a near miss of the area stage from outranking a trial that reached the section. The pick is the
feasible trial with the largest least row margin. Where no trial is feasible, the study reports the trial that got
furthest and, among those, the one with the least total miss (the sum of the slacks of its missed constraints).

The sampler is Optuna's TPE with a fixed seed, multivariate. Trial 0 is the point drawn before the study. Trial k is asked just
after trial k - 14 is told (two asks a worker, 7 workers), and results are told in trial order, so the sampler sees
the same history whatever order the runs finish in, and the same seed and trial count give the same trials
(tests/test_sizing.py).

Variables
---------

========================== =========================== ==================================================
Variable                   Range                       Note
========================== =========================== ==================================================
MW W, L per finger         1 to 12 um, 0.5 to 6 um     fingers 1 or 2, stack 1 or 2
MS W, L per finger         1 to 14 um, 1 to 12 um      fingers 1 to 4, stack 1 or 2
MG with MN W, L            1 to 12 um, 1 to 8 um       fingers 1 to 4, stack 1 or 2
MB W, L                    0.42 to 6 um, 0.5 to 4 um   fingers 1 or 2, stack 1 or 2
MS3 W, L                   0.42 to 8 um, 0.5 to 16 um  fingers 1 or 2
V_CM                       0.5 to 1.0 V
C1, C2                     unit 3 to 6.5 um            1 x 1, 2 x 1, 2 x 2 or 3 x 2 units
w2/w1                      1.5 to 6, log scale         fingers as params/fuse_section.toml draws them (12/2 um), w2 rounded from w1
fuse-to-MG ratio           3 to 60, log scale          W/L of w1 over MG's W/L, sets the w1 fingers
g0                         0.8 to 1.95                 sets V_A0, held at 0 V or above
========================== =========================== ==================================================

Lengths and widths step by 0.01 um. MS stops at 14 um, because a 16 um finger failed LU.3 in a trial (OTA note,
Layout). The MIM arrays stop near 0.5 pF because the supply row allows about that much on each node in all.

V_A0 moves the fuse gain by a factor e every 26 mV, so a uniform V_A0 range puts almost every trial far from the
g of 1.3 to 1.8 that compression needs. The study searches the near-balance gain g0 instead and sets V_A0 from
g = exp(-V_A/U_T) w1 w2 (w2 - w1)/(w1 + w2)^2 (w relative to MG's W/L, U_T at 300.15 K), rounded to 1 mV and held
at 0 V or above. On the section before the study g0 = 1.50 gives its 30 mV.

Runs
----

The study as committed ran once, ``python benches/studies/sizing.py --trials 800 --seed 17 --workers 7`` at commit
f2ab158, in 55 minutes on 7 workers of the 8-core machine, 321 core-minutes of ngspice (the sum of the table's
``core_s``). The wall time on 7 workers, 385 core-minutes, puts about 65 more on builds and extractions. Its trial table is benches/studies/sizing_trials.csv,
written by the study, one row a trial with every variable, derived size and printed figure. Four runs before it
are the study's own first attempts, and they are why the router, the variables and the score are what they are:

- A run stopped after 51 trials, 14 of which the channel router refused with a cyclic stub order. The router has
  taken a dogleg since (OTA note, Layout).
- A run stopped after about 130 trials that searched V_A0 directly. Q stayed at 0.5 to 0.7 in most trials that
  reached the section, and compression under 0.6 dB in all but one, because a uniform V_A0 puts g far from 1.3 to
  1.8. The study searches g0 since (Variables).
- A run of 240 trials that scored a trial by its worst slack alone. Half its trials stopped at the OTA area,
  because a near miss there (slack -0.02) scored better than any trial that reached the section bench (-0.5 to -1).
  Of its 19 trials at the section, trial 84 drew the least, 22.6 nA at tt, with a widening of 1.36 but 0.83 dB of
  compression, and its least miss was trial 56 (30.1 nA, compression met, V1 at 1.384 V).
- A run of 800 trials, stopped after 171, whose score clipped the slack at -1. Compression and supply both
  missed by more than that at the section, so every trial there scored the same and the sampler had nothing to
  climb.

None of these tables is committed. They ran on the code of the commits before f2ab158.

Result
------

No trial is feasible. Every trial that built and widened reached the section bench at tt and stopped there:

================= ======
Stopped at        Trials
================= ======
OTA area          23
widening          41
fi at tt          1
section at tt     727
failed            8
================= ======

The eight failed trials are dc fits that refused the sweep, six of them the OTA without its bump pair, whose
I_out swings less than half of I_B across the valid window. The ten trials with the least total miss:

===== =========== ========== ============= ======= ========= ======== ======== ========== ======= =======
Trial Total miss  I_DD (nA)  Compression   Q       V1 max    THD (%)  V_L (V)  Widening   V_CM    V_A0
                             (dB)                  (V)                                    (V)     (mV)
===== =========== ========== ============= ======= ========= ======== ======== ========== ======= =======
755   0.320       30.18      6.96          2.67    1.398     0.595    1.458    1.768      0.97    2
799   0.325       30.32      7.15          2.76    1.397     0.567    1.354    1.631      0.97    15
777   0.328       30.39      6.62          2.62    1.396     0.565    1.418    1.705      0.95    13
785   0.335       30.53      6.69          2.50    1.399     0.566    1.517    1.829      1.00    4
798   0.335       30.55      6.73          2.59    1.398     0.628    1.435    1.715      0.98    6
743   0.359       31.13      6.95          2.66    1.398     0.629    1.482    1.771      0.98    5
792   0.369       31.32      9.96          3.82    1.402     0.623    1.414    1.690      0.97    11
746   0.378       29.58      6.09          2.49    1.395     0.621    1.356    1.631      0.95    12
745   0.385       31.79      8.17          3.13    1.399     0.629    1.411    1.673      0.96    8
734   0.389       31.88      7.74          2.91    1.399     0.573    1.530    1.845      0.98    5
===== =========== ========== ============= ======= ========= ======== ======== ========== ======= =======

All figures are at tt on the extracted netlists of each trial, V_L is the dc bench's tanh fit and the widening is
small-signal on the schematic. Among the 725 trials with section figures the worst slack was compression in 514
and supply in 211, and supply is the constraint that no trial met.

Trial 755, worked by hand from its printed figures, has row margins of 0.405 (thd, 0.595 % against 1 %), 0.502
(noise), 2.645 (linear range), 0.466 (Q of 2.67 against 5), 0.160 (compression, 6.96 dB against 6 dB) and -0.207
(supply, 30.18 nA against 25 nA). The least is the supply's -0.207, as in the table, and its total miss is the
supply's 0.307 below the 10 % margin plus V1's 0.013 above 1.38 V, 0.320 (tests/test_sizing.py).

Conflicts
---------

Supply against the bump pair and compression. No trial of the committed run that reached the section drew less
than 25.5 nA at tt (trial 122, 0.22 dB of compression), and none with 6.6 dB of compression less than 30.2 nA. The
240-trial run before it reached 22.6 nA at tt with a widening of 1.36 and 0.83 dB of compression, so at tt the
supply fits beside the pair at strength, but not beside compression. The widening of 1.35
or more puts V_L at 1.09 V or more in every such trial, because the core's own V_L0 stays between 0.77 V and 1.14 V
over the whole table (vl_small_v without MB1 and MB2). In weak inversion the degeneration diodes add their share of
V_L whatever their size, so the sizes move V_L0 little, and the plan's V_L0 of 0.5 V to 0.6 V is out of reach with
MS and MG in place. I_B follows V_L at a fixed corner frequency, and the supply with it. Compression wants Q near
2.5 or more, which adds fuse current on top (6.3 nA of I_F at trial 755).

Compression against V1's swing. All 47 trials with 6.6 dB of compression put V1 above 1.38 V at 200 mV rms
(1.39 V to 1.40 V), because a high V_CM serves the THD row and Q lifts V1's swing.

Tuning against the widening. The study never reached its tuning stage. The sign-off run at trial 755 (below) has the
section's DC gain at -1.8 dB to -2.0 dB at the 1 kHz bias, where the tuning bench counts a point only within 1 dB.
OTA1 and OTA2 lose about 0.9 dB and 1.0 dB each (v1_gain_db and dc_gain_db at tt), an output conductance of about 12 %
of g_m. On the schematic at tt and 3 nA (.ac points on a scratch copy of the dc bench, not committed, at commit
01ba7d9 and at 0ccb22d) the OTA's g_m is 1.80 nS against 3.34 nS before the study, and its output conductance 0.235 nS
against 0.307 nS, so the wider V_L, not a weaker output, takes the DC gain. Q also rises with the bias. In the
sign-off run's tuning sweeps the extracted section leads in phase, so it is unstable, from 169 nA of I_ref at tt_cold
and from 95 nA at ss_cold, and Q passes 5 at 95 nA at tt_cold, 53 nA at ss_cold and 169 nA at ss. On the schematic at
tt Q is 7.4 to 46 up to 5.3 nA and the section leads from 9.5 nA (tests/test_tuning_bench.py, a listed miss). Changing
MG and MN alone at trial 755 (``python benches/studies/sizing_variant.py 755 NAME CHANGES`` at tt, extracted, run with
the script as committed in b0db2f7, just before that commit):

================================ ======= ========= ============= ============= ================
Variant                          Q       I_DD (nA) DC gain (dB)  Compression   Tuning points
================================ ======= ========= ============= ============= ================
trial 755                        2.67    30.18     -1.89         6.96          none
MG, MN 5.88/7.32 (same W/L)      1.26    26.77     -1.81         1.45          none
MG, MN 5.88/3.66 x 2 in series   2.10    29.00     -1.48         4.85          none
V_CM 0.85 V                      2.61    29.60     -1.86         5.84          none
================================ ======= ========= ============= ============= ================

The chosen point
----------------

Trial 755 is drawn: MW 3.66/2.29 um x 2, MS 2.37/8.86 um x 3, MS3 7.68/2.52 um x 2, MB 5.11/1.69 um, MG and MN
2.94/3.66 um, V_CM 0.97 V, C1 one 3.6 um unit, C2 six 3.2 um units, MF2 and MF4 one 12/2 um finger, MF1 and MF3
two, and V_A0 2 mV. MT and the output mirror are unchanged. The OTA takes 5,662 um2, the follower-integrator
9,872 um2 with its load array beside the sinks (design review P1), and the section 24,741 um2 (area figures of
``signoff run signoff/poisefilter.toml`` at commit b470e35).

The widening at tt on the schematic is 1.768 (vl_small_v 1.655 V with MB1 and MB2, 0.936 V without, from
sizing.bump_widening on views/wlr_ota.spice at commit 01ba7d9, as tests/test_sizing_widening.py runs it), or 1.59 in
the tanh fit (1.459 V and 0.920 V). tests/test_sizing_widening.py compares it with the ratio of g_m at the fitted
crossing from an .ac point without and with the pair, within 3 %. tests/test_section_swing.py compares the section
bench's V1 extremes with a 30 ms run at the same bias and tone, within 20 mV.

``signoff run signoff/poisefilter.toml`` at commit b470e35 (trial 755 with the follower-integrator's load array moved
beside the sinks, design review P1), extracted netlists, nine corners:

=================== =================== ================== ======================================
Row                 Least               Greatest           Status
=================== =================== ================== ======================================
linear_range        1.298 V (ff_cold)   1.713 V (ss_hot)   met
noise               0.449 mV            0.622 mV           met
thd                 0.379 %             0.861 % (ss_cold)  met
supply_current      25.78 nA (ff_cold)  36.71 nA (ss_hot)  missed at all nine corners
compression         6.34 dB (ff_cold)   8.04 dB (ss_cold)  met
stability (Q)       2.45 (ff)           3.05 (ss_cold)     met
startup             2.98 ms             4.01 ms            met
tuning_low, _high                                          no counted point at six corners, one point
                                                           at tt_hot, ss_hot and ff_hot
=================== =================== ================== ======================================

Before the study the thd and compression rows were missed (1.142 % at ss_cold, 0.18 dB at tt_cold) and the supply
row at four corners (19.93 nA to 32.22 nA). Among the stretch rows the offset sigma went from 18.7 mV to 47.9 mV
with MG and MN at 10.8 um2 of gate each where they had 124 um2, and the section's THD at its peak reads 1.98 % to 3.87 %.

Q at trial 755 rests on the extracted load. On the schematic netlist, which has neither wiring nor drain areas, the
section bench reads Q of 24.3 at tt, and the drawn section takes 24.4 ms to settle in the startup bench (listed misses
in tests/test_startup_bench.py, with the run at commit 81924fa). The wiring and junctions on V1 and VOUT make the two
time constants unequal, which lowers Q to 2.67 in the extracted section. The study judged every trial on its extracted
netlist for this reason, but a layout change that moves that load moves Q as well, and the margin to an oscillating
section is not known. The study also ran the follower-integrator with Magic's lumped p+ tap area on OUT (design review
P1), which a later layout change moved onto MVSS, so its fi figures at tt carried about 0.2 pF more on OUT than the
drawn cell has.

The locked crossings (``signoff sim signoff/crossings.toml BENCH`` for dc, fi, section, tuning and startup at
commit 01ba7d9, and fi again at commit b470e35 after the follower's layout change, extracted):

==================== ================================================= =============================================
Row                  Figures                                           Status
==================== ================================================= =============================================
linear_range         1.318 V to 1.458 V                                met
noise                0.447 mV to 0.618 mV                              met
thd                  0.378 % to 1.777 % (ss_cold_1v4)                  missed at ss, -20 C on 1.4 V
supply_current       25.84 nA to 32.76 nA (ff_hot_high_passives)       missed at all five
compression          6.96 dB to 8.31 dB                                met
stability (Q)        2.29 to 2.81                                      met
startup              2.90 ms to 3.57 ms                                met
tuning_low, _high    no value at three of five crossings               missed
==================== ================================================= =============================================

The THD miss at 1.4 V comes from V_CM: 0.97 V leaves the stack MT, MS and MW less headroom at 1.4 V and -20 C than
at 1.5 V, where ss_cold reads 0.861 %. The lower V_CM that the 1.4 V crossing wants costs THD at 1.5 V (the study
put every trial of the ten best at 0.95 V to 1.00 V).

What stays open
---------------

supply_current, tuning_low and tuning_high stay on the pending list. Their best figures and the attempts on them:

============== ============================================ ===================================================
Row            Best figure                                  Attempts
============== ============================================ ===================================================
supply_current 19.93 nA to 32.22 nA before the study        1. the drawn design before the study, missed at four
               (missed at four corners, widening 1.04);     corners; 2. the 240-trial run, 22.6 nA at tt with
               25.78 nA to 36.71 nA at trial 755 (missed    0.83 dB of compression (trial 84); 3. the committed
               at all nine, widening 1.77)                  run, none under 25.55 nA at tt in 725 section trials
tuning_low,    one counted point at tt_hot, ss_hot and      1. the drawn design before the study, no counted point
tuning_high    ff_hot at trial 755; 9.7 Hz to 236.9 Hz at   at three corners; 2. the committed run, which never
               five corners before the study                reached its tuning stage; 3. the MG and V_CM variants
                                                            of trial 755 above, DC gain -1.48 dB at best
============== ============================================ ===================================================

The analysis is in Conflicts: the widening that the plan asks for sets V_L, and with it I_B and the OTA's output
conductance relative to g_m, and no run found a size of MW, MS, MG, MB or MS3, a capacitor or a fuse that brings
the supply under 25 nA together with 6 dB of compression once the pair widens by 1.35. The next steps are outside
the study's variables: a core with less degeneration (V_L0 near 0.6 V), or a cascode on MN1 and MN2 for the DC gain.

After the study the fuse arms and OTA1's output sinks were cascoded, and the fuse went to three and five fingers at
V_A0 = 14 mV, so the section drawn today is no longer trial 755 as the study scored it (fuse section note, DC gain and
the cascodes). That change met tuning_low at all nine corners and left tuning_high at 1321 Hz to 6794 Hz and the supply
at 41.6 nA to 56.9 nA (``signoff run signoff/poisefilter.toml`` at commit d01a03e). The figures above are those of
trial 755 at commit b470e35.

Second run
==========

The second run is the last of three planned attempts on the supply and tuning rows (the first run and the floorplan
for node load are the other two). It runs the same trial code on the section that the DC gain work and the floorplan
left: cascoded fuse arms and output sinks, met3 feeds at each net's median stub, three and two MIM units, V_A0 of
7.25 mV. Its trial 0 is that drawn section. The plan's paragraphs on the linear range target, the supply current,
node load, Q from the drawn capacitors and sizing the section ("Fuse filter cells: architecture", Operating point
and budgets) set what changed.

What changed
------------

Variables. Every variable of the first run stays, with these changes:

========================== =========================== ==================================================
Variable                   Range                       Note
========================== =========================== ==================================================
w2/w1                      1.5 to 8, log scale         was 1.5 to 6; rho = (w2 + w1)/(w2 - w1) sets the fuse's
                                                       current per unit of g
g0                         1.0 to 3.2                  was 0.8 to 1.95; the drawn section's V_A0 is g0 of 2.65
MC1, MC3 W, L per finger   1 to 12 um, 0.5 to 4 um     fingers 1 to 4, the fuse cascodes
input dummy length         0.35 to 2 um                the dummies over MW's well, pfet_01v8_lvt's least L
C1, C2 arrays              adds 3 x 1                  the drawn C1; it stands last among the choices so that
                                                       the first run's table reads as it did
========================== =========================== ==================================================

V_A0 is rounded to 0.25 mV, where the first run rounded it to 1 mV, so that trial 0 draws the section's 7.25 mV.

Constraints. The widening of vl_small_v at tt on the schematic must lie between 1.35 and 1.6 (the first run had
only the floor). The fi bench at ss_cold also runs at the locked crossing ss_cold_1v4 (ss, 1.4 V, -20 C, high
passives, from the crossings' lock), and its THD must hold with the rows' 10 % of margin. At tt the section bench
also runs on the schematic netlist, and |Q schematic - Q extracted| / Q extracted must be at most 0.30. The tt stage
holds the section bench, the schematic's Q and the tuning bench together, so that every trial that reaches the
section bench at tt runs the tuning bench at tt whatever its supply figure, and the table records both.

Score. A trial that misses now scores its stages passed less m/(1 + m), where m is the stopping stage's total miss
(the sum of its missed constraints' slacks); the first run used the stage's worst slack. The tuning bench at tt gives
no counted point in many trials, a miss of the whole limit (slack -1.1) that would be the worst slack of every such
trial and leave the sampler nothing to climb on the supply and compression (tests/test_sizing_pick.py).

Pick. Of the feasible trials, the candidates are those within 0.05 of the largest least row margin. Each runs the
offset bench over 40 samples and the section bench over 80 samples at tt on its own layouts
(``signoff sim`` with the trial's V_CM and V_A0 on the decks' ``.param`` lines). A candidate is refused when its
mean of 1/Q less three sigma is under 0.2, when any of its 80 samples gives no Q (a latched or unstable sample is a
failed sample, never a Q), or when its offset run is missing or garbled (never a zero sigma). The pick is the kept
candidate with the least offset sigma, and the candidates' table records every one. tests/test_sizing_pick.py holds
the bounds, the band and the refusals.

Runs
----

The run as committed is ``python benches/studies/sizing.py --trials 400 --seed 25 --workers 7 --out
build/studies/sizing2 --table benches/studies/sizing_second_trials.csv`` at commit 72c034d, in 50 minutes on 7
workers of the 8-core machine, 230 core-minutes of ngspice (the sum of the table's ``core_s``). The wall time on 7
workers, 350 core-minutes, puts about 120 more on builds, extractions and workers waiting behind a trial still
running. Its trial table is benches/studies/sizing_second_trials.csv, written by the study. Two runs came before it,
and they are why the study writes its table after every trial, reads the schematic's Q from a deck stopped before
its tones, and asks six trials ahead a worker:

- A run of 480 trials at commit 154556c, stopped after 50, to write the table after every trial.
- A run of 400 trials at commit 1bcfd30, stopped after 117 in 47 minutes. With two asks a worker, one trial's
  schematic section bench (its tones at the schematic's higher Q, over 4 minutes) held back the asks behind it, and
  the load average stood at 1.1 on 7 workers.

Neither table is committed.

Result
------

No trial is feasible, and no trial misses the pending rows (supply_current, tuning_low, tuning_high) alone:

======================== ======
Stopped at               Trials
======================== ======
OTA area                 27
widening                 172 (109 under 1.35, 63 over 1.6)
fi at tt                 24 (thd)
section and tuning tt    172
failed                   5
======================== ======

The five failed trials are dc fits of the OTA without its bump pair that refused the sweep (I_out swings 0.37 to
0.43 of I_B across the window). Of the 166 trials with section figures at tt, the supply missed 22.5 nA in 165,
compression missed 6.6 dB in 155, the Q agreement missed in 104, tuning_high missed 11 kHz in 66 and V1 passed
VDD - 0.12 V in 47. The worst slack was compression in 101, the Q agreement in 28, tuning_high in 18, the supply in 17
and stability in 8 (``python benches/studies/sizing.py --from-table --table benches/studies/sizing_second_trials.csv``
reads the table back). The ten trials with the least total miss:

===== ========== ========= =========== ==== ======= ========== ======== ======== ===== ======= ======
Trial Total miss I_DD (nA) Compression Q    f_c max Q          Widening V_CM (V) w2/w1 V_A0    V1 max
                           (dB)             (Hz)    agreement                          (mV)    (V)
===== ========== ========= =========== ==== ======= ========== ======== ======== ===== ======= ======
290   1.061      22.71     0.29        1.39 26140   0.012      1.428    0.77     8     6.25    1.186
390   1.066      22.99     0.32        1.42 26490   0.001      1.400    0.78     8     6.25    1.209
280   1.066      24.19     0.61        1.64 15570   0.030      1.357    0.77     7     21.25   1.254
295   1.075      22.91     0.25        1.31 43000   0.025      1.520    0.78     7     5.75    1.174
356   1.077      22.36     0.14        1.17 44520   0.018      1.379    0.75     7     5.75    1.095
235   1.084      22.81     0.17        1.25 42660   0.027      1.486    0.75     8     3.75    1.118
287   1.087      22.76     0.14        1.21 43660   0.002      1.385    0.76     8     5.50    1.117
352   1.088      24.87     0.64        1.66 14800   0.031      1.402    0.76     7     20.50   1.251
394   1.092      23.02     0.17        1.26 42490   0.012      1.454    0.73     8     3.50    1.100
298   1.093      23.65     0.32        1.41 25860   0.032      1.415    0.78     8     5.25    1.204
===== ========== ========= =========== ==== ======= ========== ======== ======== ===== ======= ======

All figures are at tt, on each trial's extracted netlists but the widening and the schematic's Q. w2/w1 is the drawn
finger ratio (one w1 finger and seven or eight w2 fingers, two and fourteen in trials 280 and 352). Each of them
meets the supply and both tuning rows at tt and gives up compression: the sampler went where the supply and tuning
misses vanish and compression's stays at about one.

Conflicts
---------

Compression against the supply and against the top of the tuning range. Of the 166 trials with section figures,
11 compress by 6.6 dB or more. The least supply among them is 32.33 nA (trial 397) and the highest corner frequency
1369 Hz (trial 397), with their Q at 3.9 to 4.8. 12 trials draw 25 nA or less, and the most compression among them is
0.64 dB (trial 352); one draws under 22.5 nA (trial 356, 22.36 nA, 0.14 dB). 106 trials meet both tuning rows with
their margin at tt, and the most compression among them is 2.11 dB (trial 246). Compression needs a fuse gain near
its peak, which holds Q near 3 at the 1 kHz bias. The fuse's g against OTA1's g_m rises with the bias, as OTA2's MG
diodes leave weak inversion (fuse section note, Tuning), so the same g that compresses at 1 kHz takes Q past 5 before
10 kHz, and the tuning bench stops counting there. A large w2/w1 lowers rho and with it the fuse current, which is
how the ten best reach 22 nA to 25 nA, but the fuse's peak moves out to ln(w2/w1)/4 of V_L0 and its arms still
conduct at 200 mV rms, so it compresses little.

The Q agreement. 104 trials read a schematic Q more than 30 % away from the extracted one, mostly with few MIM units
against the wells and wiring that the schematic leaves out.

Variants of the drawn section
-----------------------------

Trial 0, the section drawn before the run, stopped at the widening's ceiling (1.768). The drawn section with MB alone
narrowed to 1.5 um widens by 1.592, and V_A0 then sets the trade between compression and the top of the tuning
range (``python benches/studies/sizing_variant.py 0 NAME '{"mb_width_um": 1.5, "g0": G}' --table
benches/studies/sizing_second_trials.csv --stages`` with the script as committed in 412e21e, the study's own stages at tt):

====== ======== ===== ========= ============= ======== =========================
g0     V_A0     Q     I_DD (nA) Compression   f_c max  Stopped at tt on
       (mV)                     (dB)          (Hz)
====== ======== ===== ========= ============= ======== =========================
2.646  7.25     2.75  36.24     5.54          6355     supply, compression, f_c
2.72   6.50     3.07  36.83     6.37          6373     supply, compression, f_c
2.76   6.25     3.20  37.02     6.68          6380     supply, f_c
2.78   6.00     3.34  37.22     7.00          3685     supply, f_c
2.80   5.75     3.49  37.42     7.35          3686     supply, f_c
2.86   5.25     3.85  37.82     8.10          2185     supply, f_c
3.05   3.75     6.13  39.26     11.68         454      stability, supply, f_c
====== ======== ===== ========= ============= ======== =========================

Every one of them misses the supply and the top of the tuning range, and from 2.76 to 2.86 nothing else at tt.
Their supply at tt, 36.2 nA to 39.3 nA, is under the drawn section's 43.2 nA (``signoff sim signoff/crossings.toml
section`` at commit 477ccc4), because the narrower widening takes only MT's share of the supply (Supply current in
the plan). At V_A0 of 5.75 mV to 6.25 mV the top of the tuning range at tt, 3686 Hz to 6380 Hz, also passes the drawn
section's 2856 Hz (the sign-off run at commit 4eb2469), with compression of 6.68 dB to 7.35 dB against its 7.59 dB.
No trial of the run came near this point, since the sampler traded compression away first.

The chosen point
----------------

No trial is feasible, and none misses the pending rows alone, so the candidates' offset and 80-sample runs had
nothing to run on, and no candidates' table was written. The drawn point is the variant of trial 0 with MB at 1.5 um
and g0 of 2.80 (V_A0 5.75 mV): it misses only the pending rows at tt, and of the variants that do so it has the most
compression, since the drawn section's compression falls by up to 0.91 times from tt to its least corner. 2.76 would
have given the top of the tuning range 6380 Hz at tt, but 6.68 dB of compression there is about 6.1 dB at the least
corner, and the locked crossing ff_hot_high_passives read 0.85 times tt before. Everything else is the section drawn
before the run. The follower-integrator's array moved from the end to the start of the OTA's shortest row, because
the narrower MB put Magic's lumped VSS tap area back on MB2's dummy, whose well is OUT (tests/test_fi_bench.py
caught it); the follower takes 7,572 um2, the OTA 3,865 um2 and the section 14,365 um2.

The widening at tt on the schematic is 1.592 (vl_small_v without the pair 0.936 V, from the study's stages above).
On the schematic at tt the section reads Q of 3.19, I_ref 2.775 nA and 26.07 nA of supply (``signoff sim
signoff/poisefilter.toml section --corner tt --schematic`` at commit 412e21e), against 3.49, 3.993 nA and 37.42 nA
extracted, so the Q agreement is 0.09 and the extracted I_ref 1.44 times the schematic's. The branch study on that
schematic run (``python benches/studies/supply_branches.py --bench build/pick/sch_tt``) puts 16.6 nA of the 26.1 nA in
the two fuse arms, with g = I_F/(rho a) of 2.42 at rho of 4.

``signoff run signoff/poisefilter.toml`` at commit 2882c99, extracted netlists, nine corners:

=================== =================== =================== ==========================================
Row                 Least               Greatest            Status
=================== =================== =================== ==========================================
linear_range        1.205 V (ss_cold)   1.524 V (ss_hot)    met
noise               0.462 mV            0.642 mV (ff_hot)   met
thd                 0.387 %             0.799 % (ss_cold)   met
supply_current      31.10 nA (ff_cold)  46.76 nA (ss_hot)   missed at all nine (36.16 to 53.75 before)
compression         6.63 dB (tt_cold)   8.00 dB (ff_hot)    met
tuning_low          9.1 Hz (ss)         79.0 Hz (ss_hot)    met
tuning_high         2286 Hz (ff)        6115 Hz (ss)        missed at all nine (2856 to 8117 before)
stability (Q)       3.04 (ss_cold)      3.72 (ff_hot)       met
startup             3.53 ms             4.37 ms (ff_hot)    met
=================== =================== =================== ==========================================

Compression is measured at the 1 kHz bias. At a fixed V_A0, Q falls with the bias and the compression with it, so a
section tuned below 1 kHz compresses by less than these figures. Lowering V_A raises Q there.

Among the stretch rows the offset sigma reads 50.0 mV (61.6 mV before), the section area 14,365 um2, the section's
THD at its peak 5.2 % to 7.1 % and its offset 11.4 mV to 37.4 mV, and two of the ten section_mismatch samples give
no figure.

The locked crossings (``signoff sim signoff/crossings.toml BENCH``, dc, section, tuning and startup at commit
412e21e, fi at commit 2882c99, extracted):

==================== ================================================= =============================================
Row                  Figures                                           Status
==================== ================================================= =============================================
linear_range         1.205 V to 1.341 V                                met
noise                0.460 mV to 0.639 mV                              met
thd                  0.384 % to 1.43 % (ss_cold_1v4)                   missed at ss, -20 C on 1.4 V
supply_current       29.75 nA to 43.06 nA (ff_hot_high_passives)       missed at all five
compression          6.38 dB (ff_hot_high_passives) to 9.22 dB         met
stability (Q)        3.01 to 3.74 (ss_cold_low_passives)               met
tuning_low           10.3 Hz to 40.0 Hz (ff_hot_1v4)                   met
tuning_high          1509 Hz (ss_cold_low_passives) to 5599 Hz         missed at all five
startup              3.25 ms to 4.24 ms                                met
==================== ================================================= =============================================

On the section before the run (at commit 477ccc4, not committed as a table) the same crossings read thd 1.575 % at
ss_cold_1v4 and supply 35.2 nA to 49.8 nA, with compression 6.45 dB to 9.09 dB. The crossings' misses are listed in
signoff/pending under unbuilt:study:corner_crossings.

80 samples at tt
----------------

``signoff sim signoff/poisefilter.toml section --corner tt --samples 80 -j 3 --out build/pick/mc80`` at commit
412e21e, extracted. 74 samples give a Q, from 1.69 to 9.42 (mean 3.52, sigma 1.20), and four of them pass Q of 5.
1/Q has a mean of 0.310 and a sigma of 0.085, so the mean less three sigma is 0.054, against the plan's 0.2 (0.098 on
the section before the run). Six samples (1, 9, 12, 19, 31 and 58) give no figure: the bench finds VOUT 3.4 dB to
14.2 dB below VIN at 1 Hz and refuses them as latched. The spread of g comes from the fuse devices against OTA2's MG
and the spread of r from MT and the MIM (Q from the drawn capacitors in the plan), and neither was a variable of the
run. The miss is listed with the crossings.

What stays open
---------------

supply_current and tuning_high stay on the pending list; tuning_low is met at all nine corners since the DC gain
cascodes, and stays met. Their best figures and the three attempts:

============== ============================================ ===================================================
Row            Best figure                                  Attempts
============== ============================================ ===================================================
supply_current 31.10 nA to 46.76 nA at the drawn variant    1. the first run, 25.78 nA to 36.71 nA at trial 755
               (25.78 nA to 36.71 nA at trial 755 before    with tuning unmet at six corners; 2. the floorplan
               the cascodes, which tuning_low needed)       for node load, 36.16 nA to 53.75 nA; 3. the second
                                                            run, none feasible in 400 trials, and its variant
tuning_high    2286 Hz to 6115 Hz at the drawn variant;     1. the first run, no counted point at six corners;
               6380 Hz at tt at V_A0 6.25 mV, with too      2. the DC gain cascodes and the floorplan, 2856 Hz
               little compression for the corners           to 8117 Hz; 3. the second run and its variants
============== ============================================ ===================================================

The conflict is compression against both. In the second run's 166 trials with section figures, the supply under
25 nA came with at most 0.64 dB of compression, and 6.6 dB of compression with at least 32.3 nA and at most 1369 Hz
at the top of the tuning range. Compression needs the fuse near its peak, which costs fuse current (16.6 nA of
26.1 nA on the schematic at the drawn point), and the same fuse gain takes Q past 5 as the bias rises. Closing the
supply needs the fuse's current per unit of g to fall without moving its peak out, or a g that does not rise with
the bias: neither is a size in the study's variables. The next step is in the section's structure, a fuse whose
gates follow OTA2's arm currents at a fixed current density over the tuning range.
