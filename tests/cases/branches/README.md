fuse_section_drawn.spice is views/fuse_section.spice as drawn after the second sizing run (MB 1.5 um, V_A0 5.75 mV),
the netlist that the fuse section note's supply table was read on. section_tt.txt holds the figure lines of the section bench on
that netlist (`signoff sim signoff/poisefilter.toml section --corner tt --schematic --samples 0 -j 1 --out
build/pick/sch_tt`, lines 207 to 216 of spec/section/tt/run.log). op_tt.dat is the study's own .op output for that
netlist at that I_ref, copied from build/pick/branches_tt/op/branches.dat after
`python benches/studies/supply_branches.py --bench build/pick/sch_tt --out build/pick/branches_tt`. A change of the
section or of the section bench's V_A0 needs all three written again.

compact_section.spice is written by hand: the section with one instance a device. missing_mq.spice, garbled_line.spice
and no_ends.spice are copies of it with MQ taken out, with a net and the model lost from OTA2's MP2, and cut short
after MQ. section_no_crossing.txt has the message of a bench run that found no crossing. op_missing_column.dat,
op_not_a_number.dat and op_two_rows.dat are written from op_tt.dat by make_cases.py, which is run again after any
change to them.
