CI time budget
==============

CI must finish within 60 minutes on a machine that may have only two cores, so we count its work in core-minutes
against a budget of 90. Each step below was timed on two cores with ``taskset -c 0,1`` on an 8-core machine, in a
fresh clone of the project at the commit that last renewed this table (the follower-integrator work). A step's
core-minutes are its wall time times two, which is what it would take on a 2-core CI machine.

=============================================== ============ ==============
Step                                            Wall (s)     Core-minutes
=============================================== ============ ==============
``python -m poisefilter.build`` (every cell)    0.8          0.03
``pytest`` (538 tests, the studies' tests too)  61           2.0
dc bench alone, nine corners, extracted         10.5         0.35
offset bench alone, 40 samples at tt            8.7          0.29
fi bench alone, nine corners, extracted         15.4         0.51
range bench alone, tt, extracted                19.9         0.66
``signoff run signoff/poisefilter.toml``        61           2.0
whole ``.ci/run`` in a fresh clone, empty HOME  160          5.3
=============================================== ============ ==============

The benches run alone with ``signoff sim signoff/poisefilter.toml BENCH`` (``--samples 40`` for the offset bench), and
each of them is also part of ``signoff run``, whose spec check took 54 s of the whole run on two cores. The whole run
takes 5.3 of the 90 core-minutes. Most of ``.ci/run`` outside the rows above is the Python environment that ``make``
installs. The studies among the bench studies are not run by CI, only their unit tests. Seventeen test functions run
ngspice, and one runs ``signoff extract``: the dc fit against a probe of MT, the widening against eq. (4), the mirror
copy against the dc sweep, one V_CM point, the MP share of the mismatch study against a gate step (20 seeds, and 20
more for the listed miss against the weak-inversion hand value), the follower phase measurement against an RC
low-pass, the fi bench against an RC and against eq. (5) by hand with its corner checked by an ac sweep, the THD post
script on an RC with a known cubic, the noise split against the fi bench and against a resistor, the offset bench
against the open-loop crossing, and the place of Magic's lumped tap area in the extracted OTA and follower-integrator.

This table is renewed whenever a bench is added.
