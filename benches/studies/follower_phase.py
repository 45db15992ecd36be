"""Excess phase of wlr_ota as a unity-gain follower with 1 pF to VSS, at the follower's -3 dB frequency.

Usage: python benches/studies/follower_phase.py [--params FILE] [--scale SECTION=FACTOR ...] [--out DIR]

A clean follower-integrator is one pole, so its phase is -45 degrees where its gain is 3 dB down. Every internal
node of the OTA (PM, G1, G2, the sources a1 and a2, the input wells) adds a pole or a zero above that, and the phase
in excess of 45 degrees measures how close they have come. The run is tt, 27 C, I_ref = 3 nA through the bias copy
of MT, input at V_CM, on the subcircuit built from the parameter file.

--scale multiplies the width and length of one section by a factor, so its W/L stays and its gate area grows by the
factor squared. A length past the model bins is split into a series stack.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from poisefilter import spice
from poisefilter.assembly import RoutingError
from poisefilter.build import ROOT
from poisefilter.ota import bias_copy, wlr_ota
from poisefilter.views import spice_text

PROCESS, TEMP_C, VDD_V = "tt", 27, 1.5
IREF_A = 3e-9
LOAD_F = 1e-12
MAX_SEGMENT_UM = 20.0
COLUMNS = ("frequency", "mag", "ph")
PASS_BAND_PHASE_DEG = 2.0


class StudyError(RuntimeError):
    pass


def scaled_sizes(sizes, scales):
    """A copy of the sizes with each named section's width and length times its factor."""
    sizes = {name: dict(values) for name, values in sizes.items()}
    for section, factor in scales.items():
        if section not in sizes or "width_um" not in sizes[section]:
            raise StudyError(f"no device section {section!r} in the sizes")
        if not (math.isfinite(factor) and factor > 0):
            raise StudyError(f"scale of {section} must be a positive number, not {factor}")
        values = sizes[section]
        length = values["length_um"] * values.get("stack", 1) * factor
        stack = math.ceil(length / MAX_SEGMENT_UM - 1e-9)
        rows = values.get("rows", 1)
        if stack % rows:
            stack += rows - stack % rows
        values.update(width_um=round(values["width_um"] * factor, 3), length_um=round(length / stack, 3),
                      stack=stack)
    return sizes


def deck(sizes):
    return "\n".join([
        "* wlr_ota follower with 1 pF, small-signal response",
        spice.header(PROCESS, TEMP_C).rstrip(),
        ".include ota.spice",
        f"VDD VDD 0 {VDD_V:g}", "VSS VSS 0 0",
        *bias_copy("MR", "VT", sizes["bias"]),
        f"IREF VT VSS {IREF_A:g}",
        f"VIN INP 0 dc {sizes['operating_point']['vcm_v']:g} ac 1",
        "xdut VDD VSS INP OUT OUT VT G1 G2 PM wlr_ota",
        f"CLOAD OUT VSS {LOAD_F:g}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "ac dec 200 1 1meg",
        "let mag = abs(v(out))", "let ph = 180/pi*cph(v(out))",
        "wrdata ac.dat mag ph", ".endc", ".end", ""])


def read_response(path):
    data = spice.read_wrdata(path, COLUMNS, StudyError)
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StudyError(f"{path}: frequencies are not positive and rising")
    if np.any(magnitude <= 0):
        raise StudyError(f"{path}: a magnitude is not positive")
    return frequency, magnitude, phase


def corner(frequency, magnitude, phase):
    """The -3 dB frequency against the lowest-frequency gain, the phase there and the gain peaking in dB."""
    # The first point stands for the DC gain, so it must lie in the pass band.
    if abs(phase[0]) > PASS_BAND_PHASE_DEG:
        raise StudyError(f"the phase at {frequency[0]:g} Hz is {phase[0]:.1f} degrees, so the sweep starts past "
                         "the pass band")
    target = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < target)
    if not len(below):
        raise StudyError(f"the gain never falls 3 dB below its value at {frequency[0]:g} Hz")
    high = int(below[0])
    if high == 0:
        raise StudyError("the gain is 3 dB down at the first point")
    low = high - 1
    fraction = (magnitude[low] - target) / (magnitude[low] - magnitude[high])
    log_f = math.log10(frequency[low]) + fraction * (math.log10(frequency[high]) - math.log10(frequency[low]))
    phase_at = phase[low] + fraction * (phase[high] - phase[low])
    peaking_db = 20 * math.log10(magnitude.max() / magnitude[0])
    return 10 ** log_f, float(phase_at), peaking_db


def excess_phase(phase_deg):
    """Phase lag beyond the 45 degrees of one pole."""
    return -phase_deg - 45.0


def parse_scales(items):
    scales = {}
    for item in items:
        section, _, factor = item.partition("=")
        try:
            scales[section] = float(factor)
        except ValueError:
            raise StudyError(f"--scale takes SECTION=FACTOR, not {item!r}") from None
    return scales


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / "params" / "wlr_ota.toml"))
    parser.add_argument("--scale", nargs="*", default=[])
    parser.add_argument("--out", default="build/studies/follower_phase")
    args = parser.parse_args(argv)
    try:
        with open(args.params, "rb") as handle:
            sizes = scaled_sizes(tomllib.load(handle), parse_scales(args.scale))
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ota.spice").write_text(spice_text(wlr_ota(sizes), args.params))
        (path,) = spice.run(folder, deck(sizes), ["ac.dat"])
        f3db, phase, peaking = corner(*read_response(path))
    except (OSError, tomllib.TOMLDecodeError, RoutingError, StudyError, spice.SpiceError) as error:
        print(f"follower_phase: {error}", file=sys.stderr)
        return 1
    print(f"f_3db_hz = {f3db:.1f}")
    print(f"phase_deg = {phase:.2f}")
    print(f"excess_phase_deg = {excess_phase(phase):.2f}")
    print(f"peaking_db = {peaking:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
