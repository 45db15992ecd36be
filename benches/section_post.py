"""Print the section bench's peak gains at 10 mV and 200 mV rms, their difference, the THD at the peak and the
swing of V1 and VOUT at 200 mV rms."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poisefilter.spectrum import SpectrumError, figure, harmonics, thd_pct
from poisefilter.spice import read_wrdata

PERIODS = 2
LEVELS_MV = (10, 200)
TONES = 3
THD_LEVEL_MV = 100

# the drive is an ideal source, so its fundamental must read back the level named in the file name
LEVEL_TOLERANCE = 0.01

# Printed times carry nine significant digits, so a sample on the start of the swing window can read up to about
# 1e-7 of a period early. We count it in.
WINDOW_TOLERANCE = 1e-6

COLUMNS = ("time", "v(vin)", "v(vout)", "v(v1)", "frequency_hz")


class SectionError(ValueError):
    pass


@dataclass(frozen=True)
class Swing:
    least_v: float
    greatest_v: float


@dataclass(frozen=True)
class Tone:
    path: Path
    frequency_hz: float
    gain_db: float
    thd_pct: float
    v1: Swing
    vout: Swing


def settled_swing(time, value, frequency_hz):
    """The least and the greatest sample in the last PERIODS periods, the window that harmonics() analyses."""
    period = 1 / frequency_hz
    window = value[time >= time[-1] - (PERIODS + WINDOW_TOLERANCE) * period]
    return Swing(least_v=float(window.min()), greatest_v=float(window.max()))


def read_tone(path, level_mv):
    """Gain, output THD and settled swings of one sine run, after checking its drive level and its tone column."""
    data = read_wrdata(path, COLUMNS, SectionError)
    frequency = data[:, 4]
    if np.any(frequency != frequency[0]):
        raise SectionError(f"{path}: frequency_hz changes down the column ({frequency.min():.6g} to "
                           f"{frequency.max():.6g} Hz)")
    if not frequency[0] > 0:
        raise SectionError(f"{path}: frequency_hz is {frequency[0]:.6g}, not positive")
    tone = float(frequency[0])

    try:
        drive = harmonics(data[:, 0], data[:, 1], tone, PERIODS)
    except SpectrumError as error:
        raise SectionError(f"{path}: v(vin): {error}") from None
    drive_mv = 1e3 * drive[0] / math.sqrt(2)
    if abs(drive_mv / level_mv - 1) > LEVEL_TOLERANCE:
        raise SectionError(f"{path}: v(vin) holds {drive_mv:.4g} mV rms, the file is named for {level_mv} mV rms")
    try:
        output = harmonics(data[:, 0], data[:, 2], tone, PERIODS)
    except SpectrumError as error:
        raise SectionError(f"{path}: v(vout): {error}") from None
    return Tone(path=Path(path), frequency_hz=tone, gain_db=float(20 * math.log10(output[0] / drive[0])),
                thd_pct=thd_pct(output), v1=settled_swing(data[:, 0], data[:, 3], tone),
                vout=settled_swing(data[:, 0], data[:, 2], tone))


def peak_db(tones):
    """The largest gain of a level's tones, which may come in any order of frequency."""
    if not tones:
        raise SectionError("no tones to take a peak over")
    return max(tone.gain_db for tone in tones)


def widest(swings):
    """The least and the greatest sample over several runs' swings."""
    if not swings:
        raise SectionError("no swings to take extremes over")
    return Swing(least_v=min(swing.least_v for swing in swings), greatest_v=max(swing.greatest_v for swing in swings))


def measure(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise SectionError(f"{folder}: no such folder")
    levels = {level: [read_tone(folder / f"section_{level}mv_{index}.dat", level) for index in range(TONES)]
              for level in LEVELS_MV}

    # both levels must be measured at the same tones, or the peaks are not comparable
    small, large = (levels[level] for level in LEVELS_MV)
    for one, other in zip(small, large):
        if abs(one.frequency_hz / other.frequency_hz - 1) > 1e-6:
            raise SectionError(f"{one.path.name} is at {one.frequency_hz:.6g} Hz but {other.path.name} is at "
                               f"{other.frequency_hz:.6g} Hz")

    figures = {f"peak_{level}mv_db": peak_db(levels[level]) for level in LEVELS_MV}
    figures["gain_drop_db"] = figures[f"peak_{LEVELS_MV[0]}mv_db"] - figures[f"peak_{LEVELS_MV[1]}mv_db"]
    figures["thd_pct"] = read_tone(folder / "section_thd.dat", THD_LEVEL_MV).thd_pct

    # settled swings at 200 mV rms, over its three tones
    v1 = widest([tone.v1 for tone in large])
    vout = widest([tone.vout for tone in large])
    figures.update(v1_min_v=v1.least_v, v1_max_v=v1.greatest_v, vout_min_v=vout.least_v, vout_max_v=vout.greatest_v)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("section_post: SIGNOFF_DIR is not set")
    try:
        figures = measure(folder)
    except SectionError as error:
        sys.exit(f"section_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {figure(value)}")


if __name__ == "__main__":
    main()
