"""Linear and cubic terms of an OTA transfer curve near balance, and the bump-pair transfer of eq. (4)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .dcfit import rising_crossings

# Three odd terms leave five points on each side of the crossing to spare.
MIN_POINTS = 11


class CubicError(ValueError):
    pass


@dataclass(frozen=True)
class Cubic:
    c1: float
    c3: float
    c5: float
    crossing_v: float
    half_width_v: float
    points: int

    @property
    def k(self):
        """Cubic term normalised as c3 / c1^3, free of the V_d scale (tanh gives -1/3)."""
        return self.c3 / self.c1 ** 3


def eq4(x, w):
    """I_out / I_B of the OTA with a bump pair of ratio w, against x = V_d / V_L (eq. (4))."""
    x = np.asarray(x, dtype=float)
    return np.sinh(2 * x) / (1 + w / 2 + np.cosh(2 * x))


def eq4_k(w):
    """Normalised cubic term c3 / c1^3 of eq. (4): -1/3 at w = 0 (tanh), zero at w = 2."""
    return (w - 2) * (w + 4) / 24


def as_curve(vd, y):
    if vd is None or y is None:
        raise CubicError("no curve given")
    try:
        vd = np.asarray(vd, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise CubicError("curve holds a value that is not a number") from None
    if vd.ndim != 1 or y.shape != vd.shape:
        raise CubicError(f"V_d and I_out must be two columns of one length, got shapes {vd.shape} and {y.shape}")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(y))):
        raise CubicError("curve holds a value that is not finite")
    order = np.argsort(vd, kind="stable")
    vd, y = vd[order], y[order]
    if np.any(np.diff(vd) <= 0):
        raise CubicError("V_d repeats a value")
    return vd, y


def extract(vd, y, half_width_v):
    """Fit y = c1 u + c3 u^3 + c5 u^5 with u = V_d - V_d0 over |u| <= half_width_v.

    V_d0 is the one rising zero crossing of the curve, linearly interpolated. The curve is
    resampled by a cubic spline on points symmetric about V_d0, as many as the data has in the
    window, so that even-order parts of the curve drop out of the odd terms. The data must reach
    the full half-width on both sides.
    """
    vd, y = as_curve(vd, y)
    if not (math.isfinite(half_width_v) and half_width_v > 0):
        raise CubicError(f"window half-width must be positive, got {half_width_v!r}")

    # the crossing
    crossings = rising_crossings(vd, y)
    falling = rising_crossings(vd, -y)
    if not len(crossings):
        raise CubicError(f"curve has no rising zero crossing (y from {y.min():.4g} to {y.max():.4g})")
    if len(crossings) + len(falling) > 1:
        raise CubicError(f"curve crosses zero {len(crossings) + len(falling)} times, expected once")
    crossing = float(crossings[0])

    # window around it
    if vd[0] > crossing - half_width_v or vd[-1] < crossing + half_width_v:
        raise CubicError(f"data from {vd[0]:.4g} V to {vd[-1]:.4g} V does not cover "
                         f"{crossing:.4g} V +- {half_width_v:.4g} V")
    u = vd - crossing
    inside = np.abs(u) <= half_width_v
    if inside.sum() < MIN_POINTS:
        raise CubicError(f"{inside.sum()} points in the window, at least {MIN_POINTS} needed")

    # Resample symmetric about the crossing. A single-ended sweep moves the common mode, and the
    # even part this gives would otherwise leak into c3 through the uneven points.
    t = np.linspace(-1.0, 1.0, int(inside.sum()))
    level = CubicSpline(vd, y)(crossing + half_width_v * t)
    columns = np.column_stack([t, t ** 3, t ** 5])
    (a1, a3, a5), *_ = np.linalg.lstsq(columns, level, rcond=None)
    c1 = a1 / half_width_v
    if not c1 > 0:
        raise CubicError(f"linear term {c1:.4g} is not positive")
    return Cubic(c1=float(c1), c3=float(a3 / half_width_v ** 3), c5=float(a5 / half_width_v ** 5),
                 crossing_v=crossing, half_width_v=float(half_width_v), points=int(inside.sum()))
