The .txt files in this folder are terms files of the DC gain study, read by poisefilter.dcgain. All but
uncascoded.txt are synthetic and written by make_cases.py, which is run again after any change to them.
uncascoded.txt is the study's own output for the section without arm cascodes (views/fuse_section.spice as of
commit 01ba7d9), copied from build/studies/dc_gain/uncascoded/fuse/terms.txt after
`python benches/studies/dc_gain.py --out build/studies/dc_gain/uncascoded`.
uncascoded_section.spice is that same netlist, the section before the arm cascodes, written out with
`git show 01ba7d9:views/fuse_section.spice`; the splice tests read it.
