"""Print the lowest and highest corner frequency of the tuning bench over the I_ref points that count."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poisefilter.spectrum import figure
from poisefilter.spice import numbered_files, read_wrdata

CROSSING_DEG = -90.0
GAIN_LIMIT_DB = 1.0
Q_LIMIT = 5.0

# a section with right half-plane poles leads in phase before it falls through -90 degrees, as the section bench checks
LEAD_LIMIT_DEG = 45.0

# the corner that the section benches bias for, which the range must hold
REFERENCE_HZ = 1e3

COLUMNS = ("frequency", "mag", "ph", "iref", "vt")


class TuningError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    path: Path
    iref_a: float
    vt_v: float
    dc_gain_db: float
    fc_hz: float | None
    q: float | None
    lead_deg: float = 0.0

    def faults(self, supply_v):
        """Why the point does not count, empty when it does."""
        found = []
        if self.fc_hz is None:
            found.append("no -90 degree crossing")
        else:
            if self.lead_deg > LEAD_LIMIT_DEG:
                found.append(f"phase lead above {LEAD_LIMIT_DEG:g} degrees")
            if self.q > Q_LIMIT:
                found.append(f"Q above {Q_LIMIT:g}")
        if abs(self.dc_gain_db) > GAIN_LIMIT_DB:
            found.append(f"DC gain beyond {GAIN_LIMIT_DB:g} dB")
        if not 0 <= self.vt_v <= supply_v:
            found.append(f"VT outside 0 to {supply_v:g} V")
        return found

    def describe(self, supply_v):
        corner = "no corner" if self.fc_hz is None else f"f_c {self.fc_hz:.4g} Hz, Q {self.q:.4g}"
        faults = self.faults(supply_v)
        verdict = f"not counted for {' and '.join(faults)}" if faults else "counted"
        return (f"{self.path.name}, I_ref {self.iref_a:.4g} A: {corner}, DC gain {self.dc_gain_db:.3f} dB, "
                f"VT {self.vt_v:.4g} V, {verdict}")


@dataclass(frozen=True)
class Tuning:
    fc_min_hz: float
    fc_max_hz: float
    counted: int


def supply(text):
    """SIGNOFF_VDD as a voltage."""
    if text is None or not text.strip():
        raise TuningError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise TuningError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise TuningError(f"SIGNOFF_VDD is {text!r}, not a positive voltage")
    return value


def run_files(folder):
    return numbered_files(folder, "tuning", TuningError)


def crossing(frequency, magnitude, phase):
    """Frequency and magnitude where the phase first falls to -90 degrees, or None without a crossing.

    Both are interpolated linearly in log frequency between the last point above -90 degrees and the first
    at or below it. A sweep that starts at or below -90 degrees has no crossing."""
    reached = np.flatnonzero(phase <= CROSSING_DEG)
    if not len(reached) or reached[0] == 0:
        return None
    high = int(reached[0])
    low = high - 1
    fraction = (phase[low] - CROSSING_DEG) / (phase[low] - phase[high])
    frequency_hz = frequency[low] * (frequency[high] / frequency[low]) ** fraction
    return float(frequency_hz), float(magnitude[low] + fraction * (magnitude[high] - magnitude[low]))


def read_point(path):
    path = Path(path)
    data = read_wrdata(path, COLUMNS, TuningError)
    if len(data) < 2:
        raise TuningError(f"{path}: {len(data)} row, a sweep needs at least 2")
    frequency, magnitude, phase, iref, vt = data.T

    # file line 1 is the header, so row i is on line i + 2
    if not frequency[0] > 0:
        raise TuningError(f"{path}:2: frequency {frequency[0]:.6g} Hz is not positive")
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if len(falls):
        raise TuningError(f"{path}:{falls[0] + 3}: frequency does not rise")
    zero = np.flatnonzero(magnitude <= 0)
    if len(zero):
        raise TuningError(f"{path}:{zero[0] + 2}: magnitude {magnitude[zero[0]]:.6g} is not positive")
    for name, column in (("iref", iref), ("vt", vt)):
        changes = np.flatnonzero(column != column[0])
        if len(changes):
            raise TuningError(f"{path}:{changes[0] + 2}: {name} changes down the column "
                              f"({column[0]:.9g} on line 2, {column[changes[0]]:.9g} here)")
    if not iref[0] > 0:
        raise TuningError(f"{path}: iref is {iref[0]:.6g} A, not positive")

    found = crossing(frequency, magnitude, phase)
    fc_hz, q = found if found else (None, None)
    lead = float(np.max(phase[frequency < fc_hz])) if found else 0.0
    return Point(path=path, iref_a=float(iref[0]), vt_v=float(vt[0]),
                 dc_gain_db=float(20 * math.log10(magnitude[0])), fc_hz=fc_hz, q=q, lead_deg=lead)


def summarize(points, supply_v):
    """Lowest and highest f_c over one unbroken run of counted points, which may come in any order of I_ref.

    A corner frequency range must be reachable all the way through, so the points are taken in order of
    I_ref, and the range is the run of consecutive counted points that holds the counted point nearest
    REFERENCE_HZ in log frequency. Counted points beyond an uncounted one are left out."""
    if not points:
        raise TuningError("no points to summarize")
    points = sorted(points, key=lambda point: point.iref_a)
    for before, after in zip(points, points[1:]):
        if after.iref_a == before.iref_a:
            raise TuningError(f"{before.path.name} and {after.path.name} have the same I_ref, {after.iref_a:.6g} A")
    counts = [not point.faults(supply_v) for point in points]
    if not any(counts):
        lines = "\n".join(f"  {point.describe(supply_v)}" for point in points)
        raise TuningError(f"no point counts, so there is no corner frequency range:\n{lines}")

    centre = min((index for index, counted in enumerate(counts) if counted),
                 key=lambda index: abs(math.log(points[index].fc_hz / REFERENCE_HZ)))
    first = last = centre
    while first > 0 and counts[first - 1]:
        first -= 1
    while last < len(points) - 1 and counts[last + 1]:
        last += 1
    corners = [point.fc_hz for point in points[first:last + 1]]
    return Tuning(fc_min_hz=min(corners), fc_max_hz=max(corners), counted=len(corners))


def measure(folder, supply_v):
    return summarize([read_point(path) for path in run_files(folder)], supply_v)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("tuning_post: SIGNOFF_DIR is not set")
    try:
        result = measure(folder, supply(os.environ.get("SIGNOFF_VDD")))
    except TuningError as error:
        sys.exit(f"tuning_post: {error}")
    print(f"fc_min_hz = {figure(result.fc_min_hz)}")
    print(f"fc_max_hz = {figure(result.fc_max_hz)}")
    print(f"points_counted = {result.counted}")


if __name__ == "__main__":
    main()
