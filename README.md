# poisefilter-cells

SKY130 layout primitives drawn in Python with klayout.db, and the blocks built from them: the wide-linear-range
subthreshold OTA, the follower-integrator with its 1 pF MIM array and the fuse second-order gm-C section of the
cochlea paper ("An Analog VLSI Cochlea with New Transconductance Amplifiers and Nonlinear Gain Control"), at 1.5 V
on nfet_01v8_lvt and pfet_01v8_lvt. The bias tilt line, the band-gap current source and the eight-section tile come
later.

## Commands

    make          # Python environment, the package, every layout, netlist and pin list in build/
    make test     # rings-and-wells check, unit tests, then signoff run signoff/poisefilter.toml, then prints signoff/pending

## Tools

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout and the sign-off command
`signoff`, which runs the kit's DRC, extraction, LVS and our testbenches over the specification's corners. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list in
`signoff/pending`. Python packages come from PyPI (numpy, scipy, sympy, optuna, klayout, pytest), all served under
their own names, so no substitute is used.

## Layout

| Path | Contents |
|---|---|
| poisefilter/ | technology table, device code, primitives, blocks, view writer, dc fit, rings-and-wells check, the sizing study's trial runs |
| params/ | sizes of each block, and the primitives' three parameter sets |
| benches/ | ngspice decks and post scripts, and benches/studies/ for the studies outside sign-off, among them the sizing study and its trial table |
| signoff/ | sign-off configuration (poisefilter.toml, which CI runs, and crossings.toml for the specification's crossings, run by hand with `signoff sim`), the locked limits and the pending list |
| views/ | committed SPICE subcircuits and pin lists, written by `poisefilter.build` |
| tests/ | unit tests, tests/cases/ for our own inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for the planted patches |
| doc/ | design notes for the primitives, the OTA, the follower-integrator, the fuse section and the sizing study, the design review table and the CI budget |
