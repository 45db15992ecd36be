"""Write the synthetic run folders of the tuning bench in this folder that tests/test_tuning_post.py reads."""

import shutil
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("frequency", "mag", "ph", "iref", "vt")

# ac dec 20 0.1 1meg
FREQUENCY = 10 ** (np.arange(141) / 20 - 1)

IREF_A = 3e-9
VT_V = 1.1


def format_row(row):
    return "".join(f"{value: .8e} " for value in row)


def write(path, lines, columns=COLUMNS):
    # the header spacing of ngspice wrdata with wr_vecnames
    header = "".join(f" {word:<15}" for word in columns)
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([header, *lines]) + "\n")
    print(f"wrote {path.relative_to(FOLDER)}")


def low_pass(f0_hz, q, gain_db=0.0, iref_a=IREF_A, vt_v=VT_V, unstable=False, lead_deg=0.0, poles_hz=()):
    """Rows of a second-order low-pass, with its poles in the right half-plane when unstable.

    lead_deg puts a lead network of that much phase at its peak between 1 Hz and a few Hz, with unity gain at DC,
    and poles_hz adds real poles."""
    s = 1j * FREQUENCY / f0_hz
    damping = -s / q if unstable else s / q
    transfer = 10 ** (gain_db / 20) / (1 + damping + s * s)
    if lead_deg:
        sine = np.sin(np.radians(lead_deg))
        ratio = (1 + sine) / (1 - sine)
        transfer = transfer * (1 + 1j * FREQUENCY) / (1 + 1j * FREQUENCY / ratio)
    for pole in poles_hz:
        transfer = transfer / (1 + 1j * FREQUENCY / pole)
    count = len(FREQUENCY)
    return np.column_stack([FREQUENCY, np.abs(transfer), np.degrees(np.unwrap(np.angle(transfer))),
                            np.full(count, iref_a), np.full(count, vt_v)])


def write_folder(name, points):
    """One run folder, with tuning_<k>.dat holding points[k] or, for a dict, points[k] under its own k."""
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    numbered = points if isinstance(points, dict) else dict(enumerate(points))
    for k, data in numbered.items():
        write(folder / f"tuning_{k}.dat", [format_row(row) for row in data])
    return folder


def write_lines(name, lines, columns=COLUMNS):
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    write(folder / "tuning_0.dat", lines, columns)


def counting_cases():
    # f0 of 1 kHz lies on a sweep point, so the crossing and Q read back exactly
    write_folder("q_4p99", [low_pass(1e3, 4.99)])
    write_folder("q_5p01", [low_pass(1e3, 5.01)])
    write_folder("q_1_1300hz", [low_pass(1.3e3, 1.0)])
    write_folder("gain_minus_0p99db", [low_pass(1e3, 1.0, gain_db=-0.99)])
    write_folder("gain_minus_1p01db", [low_pass(1e3, 1.0, gain_db=-1.01)])
    write_folder("gain_plus_1p01db", [low_pass(1e3, 1.0, gain_db=1.01)])
    write_folder("vt_below_zero", [low_pass(1e3, 1.0, vt_v=-0.001)])
    write_folder("vt_above_supply", [low_pass(1e3, 1.0, vt_v=1.501)])
    write_folder("unstable", [low_pass(1e3, 2.0, unstable=True)])
    # right half-plane poles at 1 kHz and four poles at 30 kHz, which bring the phase down through -90 degrees
    write_folder("unstable_falling", [low_pass(1e3, 2.0, unstable=True, poles_hz=(30e3,) * 4)])
    write_folder("lead_43deg", [low_pass(1e3, 0.5, lead_deg=43)])
    write_folder("lead_47deg", [low_pass(1e3, 0.5, lead_deg=47)])

    # halfway between two sweep points in log f, where a linear read of |H| is lowest
    write_folder("q_5p5_between_points", [low_pass(10 ** 3.025, 5.5)])


def sweep_cases():
    # (f0, Q, DC gain, VT) with I_ref rising; only the middle four points count
    points = [
        (50, 0.3, -3.0, 1.3),
        (100, 0.8, -0.5, 1.25),
        (700, 1.0, -0.4, 1.15),
        (3e3, 1.3, -0.4, 1.0),
        (10e3, 1.8, -0.6, 0.85),
        (10 ** 4.5, 6.0, -0.8, 0.6),
        (60e3, 2.0, -0.9, -0.02),
    ]
    currents = 30e-12 * 10 ** (np.arange(len(points)) / 2)
    rows = [low_pass(f0, q, gain, iref, vt) for (f0, q, gain, vt), iref in zip(points, currents)]
    write_folder("sweep_rising", rows)
    write_folder("sweep_falling", rows[::-1])
    write_folder("none_counted", [low_pass(f0, 1.0, gain_db=-1.2, iref_a=f0 * 3e-12) for f0 in (500, 1e3, 2e3)])

    # an uncounted point at 300 Hz splits the counted ones, so the range stops above it
    points = [(50, 1.0, -0.5), (300, 1.0, -1.5), (900, 1.0, -0.5), (4e3, 1.0, -0.5), (12e3, 1.0, -1.2),
              (40e3, 1.0, -0.5)]
    currents = 30e-12 * 10 ** (np.arange(len(points)) / 2)
    write_folder("split_sweep", [low_pass(f0, q, gain, iref) for (f0, q, gain), iref in zip(points, currents)])


def broken_cases():
    base = low_pass(1e3, 1.0)
    write_folder("gap", {0: base, 2: low_pass(2e3, 1.0)})

    # each broken at file line 31
    lines = [format_row(row) for row in base[:60]]
    garbled = lines.copy()
    garbled[29] = garbled[29].replace("e+00", "e+0x0", 1)
    write_lines("garbled", garbled)
    short = lines.copy()
    short[29] = format_row(base[29][:4])
    write_lines("short_row", short)
    nan = lines.copy()
    nan[29] = format_row(base[29][:2]) + "nan " + format_row(base[29][3:])
    write_lines("nan_value", nan)
    falling = base[:60].copy()
    falling[29, 0] = falling[27, 0]
    write_folder("falling_frequency", [falling])
    changing = base[:60].copy()
    changing[29, 3] *= 1.01
    write_folder("iref_changes", [changing])

    write_lines("wrong_header", lines, ("frequency", "ph", "mag", "iref", "vt"))
    write_lines("one_row", lines[:1])
    folder = FOLDER / "empty"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    (folder / "tuning_0.dat").write_text("")
    print("wrote empty/tuning_0.dat")


def main():
    counting_cases()
    sweep_cases()
    broken_cases()


if __name__ == "__main__":
    main()
