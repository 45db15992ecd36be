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
