The .dat files in this folder are synthetic dc sweeps written by make_cases.py, which is run again after any change to them.
compare.sp is the ngspice deck of the comparison test in tests/test_dc_compare.py.
