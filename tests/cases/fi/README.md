# fi bench cases

Stand-ins for the follower_integrator subcircuit that tests/test_fi_bench.py runs through benches/fi.sp in place of
the drawn cell. Each is written by hand.

| File | Circuit | Expected |
|------|---------|----------|
| rc_follower.spice | 159.155 Mohm from IN to OUT, 1 pF from OUT to VSS: a 1 kHz corner at any I_ref | 64.3 uV of noise, 1.000 pF and 6.283 nS read back, phase -45 degrees |
| rc_follower_10khz.spice | 15.9155 Mohm and 1 pF: a 10 kHz corner | the search cannot reach -45 degrees at 1 kHz, the bench prints no figure and writes no transient |
