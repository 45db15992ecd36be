"""Harmonic amplitudes and THD of a periodic waveform from the last whole periods of a transient record."""

import math
import numbers

import numpy as np

HARMONICS = 9

# The widest raw time step in the analysed periods sets the error of linear resampling. At 100 points a
# period a pure sine reads about 0.003 % THD even with steps jittered by 30 %, far below the 1 % limits.
# ngspice steps no wider than the 1 us print step of the benches, which is 1000 points a period at 1 kHz.
MIN_POINTS_PER_PERIOD = 100

RESAMPLE_POINTS_PER_PERIOD = 4096

# A fundamental below this fraction of the largest magnitude in the window is rounding residue, not signal.
FUNDAMENTAL_FLOOR = 1e-9

# Printed time values carry rounding, so a record length or step that misses its limit by less than this
# fraction still passes.
TIME_TOLERANCE = 1e-9


class SpectrumError(ValueError):
    pass


def harmonics(time, value, frequency_hz, periods):
    """Peak amplitudes of harmonics 1 to HARMONICS over the last `periods` whole periods of the record.

    Element 0 is the fundamental. The record is resampled onto a uniform grid by linear interpolation and
    transformed at exactly the harmonic bins, so no window function is needed."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"time and value must be numbers: {error}") from None

    # arguments
    if time.ndim != 1 or value.shape != time.shape:
        raise SpectrumError(f"time and value must be 1-D arrays of one length, not {time.shape} and {value.shape}")
    if len(time) < 2:
        raise SpectrumError(f"{len(time)} time points, at least 2 needed")
    if not (isinstance(frequency_hz, numbers.Real) and not isinstance(frequency_hz, bool)
            and math.isfinite(frequency_hz) and frequency_hz > 0):
        raise SpectrumError(f"fundamental frequency must be a positive number, not {frequency_hz!r}")
    if not (isinstance(periods, numbers.Integral) and not isinstance(periods, bool) and periods >= 1):
        raise SpectrumError(f"periods must be a whole number of at least 1, not {periods!r}")
    periods = int(periods)

    # record
    bad = np.flatnonzero(~(np.isfinite(time) & np.isfinite(value)))
    if len(bad):
        raise SpectrumError(f"value that is not finite at index {bad[0]} (t = {time[bad[0]]:.6g} s)")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise SpectrumError(f"time is not strictly increasing at index {index} (t = {time[index]:.9g} s)")
    period = 1 / frequency_hz
    span = periods * period
    end = time[-1]
    start = end - span
    if start < time[0] - TIME_TOLERANCE * period:
        raise SpectrumError(f"record is {1e3 * (end - time[0]):.6g} ms long, {periods} periods at "
                            f"{frequency_hz:g} Hz need {1e3 * span:.6g} ms")
    start = max(start, time[0])

    # Check the widest step of every raw interval that reaches into the window, the one across its start
    # included, because an average density would pass a record with one long gap.
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    widest = float(np.max(steps[first:]))
    density = period / widest
    if density < MIN_POINTS_PER_PERIOD * (1 - TIME_TOLERANCE):
        raise SpectrumError(f"widest time step in the last {periods} periods is {1e6 * widest:.4g} us, "
                            f"{density:.4g} points a period, at least {MIN_POINTS_PER_PERIOD} needed")

    # resample and transform
    count = periods * RESAMPLE_POINTS_PER_PERIOD
    index = np.arange(count)
    grid = start + index * (span / count)
    samples = np.interp(grid, time, value)
    bins = periods * np.arange(1, HARMONICS + 1)
    basis = np.exp(-2j * np.pi * np.outer(bins, index) / count)
    amplitudes = 2 * np.abs(basis @ samples) / count

    largest = float(np.max(np.abs(value[first:])))
    if not amplitudes[0] > FUNDAMENTAL_FLOOR * largest:
        raise SpectrumError(f"fundamental at {frequency_hz:g} Hz has no amplitude ({amplitudes[0]:.3g} V "
                            f"against {largest:.4g} V largest value)")
    return amplitudes


def thd_pct(amplitudes):
    """Total harmonic distortion in percent from the amplitudes that harmonics() returns."""
    try:
        amplitudes = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"amplitudes must be numbers: {error}") from None
    if amplitudes.shape != (HARMONICS,) or not np.all(np.isfinite(amplitudes)):
        raise SpectrumError(f"expected {HARMONICS} finite amplitudes, not {amplitudes!r}")
    if not amplitudes[0] > 0:
        raise SpectrumError(f"fundamental amplitude is {amplitudes[0]:.3g}, THD needs a positive one")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def figure(value):
    """A printed figure: four significant digits, never in exponent form, so no unit prefix seems missing."""
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")
