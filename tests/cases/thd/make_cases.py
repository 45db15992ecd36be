"""Write the synthetic transients in this folder that tests/test_spectrum.py and tests/test_range_post.py read."""

import shutil
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
FI_COLUMNS = ("time", "v(in)", "v(out)")
RANGE_COLUMNS = ("time", "v(in)", "v(out)", "amp_rms", "vn_rms")

FREQUENCY_HZ = 1e3
PERIOD = 1 / FREQUENCY_HZ
STOP = 6e-3
VCM = 0.7
RMS = 0.1

# follower-integrator with its corner at the test tone
GAIN = 1 / np.sqrt(2)
LAG = np.pi / 4
TAU = 1 / (2 * np.pi * FREQUENCY_HZ)

RANGE_STOP = 2.05e-3
RANGE_POINTS = 120
NOISE_RMS = 0.25e-3


def format_row(row):
    return "".join(f"{value: .8e} " for value in row)


def write(path, lines, columns):
    # the header spacing of ngspice wrdata with wr_vecnames
    header = "".join(f" {word:<15}" for word in columns)
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([header, *lines]) + "\n")
    print(f"wrote {path.relative_to(FOLDER)}")


def write_rows(path, data, columns=FI_COLUMNS):
    write(path, [format_row(row) for row in data], columns)


def jittered_time(stop, points, jitter, seed):
    """Time points from 0 to stop with steps of one period over points, each varied by up to +/- jitter."""
    rng = np.random.default_rng(seed)
    step = PERIOD / points
    steps = step * (1 + jitter * rng.uniform(-1, 1, int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[:np.searchsorted(time, stop) + 1]
    # ngspice ends on the stop time, so the whole grid is scaled to land on it
    return time * (stop / time[-1])


def uniform_time(stop, points):
    count = round(stop / PERIOD * points)
    return np.arange(count + 1) * (stop / count)


def tone(time, rms, distortion=None, settle=False):
    """Input and output of the follower at one amplitude, with harmonics {order: (ratio, phase)} at the output."""
    amplitude = np.sqrt(2) * rms
    omega = 2 * np.pi * FREQUENCY_HZ
    vin = VCM + amplitude * np.sin(omega * time)
    fundamental = GAIN * amplitude
    vout = VCM + fundamental * np.sin(omega * time - LAG)
    for order, (ratio, phase) in (distortion or {}).items():
        vout += ratio * fundamental * np.sin(order * omega * time + phase)
    if settle:
        # start-up from the operating point, gone long before the analysed periods
        vout += fundamental * np.sin(LAG) * np.exp(-time / TAU)
    return np.column_stack([time, vin, vout])


def fi_cases():
    time = jittered_time(STOP, 200, 0.2, seed=1)
    pure = tone(time, RMS, settle=True)
    write_rows(FOLDER / "pure_sine.dat", pure)
    write_rows(FOLDER / "hd3_1pct.dat", tone(time, RMS, {3: (0.01, 0.7)}, settle=True))
    write_rows(FOLDER / "hd2_2pct.dat", tone(time, RMS, {2: (0.02, -1.1)}, settle=True))

    # record length
    two_periods = tone(uniform_time(2 * PERIOD, 200), RMS)
    write_rows(FOLDER / "two_periods.dat", two_periods)
    write_rows(FOLDER / "short_by_one.dat", two_periods[1:])

    # time step
    for points in (99, 100):
        write_rows(FOLDER / f"points_{points}.dat", tone(uniform_time(2 * PERIOD, points) + 0.5 * PERIOD, RMS))
    gap = tone(uniform_time(2.5 * PERIOD, 200), RMS)
    write_rows(FOLDER / "wide_step.dat", np.delete(gap, [250, 251], axis=0))

    repeat = tone(uniform_time(2.2 * PERIOD, 200), RMS)
    repeat[29, 0] = repeat[28, 0]
    write_rows(FOLDER / "time_repeats.dat", repeat)
    flat = tone(uniform_time(2.2 * PERIOD, 200), RMS)
    flat[:, 2] = VCM
    write_rows(FOLDER / "flat_output.dat", flat)

    # unreadable files, each broken at file line 31
    lines = [format_row(row) for row in pure[:60]]
    garbled = lines.copy()
    garbled[29] = garbled[29].replace("e-0", "e-0x", 1)
    write(FOLDER / "garbled.dat", garbled, FI_COLUMNS)
    short = lines.copy()
    short[29] = format_row(pure[29][:2])
    write(FOLDER / "short_row.dat", short, FI_COLUMNS)
    nan = lines.copy()
    nan[29] = format_row(pure[29][:2]) + "nan "
    write(FOLDER / "nan_value.dat", nan, FI_COLUMNS)
    write(FOLDER / "wrong_header.dat", lines, ("time", "v(out)", "v(in)"))
    (FOLDER / "empty.dat").write_text("")
    print("wrote empty.dat")


def range_rows(rms, thd_pct, noise=NOISE_RMS):
    time = jittered_time(RANGE_STOP, RANGE_POINTS, 0.1, seed=round(rms * 1e4))
    data = tone(time, rms, {3: (thd_pct / 100, 0.4)})
    return np.column_stack([data, np.full(len(time), rms), np.full(len(time), noise)])


def write_range(name, amplitudes, thd_pct, noise=None, numbers=None):
    """One run folder, with file numbers[i] (i by default) holding amplitude i."""
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    noise = noise or [NOISE_RMS] * len(amplitudes)
    numbers = numbers or range(len(amplitudes))
    for k, rms, thd, vn in zip(numbers, amplitudes, thd_pct, noise):
        write_rows(folder / f"range_{k}.dat", range_rows(rms, thd, vn), RANGE_COLUMNS)
    return folder


def range_cases():
    # third harmonic growing as amplitude squared, 1 % THD at 300 mV rms
    amplitudes = [0.1, 0.2, 0.4]
    square_law = [(rms / 0.3) ** 2 for rms in amplitudes]
    write_range("range_rising", amplitudes, square_law)
    order = [1, 0, 2]
    write_range("range_shuffled", [amplitudes[i] for i in order], [square_law[i] for i in order])

    write_range("range_never", amplitudes, [0.1, 0.6, 0.3])
    write_range("range_high_at_smallest", amplitudes, [(rms / 0.09) ** 2 for rms in amplitudes])
    write_range("range_largest_0p99", amplitudes, [0.99 * (rms / 0.4) ** 2 for rms in amplitudes])
    write_range("range_largest_1p01", amplitudes, [1.01 * (rms / 0.4) ** 2 for rms in amplitudes])
    write_range("range_dip", [0.05] + amplitudes, [0.3, 1.2, 0.8, 1.5])

    # refused folders
    write_range("range_unequal_vn", amplitudes[:2], square_law[:2], noise=[NOISE_RMS, 0.26e-3])
    write_range("range_gap", amplitudes[:2], square_law[:2], numbers=[0, 2])
    write_range("range_same_amplitude", [0.1, 0.1], [0.1, 0.2])

    folder = FOLDER / "range_amp_varies"
    shutil.rmtree(folder, ignore_errors=True)
    data = range_rows(0.1, 0.1)
    data[29, 3] *= 1.01
    write_rows(folder / "range_0.dat", data, RANGE_COLUMNS)

    # amp_rms labels against the 100 mV rms sine in v(in)
    for name, label in (("range_label_0p9pct", 0.1009), ("range_label_1p1pct", 0.1011)):
        folder = FOLDER / name
        shutil.rmtree(folder, ignore_errors=True)
        data = range_rows(0.1, 0.1)
        data[:, 3] = label
        write_rows(folder / "range_0.dat", data, RANGE_COLUMNS)

    folder = FOLDER / "range_garbled"
    shutil.rmtree(folder, ignore_errors=True)
    lines = [format_row(row) for row in range_rows(0.1, 0.1)]
    lines[29] = lines[29].replace("e-0", "e-0x", 1)
    write(folder / "range_0.dat", lines, RANGE_COLUMNS)

    folder = FOLDER / "range_old_header"
    shutil.rmtree(folder, ignore_errors=True)
    write_rows(folder / "range_0.dat", range_rows(0.1, 0.1)[:, :4], RANGE_COLUMNS[:4])


def main():
    fi_cases()
    range_cases()


if __name__ == "__main__":
    main()
