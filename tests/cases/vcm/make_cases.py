"""Write the synthetic run-folder files in this folder that tests/test_vcm_study.py reads."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
DC_COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vout)", "v(xdut.a1)", "v(xdut.a2)", "v(xdut.a3)", "v(xdut.m)", "iref")
LEAK_COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vinp)", "i(vinn)")
FOLLOWER_COLUMNS = ("vdd", "v(fin)", "v(fout)", "i(vfin)")

VCM = 0.65
IREF = 3e-9
A1, A2, A3, M = 0.2, 0.45, 0.21, 0.3


def grid(low, high, step):
    return np.round(np.arange(round((high - low) / step) + 1) * step + low, 6)


def format_row(row):
    return " ".join(f"{value: .10e}" for value in row)


def write(name, columns, lines):
    header = " ".join(word.ljust(17) for word in columns)
    (FOLDER / name).write_text("\n".join([header, *lines]) + "\n")


def write_rows(name, columns, data):
    write(name, columns, [format_row(row) for row in data])


def dc_rows(inp, current):
    quiet = [np.full(len(inp), value) for value in (VCM, A1, A2, A3, M, IREF)]
    return np.column_stack([inp, inp, quiet[0], IREF * current, *quiet[1:]])


def leak_rows(inp, at_balance_inp, at_balance_inn):
    # Both currents move with V(INP), so a point other than balance gives other figures.
    slope = 20e-12 * (inp - VCM)
    return np.column_stack([inp, inp, np.full(len(inp), VCM), at_balance_inp + slope, at_balance_inn - slope])


def main():
    inp = grid(0.05, 1.25, 0.02)
    vd = np.round(inp - VCM, 6)
    write_rows("dc.dat", DC_COLUMNS, dc_rows(inp, np.tanh((vd + 0.03) / 0.8)))
    write_rows("dc_no_crossing.dat", DC_COLUMNS, dc_rows(inp, np.tanh((vd + 0.6) / 0.5) + 0.02))

    # i(V) is the current into the source, so -5 pA is 5 pA into the well
    leak = leak_rows(inp, -3e-12, -5e-12)
    write_rows("leak.dat", LEAK_COLUMNS, leak)
    write_rows("leak_inp_larger.dat", LEAK_COLUMNS, leak_rows(inp, 6e-12, -5e-12))
    write_rows("leak_other_sweep.dat", LEAK_COLUMNS, leak_rows(grid(0.05, 1.25, 0.01), -3e-12, -5e-12))

    # unreadable leakage files, broken at file line 31
    lines = [format_row(row) for row in leak]
    garbled = lines.copy()
    garbled[29] = garbled[29].replace("e-01", "e-0x1", 1)
    write("leak_garbled.dat", LEAK_COLUMNS, garbled)
    short = lines.copy()
    short[29] = " ".join(f"{value:.10e}" for value in leak[29][:4])
    write("leak_short_row.dat", LEAK_COLUMNS, short)
    write("leak_header.dat", LEAK_COLUMNS[:4] + ("i(vout)",), lines)
    (FOLDER / "leak_empty.dat").write_text("")

    row = [1.5, VCM, VCM + 0.0921, -4.2e-12]
    write_rows("follower.dat", FOLLOWER_COLUMNS, [row])
    write_rows("follower_two_rows.dat", FOLLOWER_COLUMNS, [row, row])
    write("follower_garbled.dat", FOLLOWER_COLUMNS, [format_row(row).replace("e-01", "e-0x1", 1)])


if __name__ == "__main__":
    main()
