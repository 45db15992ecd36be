"""Reverse leakage of the input wells on V1 and VOUT at ff, 85 C, by hand from the kit's n-well diode model.

Usage: python benches/studies/well_leakage.py [--out build/studies/well_leakage]

Magic does not extract the n-well to substrate diode, so no bench sees this leakage. Each OTA input is the
n-well of MW and the n-well of MB, both tied to the pin. V1 holds OTA1's INN and OTA2's INP, and VOUT holds
OTA2's INN and the next section's INP, so each node carries two inputs. The saturation current follows the
standard junction law of the model card (JS per um2 and JSW per um of perimeter at TREF, scaled with EG and
XTI), and the script checks the hand value against the kit's diode in ngspice at the same bias.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from poisefilter import spice

MODEL_NAME = "sky130_fd_pr__model__parasitic__diode_ps2nw"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15

# the MW and MB wells of one input, from the merged n-well of build/gds/wlr_ota.gds (tests check them)
INPUT_WELLS = ({"device": "MW", "area_um2": 38.1, "perimeter_um": 25.6},
               {"device": "MB", "area_um2": 12.5, "perimeter_um": 14.9})
INPUTS_PER_NODE = 2

TEMP_C = 85.0
REVERSE_V = 0.7
CARD_KEYS = ("js", "jsw", "n", "eg", "xti", "tref")


class StudyError(RuntimeError):
    pass


def model_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "ngspice" / "parasitics" / f"{MODEL_NAME}.model.spice"
    if not path.is_file():
        raise StudyError(f"no n-well diode model at {path}")
    return path


def card(path):
    """The leakage parameters of the model card."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$", line)
        if match and match[1].lower() in CARD_KEYS:
            values[match[1].lower()] = float(match[2])
    missing = [key for key in CARD_KEYS if key not in values]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)} in the model card")
    return values


def saturation_current(values, area_um2, perimeter_um, temp_c):
    """I_S of one well at temp_c: the SPICE law IS(T) = IS (T/Tnom)^(XTI/N) exp((T/Tnom - 1) EG / (N k T / q))."""
    nominal = values["tref"] + KELVIN
    kelvin = temp_c + KELVIN
    ratio = kelvin / nominal
    thermal = BOLTZMANN_OVER_CHARGE * kelvin
    scale = ratio ** (values["xti"] / values["n"]) * math.exp((ratio - 1) * values["eg"] / (values["n"] * thermal))
    return (values["js"] * area_um2 + values["jsw"] * perimeter_um) * scale


def reverse_current(values, area_um2, perimeter_um, temp_c, reverse_v):
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN)
    saturation = saturation_current(values, area_um2, perimeter_um, temp_c)
    return saturation * (1 - math.exp(-reverse_v / (values["n"] * thermal)))


def node_hand(values, temp_c=TEMP_C, reverse_v=REVERSE_V):
    one = sum(reverse_current(values, well["area_um2"], well["perimeter_um"], temp_c, reverse_v)
              for well in INPUT_WELLS)
    return INPUTS_PER_NODE * one


def deck(path, temp_c=TEMP_C, reverse_v=REVERSE_V):
    lines = [f"* input wells of one section node against the substrate, {temp_c:g} C",
             f".include {path}",
             # the capacitance multipliers of the corner files do not touch the leakage
             f".param {MODEL_NAME}__ajunction_mult=1 {MODEL_NAME}__pjunction_mult=1",
             f".temp {temp_c:g}",
             # ngspice puts GMIN across every junction, 2.8 pA at this bias, so it is set far below the leakage
             ".option gmin=1e-22",
             f"VW well 0 {reverse_v:g}"]
    index = 0
    for _ in range(INPUTS_PER_NODE):
        for well in INPUT_WELLS:
            lines.append(f"D{index} 0 well {MODEL_NAME} area={well['area_um2']:g} pj={well['perimeter_um']:g}")
            index += 1
    lines += [".control", "set num_threads=1", "op", "let leak = -i(vw)", "echo leak $&leak > leak.dat", ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_leak(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "leak":
        raise StudyError(f"{path}: expected 'leak VALUE', found {' '.join(words)!r}")
    try:
        value = float(words[1])
    except ValueError:
        raise StudyError(f"{path}: not a number in {words[1]!r}") from None
    if not value > 0:
        raise StudyError(f"{path}: leakage {value:g} A is not positive")
    return value


def simulated(folder):
    (path,) = spice.run(folder, deck(model_path()), ["leak.dat"])
    return read_leak(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/well_leakage")
    args = parser.parse_args(argv)
    try:
        values = card(model_path())
        hand = node_hand(values)
        simulation = simulated(Path(args.out))
    except (StudyError, spice.SpiceError) as error:
        print(f"well_leakage: {error}", file=sys.stderr)
        return 1
    print(f"{MODEL_NAME}: " + ", ".join(f"{key} {values[key]:g}" for key in CARD_KEYS))
    for well in INPUT_WELLS:
        one = reverse_current(values, well["area_um2"], well["perimeter_um"], TEMP_C, REVERSE_V)
        print(f"{well['device']} well, {well['area_um2']:g} um2 and {well['perimeter_um']:g} um: {1e12 * one:.4g} pA")
    print(f"one node, {INPUTS_PER_NODE} inputs at {REVERSE_V:g} V and {TEMP_C:g} C: {1e12 * hand:.4g} pA by hand, "
          f"{1e12 * simulation:.4g} pA in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
