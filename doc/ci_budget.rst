CI time budget
==============

CI must finish within 60 minutes on a machine that may have only two cores, so we count its work in core-minutes
against a budget of 90. Each step below was timed on two cores with ``taskset -c 0,1`` on an otherwise idle 8-core
machine, in a clone of the project at the commit that last renewed this table (the matching work). A step's core-minutes are its wall time times
two, which is what it would take on a 2-core CI machine.

=============================================== ============ ==============
Step                                            Wall (s)     Core-minutes
=============================================== ============ ==============
``python -m poisefilter.build`` (every cell)    0.5          0.02
``pytest`` (313 tests, the studies' tests too)  50           1.7
dc bench alone, nine corners, extracted         10.6         0.35
(``signoff sim signoff/poisefilter.toml dc``)
``signoff run signoff/poisefilter.toml``        15.6         0.52
whole ``.ci/run`` in a fresh clone, empty HOME  102          3.4
=============================================== ============ ==============

The whole run takes 3.4 of the 90 core-minutes. Most of ``.ci/run`` outside the rows above is the Python environment
that ``make`` installs. The dc bench is the only bench so far, and it is part of ``signoff run`` (its spec check took
15 s there on two cores). The studies among the bench studies are not run by CI, only their unit tests. Seven tests
run ngspice: the dc fit against a probe of MT, the widening against eq. (4), the mirror copy against the dc sweep, one
V_CM point, the MP share of the mismatch study against a gate step (20 seeds, and 20 more for the listed miss against
the weak-inversion hand value) and the follower phase measurement against an RC low-pass.

This table is renewed whenever a bench is added.
