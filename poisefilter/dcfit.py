"""Linear range of the wide-linear-range OTA from its dc transfer curve."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from .spice import read_wrdata

COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vout)", "v(xdut.a1)", "v(xdut.a2)", "v(xdut.a3)", "v(xdut.m)", "iref")

# Well junction limits
FORWARD_LIMIT_V = 0.25
LOWEST_INPUT_V = -0.25

MIN_POINTS = 20
MIN_SWING = 0.5
# Past 5 % of I_B rms the curve is no longer tanh-shaped enough for V_L to mean much.
MAX_RMS = 0.05
MAX_EVALUATIONS = 2000


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    inp: np.ndarray
    inn: np.ndarray
    iout: np.ndarray
    a1: np.ndarray
    a2: np.ndarray
    a3: np.ndarray
    m: np.ndarray
    iref: float

    @property
    def vd(self):
        return self.inp - self.inn


@dataclass(frozen=True)
class Fit:
    vl_v: float
    vl_small_v: float
    vos_v: float
    gm_s: float
    crossing_v: float
    swing: float
    rms: float
    points: int
    inp_low_v: float
    inp_high_v: float


def read_sweep(path):
    """The columns that the dc bench writes with wrdata, sorted by V(INP)."""
    path = Path(path)
    data = read_wrdata(path, COLUMNS, FitError)
    data = data[np.argsort(data[:, 1], kind="stable")]
    if np.any(np.diff(data[:, 1]) <= 0):
        raise FitError(f"{path}: V(INP) repeats a value")
    iref = data[:, 8]
    if iref[0] <= 0 or np.any(iref != iref[0]):
        raise FitError(f"{path}: iref must be one positive value, found {iref.min():g} to {iref.max():g}")
    return Sweep(*(data[:, column] for column in range(1, 8)), iref=float(iref[0]))


def window(sweep):
    """Index slice of the points around balance at which no well junction is forward biased past the limit.

    The slice is the contiguous run that holds the point nearest V_d = 0 (the lower V_d on a tie),
    so an isolated valid stretch far from balance never joins the fit.
    """
    valid = ((sweep.a1 - sweep.inp <= FORWARD_LIMIT_V) & (sweep.a3 - sweep.inp <= FORWARD_LIMIT_V)
             & (sweep.a2 - sweep.inn <= FORWARD_LIMIT_V) & (sweep.m - sweep.inn <= FORWARD_LIMIT_V)
             & (sweep.inp >= LOWEST_INPUT_V))
    balance = int(np.argmin(np.abs(sweep.vd)))
    if not valid[balance]:
        raise FitError(f"a well junction is forward biased by more than {FORWARD_LIMIT_V} V at balance "
                       f"(V(INP) = {sweep.inp[balance]:.4g} V)")
    low = high = balance
    while low > 0 and valid[low - 1]:
        low -= 1
    while high < len(valid) - 1 and valid[high + 1]:
        high += 1
    return slice(low, high + 1)


def rising_crossings(vd, iout):
    """V_d at each point where I_out goes from negative to zero or above, linearly interpolated."""
    below = np.flatnonzero((iout[:-1] < 0) & (iout[1:] >= 0))
    fraction = -iout[below] / (iout[below + 1] - iout[below])
    return vd[below] + fraction * (vd[below + 1] - vd[below])


def tanh_model(iref):
    return lambda vd, vl, vos: iref * np.tanh((vd - vos) / vl)


def fit(sweep):
    part = window(sweep)
    vd, iout, iref = sweep.vd[part], sweep.iout[part], sweep.iref

    # window checks
    if len(vd) < MIN_POINTS:
        raise FitError(f"{len(vd)} points in the valid window, at least {MIN_POINTS} needed")
    if not (iout.min() < 0 < iout.max()):
        raise FitError(f"I_out does not change sign across the window ({iout.min():.4g} to {iout.max():.4g} A)")
    crossings = rising_crossings(vd, iout)
    if not len(crossings):
        raise FitError("I_out has no rising zero crossing in the window")
    swing = (iout.max() - iout.min()) / iref
    if swing < MIN_SWING:
        raise FitError(f"I_out swings {swing:.3f} I_B across the window, at least {MIN_SWING} I_B needed")

    # large-signal fit, started from the curve's own scale
    model = tanh_model(iref)
    start = (max(np.ptp(vd) / 4, 1e-3), float(vd[np.argmin(np.abs(iout))]))
    try:
        (vl, vos), _ = curve_fit(model, vd, iout, p0=start, maxfev=MAX_EVALUATIONS)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"tanh fit did not converge: {error}") from None
    if not (math.isfinite(vl) and math.isfinite(vos) and vl > 0):
        raise FitError(f"tanh fit gave V_L = {vl:.4g} V, V_os = {vos:.4g} V")
    rms = float(np.sqrt(np.mean((iout - model(vd, vl, vos)) ** 2)) / iref)
    if rms > MAX_RMS:
        raise FitError(f"tanh fit misses by {rms:.4f} I_B rms, at most {MAX_RMS} I_B allowed")

    # Small-signal g_m at the rising crossing nearest the fitted offset. Noise near zero or
    # leakage at a window edge can add crossings; those sit away from V_os and are passed over.
    # A tie goes to the lower V_d.
    crossing = float(crossings[np.argmin(np.abs(crossings - vos))])
    gm = float(np.interp(crossing, vd, np.gradient(iout, vd)))
    if not gm > 0:
        raise FitError(f"g_m at the zero crossing V_d = {crossing:.4g} V is {gm:.4g} S")

    return Fit(vl_v=float(vl), vl_small_v=float(iref / gm), vos_v=float(vos), gm_s=gm, crossing_v=crossing,
               swing=float(swing), rms=rms, points=len(vd),
               inp_low_v=float(sweep.inp[part][0]), inp_high_v=float(sweep.inp[part][-1]))


def fit_file(path):
    return fit(read_sweep(path))
