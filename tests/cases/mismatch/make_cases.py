"""Write the synthetic dc sweeps in this folder that tests/test_mismatch_share.py reads."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vout)", "v(xdut.a1)", "v(xdut.a2)", "v(xdut.a3)", "v(xdut.m)", "iref")

VCM = 0.7
IREF = 3e-9
VL = 0.9
A1, A2, A3, M = 0.2, 0.45, 0.21, 0.3
# A1 this far above V(INP) puts a point outside the fit window
FORWARD = 0.26


def grid(low, high, step):
    return np.round(np.arange(round((high - low) / step) + 1) * step + low, 6)


def rows(inp, current, a1=None):
    """Columns in the order of the wrdata line of the dc bench."""
    quiet = [np.full(len(inp), value) for value in (VCM, A1, A2, A3, M, IREF)]
    if a1 is not None:
        quiet[1] = a1
    return np.column_stack([inp, inp, quiet[0], IREF * current, *quiet[1:]])


def format_row(row):
    return " ".join(f"{value: .10e}" for value in row)


def write(name, lines, columns=COLUMNS):
    header = " ".join(word.ljust(17) for word in columns)
    (FOLDER / name).write_text("\n".join([header, *lines]) + "\n")


def write_rows(name, data):
    write(name, [format_row(row) for row in data])


def differential(inp):
    return np.round(inp - VCM, 6)


def tanh_curve(inp, vos):
    # Round V_d so that a point placed at V_os gives exactly zero current.
    return np.tanh((differential(inp) - vos) / VL)


def main():
    inp = grid(0.2, 1.2, 0.01)
    vd = differential(inp)

    # known offset
    tanh = rows(inp, tanh_curve(inp, 0.023))
    write_rows("tanh_23mv.dat", tanh)

    # A notch adds a second rising crossing farther from balance, on either side.
    current = tanh_curve(inp, -0.02)
    current[np.isin(vd, (0.04, 0.05))] = -0.02
    write_rows("crossings_low_near.dat", rows(inp, current))
    current = tanh_curve(inp, 0.02)
    current[np.isin(vd, (-0.07, -0.06))] = 0.02
    write_rows("crossings_high_near.dat", rows(inp, current))

    # Every point above V_d = 100 mV is outside the window, so a crossing between
    # 100 mV and 110 mV is past its edge.
    a1 = np.where(vd > 0.1, inp + FORWARD, A1)
    write_rows("crossing_inside.dat", rows(inp, tanh_curve(inp, 0.095), a1))
    write_rows("crossing_past.dat", rows(inp, tanh_curve(inp, 0.105), a1))

    # no usable crossing or window
    write_rows("inverted.dat", rows(inp, -tanh_curve(inp, 0.0)))
    write_rows("balance_forward.dat", rows(inp, tanh_curve(inp, 0.0), inp + FORWARD))

    # unreadable files, each broken at file line 31
    lines = [format_row(row) for row in tanh[:40]]
    garbled = lines.copy()
    garbled[29] = garbled[29].replace("e-01", "e-0x1", 1)
    write("garbled.dat", garbled)
    short = lines.copy()
    short[29] = format_row(tanh[29][:8])
    write("short_row.dat", short)
    write("old_header.dat", [format_row(row[:8]) for row in tanh[:40]], COLUMNS[:8])
    (FOLDER / "empty.dat").write_text("")


if __name__ == "__main__":
    main()
