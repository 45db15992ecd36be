CI time budget
==============

CI must finish within 60 minutes on a machine that may have only two cores, so we count its work in core-minutes
against a budget of 90. Each step below was timed on two cores with ``taskset -c 0,1`` or ``taskset -c 2,3`` on an
8-core machine. A step's core-minutes are its wall time times two, which is what it would take on a 2-core CI
machine. The rows marked 220baf1 were timed in a fresh clone at that commit of the fuse section work, and the benches
have not changed since. The other rows were timed at commit d8e8e93 of the primitives work (three parameter sets, the
rings-and-wells check and the layout faults), the whole run in a fresh clone with an empty HOME.

=============================================== ============ ============== ==========
Step                                            Wall (s)     Core-minutes   Commit
=============================================== ============ ============== ==========
``make`` (Python environment and every cell)    22.0         0.73           220baf1
``python -m poisefilter.build`` (every cell)    0.7          0.02           220baf1
``make rings`` (six cells)                      2.3          0.08           d8e8e93
``pytest`` (823 tests, the studies' tests too)  94.4         3.1            d8e8e93
drc, lvs, pex and rebuilt, 24 cells             15.6         0.52           d8e8e93
faults, three entries                           19.1         0.64           d8e8e93
dc bench alone, nine corners, extracted         6.9          0.23           220baf1
offset bench alone, 40 samples at tt            6.5          0.22           220baf1
fi bench alone, nine corners, extracted         10.7         0.36           220baf1
range bench alone, tt, extracted                14.0         0.47           220baf1
section bench alone, nine corners, 10 samples   379          12.6           220baf1
tuning bench alone, nine corners, extracted     57.6         1.9            220baf1
startup bench alone, nine corners, extracted    89.3         3.0            220baf1
whole ``.ci/run`` in a fresh clone, empty HOME  708          23.6           d8e8e93
=============================================== ============ ============== ==========

The benches run alone with ``signoff sim signoff/poisefilter.toml BENCH`` (``--samples 40`` for the offset bench), and
each of them is also part of ``signoff run``, whose spec check took 575 s of the whole run on two cores. The drc,
lvs, pex, rebuilt and faults rows are ``signoff run signoff/poisefilter.toml --only`` with those checks. The whole run
takes 23.6 of the 90 core-minutes. The section bench is most of it: each of its 19 runs searches its bias once
and then runs seven sines of 8 ms and more, and the 10 mismatch samples of the section_mismatch stretch row run the
whole bench. Each fault rebuilds only the OTA and runs only the check that it targets. The studies among the bench
studies are not run by CI, only their unit tests. 34 test functions run
ngspice or ``signoff extract``: the dc fit against a probe of MT, the widening against eq. (4), the mirror copy
against the dc sweep, one V_CM point, the MP share of the mismatch study against a gate step (20 seeds, and 20 more
for the listed miss against the weak-inversion hand value), the follower phase measurement against an RC low-pass,
the fi bench against an RC and against eq. (5) by hand with its corner checked by an ac sweep, the THD post script on
an RC with a known cubic, the noise split against the fi bench and against a resistor, the offset bench against the
open-loop crossing, the place of Magic's lumped tap area in the extracted OTA, follower-integrator and fuse section,
the section bench against the supply budget by hand, V_A0 = 0, the GMIN comparison and stand-ins for its latch and
phase-lead checks, V1's swing in the section bench against a 30 ms run, the startup bench on stand-ins and on the
section, the tuning sweep on the section, the fuse tracking study at MG's own length and the well leakage against the
kit's diode. The V1 swing test came after the pytest row was timed: alone it takes 89 s of wall time on one thread,
about 3 core-minutes by the rule above, and the table is to be renewed with it.

This table is renewed whenever a bench is added.
