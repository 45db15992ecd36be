"""Write the synthetic dc sweeps in this folder that tests/test_dcfit.py reads."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vout)", "v(xdut.a1)", "v(xdut.a2)", "v(xdut.a3)", "v(xdut.m)", "iref")

VCM = 0.65
IREF = 3e-9
A1, A2, A3, M = 0.2, 0.45, 0.21, 0.3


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


def write(name, lines):
    header = " ".join(word.ljust(17) for word in COLUMNS)
    (FOLDER / name).write_text("\n".join([header, *lines]) + "\n")


def write_rows(name, data):
    write(name, [format_row(row) for row in data])


def tanh_curve(inp, vl, vos=0.0):
    # Round V_d so that a point placed at V_os gives exactly zero current.
    vd = np.round(inp - VCM, 6)
    return np.tanh((vd - vos) / vl)


def main():
    # known curve
    inp = grid(0.05, 1.25, 0.02)
    tanh = rows(inp, tanh_curve(inp, 0.8, -0.03))
    write_rows("tanh.dat", tanh)

    # swing bound
    inp = grid(0.4, 0.9, 0.0125)
    for name, half_swing in (("swing_049.dat", 0.245), ("swing_051.dat", 0.255)):
        write_rows(name, rows(inp, tanh_curve(inp, 0.25 / np.arctanh(half_swing))))

    # residual bound
    inp = grid(0.05, 1.25, 0.02)
    ripple = (-1.0) ** np.arange(len(inp))
    for name, amplitude in (("rms_049.dat", 0.0491), ("rms_051.dat", 0.0511)):
        write_rows(name, rows(inp, tanh_curve(inp, 0.5) + amplitude * ripple))

    # point count
    for name, count in (("points_19.dat", 19), ("points_20.dat", 20)):
        inp = np.round(np.linspace(0.15, 1.15, count), 6)
        write_rows(name, rows(inp, tanh_curve(inp, 0.5, 0.01)))

    # Points below balance hold A1 just past or just inside the forward limit, so only the
    # run from balance upward is kept when the limit is broken.
    inp = grid(0.07, 0.85, 0.02)
    for name, bias in (("window_past.dat", 0.2501), ("window_inside.dat", 0.2499)):
        a1 = np.where(np.arange(len(inp)) < 21, inp + bias, A1)
        write_rows(name, rows(inp, tanh_curve(inp, 0.4), a1))

    # extra rising crossing
    inp = grid(0.15, 1.15, 0.01)
    for name, first, level in (("crossing_spurious_low.dat", 46, 0.02), ("crossing_spurious_high.dat", 61, -0.02)):
        current = tanh_curve(inp, 0.5, 0.05)
        current[first:first + 2] = level
        write_rows(name, rows(inp, current))

    # no usable crossing
    inp = grid(0.15, 1.15, 0.02)
    write_rows("inverted.dat", rows(inp, -tanh_curve(inp, 0.5)))
    write_rows("no_crossing.dat", rows(inp, tanh_curve(inp, 0.5, -0.6) + 0.02))

    # unreadable files, each broken at file line 31
    lines = [format_row(row) for row in tanh[:40]]
    garbled = lines.copy()
    garbled[29] = garbled[29].replace("e-01", "e-0x1", 1)
    write("garbled.dat", garbled)
    short = lines.copy()
    short[29] = " ".join(f"{value:.10e}" for value in tanh[29][:8])
    write("short_row.dat", short)
    (FOLDER / "empty.dat").write_text("")


if __name__ == "__main__":
    main()
