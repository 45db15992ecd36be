"""How the current of a fuse finger follows OTA2's MG diode over the corners, for a few fuse lengths.

Usage: python benches/studies/fuse_tracking.py [--out build/studies/fuse_tracking]

The fuse gates sit on the MG diodes' gates, so g scales with the current of a fuse finger against MG's
current for the same W/L. A fuse much shorter than MG (params/wlr_ota.toml) follows it poorly, because short
and long nfets move apart in threshold over the process corners. For each corner the study drives MG as drawn with
a fixed current and reads one fuse finger of each length with its gate on MG's gate, its source at VSS and
its drain at 0.3 V. It prints that current per unit W/L over MG's per unit W/L, and each length's spread
against its own value at tt, 27 C.
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poisefilter import spice
from poisefilter.build import load

CORNERS = [("tt", "tt", 27), ("tt_cold", "tt", -20), ("tt_hot", "tt", 85),
           ("ss", "ss", 27), ("ss_cold", "ss", -20), ("ss_hot", "ss", 85),
           ("ff", "ff", 27), ("ff_cold", "ff", -20), ("ff_hot", "ff", 85)]
REFERENCE = "tt"
LENGTHS_UM = (1.0, 2.0, 4.0)
MG_CURRENT = 1.6e-9
DRAIN_V = 0.3
MODEL = "sky130_fd_pr__nfet_01v8_lvt"


class StudyError(RuntimeError):
    pass


def deck(process, temp, gate_sizes, fuse_width_um):
    width, length, fingers = gate_sizes["width_um"], gate_sizes["length_um"], gate_sizes["fingers"]
    lines = [f"* fuse finger against MG, {process} {temp} C", spice.header(process, temp).rstrip(),
             "VD D 0 {:g}".format(DRAIN_V), f"IG 0 G {MG_CURRENT:g}"]
    lines += [f"XMG_{finger} G G 0 0 {MODEL} w={width:g} l={length:g}" for finger in range(fingers)]
    lines += [f"XMF_{index} D G 0 0 {MODEL} w={fuse_width_um:g} l={fuse:g}" for index, fuse in enumerate(LENGTHS_UM)]
    lines += [".control", "set num_threads=1", "op", "echo tracking > tracking.dat"]
    for index in range(len(LENGTHS_UM)):
        lines.append(f"let i_{index} = abs(@m.xmf_{index}.m{MODEL}[id])")
        lines.append(f"echo {index} $&i_{index} >> tracking.dat")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(path):
    """The fuse finger current of each length, in the order of LENGTHS_UM."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[0].strip() != "tracking":
        raise StudyError(f"{path}: does not start with the line 'tracking'")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise StudyError(f"{path}:{number}: expected an index and a value, found {line.strip()!r}")
        try:
            values[int(words[0])] = float(words[1])
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if sorted(values) != list(range(len(LENGTHS_UM))):
        raise StudyError(f"{path}: holds lengths {sorted(values)}, expected 0 to {len(LENGTHS_UM) - 1}")
    if not all(value > 0 for value in values.values()):
        raise StudyError(f"{path}: a fuse current is not positive")
    return [values[index] for index in range(len(LENGTHS_UM))]


def ratios(currents, gate_sizes, fuse_width_um):
    """Each fuse finger's current per unit W/L over MG's."""
    gate_ratio = gate_sizes["width_um"] * gate_sizes["fingers"] / gate_sizes["length_um"]
    return [current / (fuse_width_um / length) / (MG_CURRENT / gate_ratio)
            for current, length in zip(currents, LENGTHS_UM)]


def spread(by_corner, reference=REFERENCE):
    """Least and greatest of each length's ratio over the corners, as fractions of the reference corner's."""
    if reference not in by_corner:
        raise StudyError(f"no result for the reference corner {reference}")
    base = by_corner[reference]
    lows, highs = [], []
    for index in range(len(base)):
        relative = [values[index] / base[index] - 1 for values in by_corner.values()]
        lows.append(min(relative))
        highs.append(max(relative))
    return lows, highs


def run_corner(args):
    name, process, temp, out = args
    gate_sizes = load("wlr_ota")["gate_degeneration"]
    fuse_width_um = load("fuse_section")["fuse"]["width_um"]
    folder = Path(out) / name
    (path,) = spice.run(folder, deck(process, temp, gate_sizes, fuse_width_um), ["tracking.dat"])
    return name, ratios(read_currents(path), gate_sizes, fuse_width_um)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/fuse_tracking")
    args = parser.parse_args(argv)
    jobs = [(name, process, temp, args.out) for name, process, temp in CORNERS]
    try:
        with ProcessPoolExecutor(4) as pool:
            by_corner = dict(pool.map(run_corner, jobs))
        lows, highs = spread(by_corner)
    except (StudyError, spice.SpiceError) as error:
        print(f"fuse_tracking: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8} " + " ".join(f"{f'L = {length:g} um':>11}" for length in LENGTHS_UM))
    for name, values in by_corner.items():
        print(f"{name:8} " + " ".join(f"{value:11.3f}" for value in values))
    print(f"{'low':8} " + " ".join(f"{100 * low:10.1f}%" for low in lows))
    print(f"{'high':8} " + " ".join(f"{100 * high:10.1f}%" for high in highs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
