# Noise split cases

The .txt files in this folder are synthetic ngspice output written by make_cases.py, which is run again after any
change to them. tests/test_noise_split.py reads them in place of the files of a noise split run.

## Noise summaries

These stand for noise_all.txt, which `print all` writes after `noise v(out) vin dec 20 1 1meg 1` in the fi bench.
Every line is `name = value` in V rms, the input-referred entries first. Each device has a total, a `.1overf` part,
an `.id` part and three zero parts, both as `inoise_total` and as `onoise_total` entries. The base set of devices is
listed below, all inside xdut except MR_0_0, which stands for the bench's bias copy.

| Instance | Total (uV rms) | 1overf (uV rms) | Group |
|----------|---------------:|----------------:|-------|
| MG1_0 | 130 | 10 | MG1 |
| MGN1_dummy_1 | 0.03 | 0 | dummies |
| MN10_0 | 50 | 2 | MN10 |
| MN1_0, MN1_1, MN1_2 | 160 each | 15 each | MN1 |
| MP1_0_0 to MP1_0_3 | 60 each | 9 each | MP1 |
| MP1_part0_dummy_0 | 0.02 | 0 | dummies |
| MVSS_dummy | 0.001 | 0 | dummies |
| MR_0_0 (bench) | 7 | 0.7 | MR (bench) |

| File | Content | Expected |
|------|---------|----------|
| split.txt | onoise_total is the root sum square of the devices | groups as above |
| squares_short_0p4.txt | device squares 0.4 % short of onoise_total squared | accepted |
| squares_short_0p6.txt | device squares 0.6 % short of onoise_total squared | refused |
| squares_over_0p4.txt | device squares 0.4 % over onoise_total squared | accepted |
| squares_over_0p6.txt | device squares 0.6 % over onoise_total squared | refused |
| garbled.txt | the value on file line 105 (total of MN1_1) is not a number | refused |
| no_value.txt | file line 105 holds a name only | refused |
| not_finite.txt | file line 105 holds nan | refused |
| twice.txt | the last line is repeated | refused |
| no_onoise_total.txt | no onoise_total line | refused |
| totals_only.txt | inoise_total and onoise_total only, as without the summary argument | refused |
| no_flicker.txt | MN1_1 has no output 1overf entry | refused |
| no_device_total.txt | MP1_0_2 has output parts but no output total | refused |
| no_suffix.txt | an extra device MN1 without a finger suffix | refused |
| three_suffixes.txt | an extra device MN1_0_0_0 | refused |
| dummy_lookalike.txt | an extra device MN1_dummyx | refused |
| nested.txt | an extra device one subcircuit deeper than xdut | refused |
| resistor.txt | an extra entry onoise_total_rload | refused |
| empty.txt | blank lines only | refused |

The extra devices carry 1 nV rms and onoise_total takes them in, so only the name is at fault.

## Printed figures

These stand for the deck.log of the same run, and go with split.txt. C is 1.0038 pF and V_L is 0.8673 V, so the
shares of split.txt add up to N = 0.799309.

| File | Content | Expected |
|------|---------|----------|
| figures.txt | c_pf, vl_v, vn_rms_mv and n_eff = 0.799309 | accepted |
| n_eff_low_0p4.txt | printed n_eff 0.4 % below the sum of shares | accepted |
| n_eff_low_0p6.txt | printed n_eff 0.6 % below the sum of shares | refused |
| n_eff_high_0p4.txt | printed n_eff 0.4 % above the sum of shares | accepted |
| n_eff_high_0p6.txt | printed n_eff 0.6 % above the sum of shares | refused |
| figures_no_vl.txt | no vl_v | refused |
| figures_no_corner.txt | the bench's message that it found no 1 kHz corner, no figures | refused, with the message |
| figures_garbled.txt | c_pf = 1.00x38 | refused |
| figures_zero_c.txt | c_pf = 0 | refused |
| figures_twice.txt | n_eff printed twice | refused |

## Single device

The spectra stand for spectrum.txt, the noise1 plot of the device deck at one point, in A/rtHz because H1 gives
1 V per A. device_1na.txt stands for its deck.log.

| File | Content | Expected |
|------|---------|----------|
| spectrum_nfet.txt | white part 2 x 2qI at 1 nA, 1overf part a tenth of it | shot ratio 2 |
| spectrum_resistor.txt | 4kT/R of 700 Mohm at 300.15 K, resistor names, zero 1overf | white part 4kT/R |
| spectrum_no_flicker.txt | no 1overf entry | refused |
| spectrum_10khz.txt | noise at 10 kHz | refused |
| spectrum_flicker_above.txt | 1overf part 1 % above the total | refused |
| device_1na.txt | drain_current 1.0001 nA, gate_source_v 0.1946 V | accepted at 1 nA |

A missing file is tested on a path in the test's own temporary folder.
