"""Print the start-up time of the startup bench from the transient in its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from poisefilter.spectrum import figure
from poisefilter.spice import read_wrdata

BAND_V = 10e-3

# two periods of the 1 kHz corner, so a ringing or drifting VOUT cannot pass for settled by crossing the band at the end
HOLD_S = 2e-3

COLUMNS = ("time", "v(vout)", "vop")


class StartupError(ValueError):
    pass


def millivolts(value):
    return f"{1e3 * value:.4g} mV"


def settle_time(time, vout, vop):
    """Time after which VOUT stays within BAND_V of vop to the end of the run, interpolated between samples.

    VOUT must be inside the band at the end and must have stayed there for at least HOLD_S."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(vout, dtype=float) - vop
    if abs(error[-1]) > BAND_V:
        raise StartupError(f"VOUT ends {millivolts(error[-1])} from its .op value of {vop:.6g} V, "
                           f"outside the {millivolts(BAND_V)} band, so the section has not settled")

    outside = np.flatnonzero(np.abs(error) > BAND_V)
    if not len(outside):
        settled = time[0]
    else:
        # the last sample outside the band and the first one inside, where the error crosses the band edge
        last = outside[-1]
        edge = np.copysign(BAND_V, error[last])
        fraction = (error[last] - edge) / (error[last] - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])

    hold = time[-1] - settled
    if hold < HOLD_S:
        raise StartupError(f"VOUT has been within {millivolts(BAND_V)} of its .op value for only "
                           f"{1e3 * hold:.4g} ms at the end of the run, less than the {1e3 * HOLD_S:g} ms hold, "
                           f"so the section has not settled")
    return float(settled)


def file_line(path, row):
    """File line of a data row, counted as read_wrdata counts them, with blank lines skipped."""
    numbers = [number for number, line in enumerate(Path(path).read_text().splitlines(), start=1) if line.strip()]
    return numbers[row + 1]


def measure(path):
    """Start-up time in seconds from a startup.dat file."""
    data = read_wrdata(path, COLUMNS, StartupError)
    time, vout, vop = data[:, 0], data[:, 1], data[:, 2]
    if len(time) < 2:
        raise StartupError(f"{path}: only one row")
    falls = np.flatnonzero(np.diff(time) <= 0)
    if len(falls):
        row = falls[0] + 1
        raise StartupError(f"{path}:{file_line(path, row)}: time {time[row]:.9g} s does not rise")
    if np.any(vop != vop[0]):
        raise StartupError(f"{path}: vop changes down the column ({vop.min():.6g} to {vop.max():.6g} V)")
    try:
        return settle_time(time, vout, vop[0])
    except StartupError as error:
        raise StartupError(f"{path}: {error}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")
    try:
        settled = measure(Path(folder) / "startup.dat")
    except StartupError as error:
        sys.exit(f"startup_post: {error}")
    print(f"settle_ms = {figure(1e3 * settled)}")


if __name__ == "__main__":
    main()
