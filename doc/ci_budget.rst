CI time budget
==============

CI must finish within 60 minutes on a machine that may have only two cores, so we count its work in core-minutes
against a budget of 90. Each step below was timed on two cores with ``taskset -c 0,1`` on an otherwise idle 8-core
machine, in a clone of the project at the commit that added this table. A step's core-minutes are its wall time times
two, which is what it would take on a 2-core CI machine.

=============================================== ============ ==============
Step                                            Wall (s)     Core-minutes
=============================================== ============ ==============
``python -m poisefilter.build`` (every cell)    0.4          0.01
``pytest`` (188 tests, the studies' tests too)  31           1.0
dc bench alone, nine corners, extracted         7.9          0.26
(``signoff sim signoff/poisefilter.toml dc``)
``signoff run signoff/poisefilter.toml``        12           0.40
whole ``.ci/run`` in a fresh clone, empty HOME  87           2.9
=============================================== ============ ==============

The whole run takes 2.9 of the 90 core-minutes. Most of ``.ci/run`` outside the rows above is the Python environment
that ``make`` installs. The dc bench is the only bench so far, and it is part of ``signoff run`` (its spec check took
13 s there on two cores). The studies among the bench studies are not run by CI, only their unit tests. Four tests
run ngspice: the dc fit against a probe of MT, the widening against eq. (4), the mirror copy against the dc sweep and
one V_CM point.

This table is renewed whenever a bench is added.
