# Mismatch share cases

The .dat files in this folder are synthetic dc sweeps written by make_cases.py, which is run again after any change
to them. tests/test_mismatch_share.py reads them as the dc.dat of one sample of the mismatch share study. Every sweep
runs V_d from -500 mV to 500 mV in 10 mV steps at V_CM = 0.7 V and I_B = 3 nA, with a tanh of V_L = 0.9 V unless
the table says otherwise.

| File | Sweep | Expected |
|------|-------|----------|
| tanh_23mv.dat | rising crossing at 23 mV | 23 mV |
| crossings_low_near.dat | rising crossings at -20 mV and near 52 mV | -20 mV |
| crossings_high_near.dat | rising crossings near -77 mV and at 20 mV | 20 mV |
| crossing_inside.dat | window ends at 100 mV, crossing at 95 mV | 95 mV |
| crossing_past.dat | window ends at 100 mV, crossing at 105 mV | refused |
| inverted.dat | falling crossing only | refused |
| balance_forward.dat | A1 forward biased by 260 mV at every point | refused |
| garbled.dat | a value on file line 31 is not a number | refused |
| short_row.dat | file line 31 holds 8 columns | refused |
| old_header.dat | header and rows without the iref column | refused |
| empty.dat | empty file | refused |

A missing file is tested on a path in the test's own temporary folder.
