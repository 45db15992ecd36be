The .dat files in this folder are synthetic run-folder files of the V_CM study (dc sweep, well currents and follower
operating point), written by make_cases.py, which is run again after any change to them.
