# Follower phase cases

The .dat files in this folder are synthetic ac responses written by make_cases.py, which is run again after any
change to them. tests/test_follower_phase.py reads them as the ac.dat of the follower phase study. Each one has the
layout that ngspice wrdata gives with wr_singlescale and wr_vecnames (a header line `frequency mag ph`, then one row
a point) and runs from 1 Hz to 1 MHz at 200 points a decade, as `ac dec 200 1 1meg` does. Magnitudes are linear and
phases are in degrees.

| File | Response | Expected |
|------|----------|----------|
| one_pole_500hz.dat | one pole at 500 Hz | f_3db 500 Hz, no excess phase |
| two_poles_500hz_5khz.dat | poles at 500 Hz and 5 kHz | f_3db 495.1 Hz, excess phase 5.37 degrees |
| peaking_q2_1khz.dat | complex poles at 1 kHz with Q = 2 | peaking 6.30 dB |
| falls_2p9db.dat | flat to 100 kHz, then 2.9 dB down at 1 MHz | refused, never 3 dB down |
| falls_3p1db.dat | flat to 100 kHz, then 3.1 dB down at 1 MHz | f_3db 935.6 kHz |
| down_at_first_point.dat | one pole at 0.5 Hz, already 7 dB down at 1 Hz | refused |
| garbled.dat | a value on file line 31 is not a number | refused |
| short_row.dat | file line 31 holds 2 columns | refused |
| falling_frequency.dat | the frequency on file line 31 falls back | refused |
| zero_magnitude.dat | a zero magnitude on file line 31 | refused |
| wrong_header.dat | header `frequency ph mag` | refused |
| empty.dat | empty file | refused |

The first 60 points of the one-pole response are the base of every broken file. A missing file is tested on a path
in the test's own temporary folder.
