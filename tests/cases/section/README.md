# Section bench cases

The folders here hold synthetic records of the section bench, written by make_cases.py, which is run again after
any change to them. Each has the seven files that benches/section.sp writes (section_10mv_0.dat to
section_200mv_2.dat and section_thd.dat), with the layout that ngspice wrdata gives with wr_singlescale and
wr_vecnames (`time v(vin) v(vout) frequency_hz`). Each record holds 2.02 periods at 110 points a period, and the
output lags the drive by 0.7 rad. tests/test_section_post.py reads them and makes its broken inputs from copies of
`rising` in its own temporary folder, one edit each.

| Folder | Tones | Gains at 10 mV rms | Gains at 200 mV rms | Expected |
|---|---|---|---|---|
| rising | 300, 605, 910 Hz | 0, 3, 7 dB | 0, 0.5, 0.8 dB | peak_10mv_db 7, peak_200mv_db 0.8, gain_drop_db 6.2, thd_pct 2 |
| falling | 300, 605, 910 Hz | 7, 3, 0 dB | 0.8, 0.5, 0 dB | the same figures, peaks on the first tone |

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
