"""Where one fuse arm and the net fuse current peak against x = V_d/V_L0, from the arm currents alone."""

import numpy as np


def arm_currents(x, bump_w=0.0):
    """OTA2's arm currents for a bias of 1, with a bump branch of ratio bump_w taking its share (eq. (4))."""
    up, down = np.exp(x), np.exp(-x)
    bump = bump_w * up * down / (up + down)
    total = up + down + bump
    return up / total, down / total


def peaks(w2, w1, bump_w=0.0):
    x = np.linspace(-3.0, 3.0, 600001)
    first, second = arm_currents(x, bump_w)
    positive = w2 * w1 * first * second / (w2 * first + w1 * second)
    negative = w2 * w1 * first * second / (w2 * second + w1 * first)
    return abs(float(x[positive.argmax()])), abs(float(x[np.abs(positive - negative).argmax()]))


if __name__ == "__main__":
    w2, w1 = 1.6, 0.625
    for bump_w in (0.0, 2.0):
        single, net = peaks(w2, w1, bump_w)
        print(f"w2/w1 = {w2 / w1:.2f}, bump w = {bump_w:g}: single arm peaks at x = {single:.3f}, net at x = {net:.3f}")
