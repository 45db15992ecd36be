CI time budget
==============

CI must finish within 60 minutes on a machine that may have only two cores, so we count its work in core-minutes
against a budget of 90. Each step below was timed on two cores with ``taskset -c 0,1``, ``taskset -c 2,3`` or
``taskset -c 4,5`` on an 8-core machine. A step's core-minutes are its wall time times two, which is what it would take
on a 2-core CI machine. The rows marked 9c5939a were timed at that commit, with the cascoded fuse section, the whole
run in a fresh clone with an empty HOME and the section, tuning and startup benches alone beside it on other cores.
The rows marked 6dede50, 220baf1 and d8e8e93 are older and were not timed again, since those steps did not change.

=============================================== ============ ============== ==========
Step                                            Wall (s)     Core-minutes   Commit
=============================================== ============ ============== ==========
``make`` (Python environment and every cell)    22.0         0.73           220baf1
``python -m poisefilter.build`` (every cell)    0.7          0.02           220baf1
``make rings`` (six cells)                      2.3          0.08           d8e8e93
``pytest`` (927 tests, the studies' tests too)  214.7        7.2            9c5939a
drc, lvs, pex and rebuilt, 24 cells             15.6         0.52           d8e8e93
faults, three entries                           19.1         0.64           d8e8e93
dc bench alone, nine corners, extracted         11.8         0.39           6dede50
offset bench alone, 40 samples at tt            8.5          0.28           6dede50
fi bench alone, nine corners, extracted         17.4         0.58           6dede50
range bench alone, tt, extracted                20.4         0.68           6dede50
section bench alone, nine corners, 10 samples   418          13.9           9c5939a
tuning bench alone, nine corners, extracted     98           3.3            9c5939a
startup bench alone, nine corners, extracted    100          3.3            9c5939a
whole ``.ci/run`` in a fresh clone, empty HOME  828          27.6           9c5939a
the same on eight cores, CPU time               464          27.9           03060c0
the same on eight cores, CPU time               614          36.0           434d7ea
=============================================== ============ ============== ==========

The floorplan for node load was not timed on two cores. Its whole run in a fresh clone with an empty HOME took 464 s
on eight cores at commit 03060c0, and the row gives its user and system CPU time from ``time`` (27.4 and 0.5
minutes), which is what two cores would have to carry, within the 90 core-minutes. After the second sizing run the
same run took 614 s at commit 434d7ea, 35.3 minutes of user and 0.6 of system CPU time, with 40 more tests (1026
passed and 6 listed misses).

The benches run alone with ``signoff sim signoff/poisefilter.toml BENCH`` (``--samples 40`` for the offset bench), and
each of them is also part of ``signoff run``, whose spec check took 564 s of the whole run on two cores at 9c5939a.
The drc, lvs, pex, rebuilt and faults rows are ``signoff run signoff/poisefilter.toml --only`` with those checks. The
whole run takes 27.6 of the 90 core-minutes, against 17.8 before the cascodes. The benches alone ran beside the whole
run, so both shared the machine's memory and caches, and their times are a little high. The section bench is still
the largest part: each of its 19 runs searches its bias once and then runs seven sines of 8 ms and more, and the 10 mismatch samples of the
section_mismatch stretch row run the whole bench. Each fault rebuilds only the OTA and runs only the check that it
targets. The studies among the bench studies are not run by CI, only their unit tests, and neither is the sizing
study (about 385 core-minutes for the first run's 800 trials and 350 for the second run's 400, sizing note) or ``signoff/crossings.toml``. Among the tests,
those that run ngspice or ``signoff extract`` are the dc fit against a probe of MT, the widening against eq. (4) and
against an .ac ratio of g_m, the mirror copy against the dc sweep, one V_CM point, the MP share of the mismatch study
against a gate step, the follower phase measurement against an RC low-pass, the fi bench against an RC and against
eq. (5) by hand, the THD post script on an RC with a known cubic, the noise split, the offset bench against the
open-loop crossing, the place of Magic's lumped tap area, the section bench against the supply budget by hand, an
unstable section planted by V_A0, the GMIN comparison and stand-ins for its latch and phase-lead checks, V1's swing
against a 30 ms run, the startup bench on stand-ins and on the section, the tuning sweep, the fuse tracking study,
the well leakage against the kit's diode, and the DC gain study against the section bench, a .dc sweep and a copy
of the section with its arm cascodes closed.

This table is renewed whenever a bench is added.
