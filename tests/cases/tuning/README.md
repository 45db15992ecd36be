# Tuning bench cases

Each folder here stands in for a run folder of the tuning bench and is read by tests/test_tuning_post.py. The
folders and their files are synthetic and written by make_cases.py, which is run again after any change to them.
A folder holds tuning_0.dat, tuning_1.dat and so on, one for each I_ref point, in the layout that ngspice wrdata
gives with wr_singlescale and wr_vecnames: a header line `frequency mag ph iref vt`, then one row for each point of
`ac dec 20 0.1 1meg`, from 0.1 Hz to 1 MHz. Magnitudes are linear, phases are unwrapped and in degrees, and iref
and vt are constant down their columns.

The responses are second-order low-passes H = G / (1 + s/(Q w0) + (s/w0)^2). The phase of H crosses -90 degrees
exactly at f0, where |H| = G Q. Unless listed otherwise, G is 0 dB, I_ref is 3 nA, VT is 1.1 V and the supply
is 1.5 V. A point counts when it has a crossing, its DC gain is within 1 dB of unity, Q is 5 at most, the phase leads by no more than 45 degrees
below the crossing and VT lies between 0 and the supply. The range is the run of consecutive counted points, in order of I_ref, around the
counted point nearest 1 kHz.

| File | Response | Expected |
|------|----------|----------|
| q_4p99 | f0 1 kHz, Q 4.99 | counts, f_c 1 kHz and Q 4.99 |
| q_5p01 | f0 1 kHz, Q 5.01 | not counted, Q above 5 |
| q_1_1300hz | f0 1.3 kHz, Q 1, between sweep points | counts, f_c 1300 Hz within 0.5 % and Q 1 within 1 % |
| gain_minus_0p99db | f0 1 kHz, Q 1, G -0.99 dB | counts |
| gain_minus_1p01db | f0 1 kHz, Q 1, G -1.01 dB | not counted |
| gain_plus_1p01db | f0 1 kHz, Q 1, G +1.01 dB | not counted |
| vt_below_zero | f0 1 kHz, Q 1, VT -1 mV | not counted |
| vt_above_supply | f0 1 kHz, Q 1, VT 1.501 V | not counted |
| unstable | poles at 1 kHz in the right half-plane, Q 2, phase rising to +180 degrees | not counted, no crossing |
| unstable_falling | the unstable response with four more poles at 30 kHz, so that its phase leads by 148 degrees and then falls through -90 degrees at 72 kHz | not counted, phase lead above 45 degrees |
| lead_43deg | f0 1 kHz, Q 0.5, with a lead network of 43 degrees at its peak (zero at 1 Hz, pole at 5.29 Hz) | counts |
| lead_47deg | the same with 47 degrees (pole at 6.44 Hz) | not counted, phase lead above 45 degrees |
| q_5p5_between_points | f0 1059 Hz, halfway between two sweep points, Q 5.5 | not counted, but Q reads 4.65 (a known miss) |
| sweep_rising | seven points, f_c rising with k (see below) | f_c from 100 Hz to 10 kHz, 4 points counted |
| sweep_falling | the files of sweep_rising in reverse order | the same as sweep_rising |
| split_sweep | six points, f0 50 Hz, 300 Hz, 900 Hz, 4 kHz, 12 kHz and 40 kHz, Q 1, with -1.5 dB at 300 Hz and -1.2 dB at 12 kHz | f_c from 900 Hz to 4 kHz, 2 points in the run around 1 kHz |
| none_counted | f0 0.5, 1 and 2 kHz, Q 1, G -1.2 dB, I_ref 1.5, 3 and 6 nA | refused, no point counts |
| gap | tuning_0.dat and tuning_2.dat | refused, tuning_1.dat missing |
| garbled | a value on file line 31 is not a number | refused |
| short_row | file line 31 holds 4 columns | refused |
| nan_value | the phase on file line 31 is nan | refused |
| falling_frequency | the frequency on file line 31 falls back | refused |
| iref_changes | iref on file line 31 is 1 % higher | refused |
| wrong_header | header `frequency ph mag iref vt` | refused |
| one_row | header and a single row | refused |
| empty | empty tuning_0.dat | refused |

The broken files hold the first 60 points of the 1 kHz, Q 1 response. A run folder without any file and a missing
run folder are built in the test's own temporary folder, because git keeps no empty folder.

The points of sweep_rising, with I_ref rising from 30 pA at two points a decade, are as follows.

| File | f0 | Q | G | VT | Counted |
|------|----|---|---|----|---------|
| tuning_0.dat | 50 Hz | 0.3 | -3 dB | 1.3 V | no, DC gain |
| tuning_1.dat | 100 Hz | 0.8 | -0.5 dB | 1.25 V | yes |
| tuning_2.dat | 700 Hz | 1.0 | -0.4 dB | 1.15 V | yes |
| tuning_3.dat | 3 kHz | 1.3 | -0.4 dB | 1.0 V | yes |
| tuning_4.dat | 10 kHz | 1.8 | -0.6 dB | 0.85 V | yes |
| tuning_5.dat | 31.62 kHz | 6.0 | -0.8 dB | 0.6 V | no, Q |
| tuning_6.dat | 60 kHz | 2.0 | -0.9 dB | -20 mV | no, VT |

Q is read as |H| at the crossing, interpolated linearly in log f between two sweep points 12 % apart. This reads
low near a sharp peak. The error is within 0.5 % for Q up to 1 but reaches 2.4 % at Q 2 and 13 % at Q 5 when f0
falls halfway between two points, which is why q_5p5_between_points counts. The Q limit cases therefore put f0
on a sweep point, where the reading is exact.
