# Section bench cases

The folders here hold synthetic records of the section bench, written by make_cases.py, which is run again after
any change to them. Each has the seven files that benches/section.sp writes (section_10mv_0.dat to
section_200mv_2.dat and section_thd.dat), with the layout that ngspice wrdata gives with wr_singlescale and
wr_vecnames (`time v(vin) v(vout) v(v1) frequency_hz`). Each record holds 2.02 periods at 110 points a period, and the
output lags the drive by 0.7 rad. V1 is a cosine of the drive's phase, so its crests and troughs fall on samples: at
10 mV rms and in the THD record it swings by the drive around 0.7 V, and at 200 mV rms by 0.3 V around a centre that
moves from tone to tone. tests/test_section_post.py reads them and makes its broken inputs from copies of `rising` in
its own temporary folder, one edit each.

| Folder | Tones | Gains at 10 mV rms | Gains at 200 mV rms | V1 centres at 200 mV rms | Expected |
|---|---|---|---|---|---|
| rising | 300, 605, 910 Hz | 0, 3, 7 dB | 0, 0.5, 0.8 dB | 0.66, 0.70, 0.74 V | peak_10mv_db 7, peak_200mv_db 0.8, gain_drop_db 6.2, thd_pct 2, v1_min_v 0.36 (first file), v1_max_v 1.04 (last file), vout_min_v 0.3899, vout_max_v 1.0101 (last file) |
| falling | 300, 605, 910 Hz | 7, 3, 0 dB | 0.8, 0.5, 0 dB | 0.74, 0.70, 0.66 V | the same figures, peaks and vout extremes on the first tone, v1_min_v in the last file and v1_max_v in the first |

VOUT's extremes at 200 mV rms lie 0.2 sqrt(2) 10^(0.8/20) = 0.31013 V either side of 0.7 V; its crests fall a quarter
of a step off the samples, which reads them 30 uV short.

The THD record is 100 mV rms at 910 Hz with a second harmonic of 2% of the fundamental at the output.

The hand-written stand-ins for the fuse_section subcircuit go through benches/section.sp in
tests/test_section_bench.py. Two buffered RC poles at 1 kHz put -90 degrees at 1 kHz at any I_ref, with |H| of half
the DC gain there.

| File | Circuit | Expected |
|---|---|---|
| buffered_rc_m2p9db.spice | two 1 kHz RC poles with a buffer of gain 0.716 (-2.9 dB) between them and a unity buffer on VOUT | figures printed, q_ss 0.358 |
| buffered_rc_m3p1db.spice | the same with a buffer of gain 0.700 (-3.1 dB) | refused as a latched operating point, no figure |
| phase_lead_43deg.spice | a lead network (zero at 1 Hz, pole at 5.29 Hz, its loss made up by a buffer) before the two poles | figures printed, 43 degrees of lead at most |
| phase_lead_47deg.spice | the same with its pole at 6.44 Hz | refused as unstable, no figure |

follower_30pa.sp runs the follower-integrator at 30 pA of I_ref, where its g_m is about 30 pS, and prints its gain at
0.01 Hz. tests/test_section_bench.py runs it at 30 pA and at 3 nA, each with ngspice's default GMIN and with 1e-15 S.
