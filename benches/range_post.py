"""Print the input amplitude at 1 % THD of the range bench and its ratio to the output noise."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poisefilter.spectrum import SpectrumError, figure, harmonics, thd_pct
from poisefilter.spice import numbered_files, read_wrdata

FREQUENCY_HZ = 1e3
PERIODS = 2
LIMIT_PCT = 1.0

# amp_rms is the bench's label of the run, so it must agree with the sine found in v(in)
AMPLITUDE_TOLERANCE = 0.01

COLUMNS = ("time", "v(in)", "v(out)", "amp_rms", "vn_rms")


class RangeError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    path: Path
    amp_rms_v: float
    vn_rms_v: float
    thd_pct: float


@dataclass(frozen=True)
class Range:
    amp_1pct_v: float
    vn_rms_v: float
    thd_max_pct: float

    @property
    def dr_db(self):
        return 20 * math.log10(self.amp_1pct_v / self.vn_rms_v)


def millivolts(value):
    return f"{1e3 * value:.4g} mV rms"


def run_files(folder):
    return numbered_files(folder, "range", RangeError)


def read_run(path):
    data = read_wrdata(path, COLUMNS, RangeError)
    for name, column in (("amp_rms", data[:, 3]), ("vn_rms", data[:, 4])):
        if np.any(column != column[0]):
            raise RangeError(f"{path}: {name} changes down the column ({column.min():.6g} to {column.max():.6g} V)")
        if not column[0] > 0:
            raise RangeError(f"{path}: {name} is {column[0]:.6g} V, not positive")
    try:
        drive = harmonics(data[:, 0], data[:, 1], FREQUENCY_HZ, PERIODS)[0] / math.sqrt(2)
    except SpectrumError as error:
        raise RangeError(f"{path}: v(in): {error}") from None
    if abs(drive / data[0, 3] - 1) > AMPLITUDE_TOLERANCE:
        raise RangeError(f"{path}: amp_rms is {millivolts(data[0, 3])}, but v(in) holds {millivolts(drive)}")
    try:
        thd = thd_pct(harmonics(data[:, 0], data[:, 2], FREQUENCY_HZ, PERIODS))
    except SpectrumError as error:
        raise RangeError(f"{path}: v(out): {error}") from None
    return Run(path=Path(path), amp_rms_v=float(data[0, 3]), vn_rms_v=float(data[0, 4]), thd_pct=thd)


def first_crossing(amplitudes, thd):
    """Amplitude at which THD first reaches LIMIT_PCT as the amplitude rises, interpolated on log-log axes.

    The amplitudes must rise strictly. The crossing lies between the last point below the limit and the
    first point at or above it, so a curve that reaches the limit, dips and rises again gives its first
    crossing."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if amplitudes.shape != thd.shape or amplitudes.ndim != 1 or not len(amplitudes):
        raise RangeError(f"amplitudes and THD must be 1-D arrays of one length, not {amplitudes.shape} and {thd.shape}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(thd))):
        raise RangeError("amplitude or THD that is not finite")
    if not (amplitudes[0] > 0 and np.all(np.diff(amplitudes) > 0)):
        raise RangeError("amplitudes must be positive and rise strictly")

    reached = np.flatnonzero(thd >= LIMIT_PCT)
    if not len(reached):
        worst = int(np.argmax(thd))
        raise RangeError(f"THD never reaches {LIMIT_PCT:g} %, the largest is {thd[worst]:.4g} % "
                         f"at {millivolts(amplitudes[worst])}")
    high = int(reached[0])
    if high == 0:
        raise RangeError(f"THD is already {thd[0]:.4g} % at the smallest amplitude, {millivolts(amplitudes[0])}")
    low = high - 1
    if not thd[low] > 0:
        raise RangeError(f"THD is zero at {millivolts(amplitudes[low])}, so it cannot be interpolated on a log scale")

    fraction = math.log(LIMIT_PCT / thd[low]) / math.log(thd[high] / thd[low])
    return float(amplitudes[low] * (amplitudes[high] / amplitudes[low]) ** fraction)


def summarize(runs):
    """Amplitude at 1 % THD, noise and largest THD of the runs, which may come in any order of amplitude."""
    if not runs:
        raise RangeError("no runs to summarize")

    # Every file carries the one noise result of the run, written the same way, so the values are compared
    # exactly and any difference means files from different runs.
    for run in runs[1:]:
        if run.vn_rms_v != runs[0].vn_rms_v:
            raise RangeError(f"vn_rms is {runs[0].vn_rms_v:.9g} V in {runs[0].path.name} "
                             f"but {run.vn_rms_v:.9g} V in {run.path.name}")

    runs = sorted(runs, key=lambda run: run.amp_rms_v)
    for before, after in zip(runs, runs[1:]):
        if after.amp_rms_v == before.amp_rms_v:
            raise RangeError(f"{before.path.name} and {after.path.name} have the same amplitude, "
                             f"{millivolts(after.amp_rms_v)}")

    amplitudes = [run.amp_rms_v for run in runs]
    thd = [run.thd_pct for run in runs]
    return Range(amp_1pct_v=first_crossing(amplitudes, thd), vn_rms_v=runs[0].vn_rms_v, thd_max_pct=max(thd))


def measure(folder):
    return summarize([read_run(path) for path in run_files(folder)])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("range_post: SIGNOFF_DIR is not set")
    try:
        result = measure(folder)
    except RangeError as error:
        sys.exit(f"range_post: {error}")
    print(f"amp_1pct_mv = {figure(1e3 * result.amp_1pct_v)}")
    print(f"vn_rms_mv = {figure(1e3 * result.vn_rms_v)}")
    print(f"dr_db = {figure(result.dr_db)}")
    print(f"thd_max_pct = {figure(result.thd_max_pct)}")


if __name__ == "__main__":
    main()
