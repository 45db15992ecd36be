"""Copy ratios of the wlr_ota output mirrors at balance, and the systematic offset that they predict.

Usage: python benches/studies/mirror_copy.py [--out build/studies/mirror] [--vl 1.1]

At balance I_out = r2 I2 - r1 I1, with r1 = I(MN1)/I(MG1) and r2 = I(MN2)/I(MG2) * I(MP2)/I(MP1). Each ratio
would be 1 with equal drain voltages. The output crosses zero where I1/I2 = r2/r1, which for a tanh transfer is
V_os = -V_L atanh((r2 - r1)/(r2 + r1)). The sign follows the dc bench: V_os < 0 when the arm 2 path copies high.
"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poisefilter import spice
from poisefilter.build import load
from poisefilter.ota import bias_copy, wlr_ota
from poisefilter.views import spice_text

CORNERS = [("tt", "tt", 27), ("tt_cold", "tt", -20), ("tt_hot", "tt", 85),
           ("ss", "ss", 27), ("ss_cold", "ss", -20), ("ss_hot", "ss", 85),
           ("ff", "ff", 27), ("ff_cold", "ff", -20), ("ff_hot", "ff", 85)]
GROUPS = ("MG1", "MN1", "MG2", "MN2", "MP1", "MP2")


class StudyError(RuntimeError):
    pass


def fingers(comp, group):
    """The instance at the drain end of each of one device's fingers, dummies excluded.

    A finger drawn as a series stack is counted once, by its gate k = 0."""
    names = [device for device in comp.devices
             if device.name.split("_")[0] == group and "dummy" not in device.name
             and device.name.split("_")[2:] in ([], ["0"])]
    if not names:
        raise StudyError(f"wlr_ota has no device {group}")
    return names


def deck(comp, process, temp, vcm, iref, bias):
    lines = [f"* wlr_ota mirror copy ratios at balance, {process} {temp} C", spice.header(process, temp).rstrip(),
             ".include ota.spice",
             "VDD VDD 0 1.5", "VSS VSS 0 0",
             *bias_copy("MR", "VT", bias),
             f"IREF VT VSS {iref:g}",
             f"VINP INP 0 {vcm:g}", f"VINN INN 0 {vcm:g}", f"VOUT OUT 0 {vcm:g}",
             "xdut VDD VSS INP INN OUT VT G1 G2 PM wlr_ota",
             ".control", "set num_threads=1", "op", "echo ratios > copy.dat"]
    for group in GROUPS:
        terms = []
        for device in fingers(comp, group):
            terms.append(f"abs(@m.xdut.x{device.name.lower()}.m{device.model}[id])")
        lines.append(f"let i_{group.lower()} = {' + '.join(terms)}")
        lines.append(f"echo {group} $&i_{group.lower()} >> copy.dat")
    lines += ["echo PM $&v(pm) >> copy.dat", "echo G1 $&v(g1) >> copy.dat", ".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    values = {}
    lines = path.read_text().split("\n")
    if not lines or lines[0].strip() != "ratios":
        raise StudyError(f"{path}: does not start with the line 'ratios'")
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise StudyError(f"{path}:{number}: expected a name and a value, found {line.strip()!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    missing = [name for name in GROUPS + ("PM", "G1") if name not in values]
    if missing:
        raise StudyError(f"{path}: no value for {', '.join(missing)}")
    if any(not values[group] > 0 for group in GROUPS):
        raise StudyError(f"{path}: a device current is not positive")
    return values


def predicted_offset_mv(values, vl_v):
    r1 = values["MN1"] / values["MG1"]
    r2 = values["MN2"] / values["MG2"] * values["MP2"] / values["MP1"]
    return r1, r2, -1e3 * vl_v * math.atanh((r2 - r1) / (r2 + r1))


def run_corner(args):
    name, process, temp, out, vl_v = args
    sizes = load("wlr_ota")
    comp = wlr_ota(sizes)
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota.spice").write_text(spice_text(comp, "params/wlr_ota.toml"))
    text = deck(comp, process, temp, sizes["operating_point"]["vcm_v"], 3e-9, sizes["bias"])
    (path,) = spice.run(folder, text, ["copy.dat"])
    values = read_currents(path)
    return name, values, predicted_offset_mv(values, vl_v)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/mirror")
    parser.add_argument("--vl", type=float, default=1.1, help="V_L in V used for the predicted offset")
    args = parser.parse_args(argv)
    jobs = [(name, process, temp, args.out, args.vl) for name, process, temp in CORNERS]
    try:
        with ProcessPoolExecutor(4) as pool:
            results = list(pool.map(run_corner, jobs))
    except (StudyError, spice.SpiceError) as error:
        print(f"mirror_copy: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8} {'V(PM) V':>8} {'V(G1) V':>8} {'MN1/MG1':>8} {'MN2/MG2':>8} {'MP2/MP1':>8} "
          f"{'r2/r1':>7} {'Vos mV':>8}")
    for name, values, (r1, r2, offset) in results:
        print(f"{name:8} {values['PM']:8.3f} {values['G1']:8.3f} {r1:8.4f} {values['MN2'] / values['MG2']:8.4f} "
              f"{values['MP2'] / values['MP1']:8.4f} {r2 / r1:7.4f} {offset:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
