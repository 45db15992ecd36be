The run folders here hold synthetic sweeps written by make_cases.py, which is run again after any change to them.
good/sweep.dat follows eq. (4) at w = 2 with V_L = 0.8 V and a bump share of one third.
