"""Which connection of the bump pair comes closest to eq. (4), from a dc sweep of each candidate.

Each candidate is the wlr_ota core plus one bump branch, on the dc bench at the sizes of
params/wlr_ota.toml. We fit V_L with the dc tanh fit (I_B held at I_ref), take the normalised
cubic term k = c3 / c1^3 of I_out / I_ref over V_d within 0.3 V_L of the zero crossing, and read
the bump branch share of I_MT at the sweep point nearest V_d = 0.

The pick is the candidate with the least distance

    d = |widening - 3/2| / (3/2 - 1) + |k - k4(2)| / |k4(0) - k4(2)|

where widening is V_L over V_L of the core without a bump pair and k4(w) is the cubic term of
eq. (4) (k4(2) = 0, k4(0) = -1/3 for tanh). Each term is the miss as a fraction of the step that
eq. (4) at w = 2 makes from the plain core, so the bare core scores about 2 and eq. (4) scores 0.
A tie goes to the candidate listed first. The core without a bump pair is the reference and is
never picked, nor is a candidate whose fit failed.

Every finger is written as its own instance of the per-finger width, so each device has
W = width_um * fingers, as drawn. The drawn cell's dummies are left out.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poisefilter import cubic, dcfit, spice
from poisefilter.build import load
from poisefilter.ota import bias_copy
from poisefilter.primitives import series
from poisefilter.tech import MODELS

CANDIDATES = ("none", "1", "2", "3")
REFERENCE = "none"

VDD_V = 1.5
IREF = 3e-9
SWEEP = (-0.25, 1.5, 0.01)
CUBIC_WINDOW_VL = 0.3
DATA = "sweep.dat"
COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vout)", "v(xdut.a1)", "v(xdut.a2)", "mb1_source", "mb2_source",
           "iref", "imt", "ibump")

# eq. (4) at w = 2
TARGET_WIDENING = 1.5
TARGET_K = cubic.eq4_k(2)
K_STEP = abs(cubic.eq4_k(0) - TARGET_K)

# device, size group, drain, gate, source, body
CORE = [
    ("MT", "bias", "mt", "VT", "VDD", "VDD"),
    ("MS1", "degeneration", "a1", "a1", "vc", "vc"),
    ("MS2", "degeneration", "a2", "a2", "vc", "vc"),
    ("MW1", "well_input", "G1", "G1", "a1", "INP"),
    ("MW2", "well_input", "G2", "G2", "a2", "INN"),
    ("MG1", "gate_degeneration", "G1", "G1", "VSS", "VSS"),
    ("MG2", "gate_degeneration", "G2", "G2", "VSS", "VSS"),
    ("MN1", "gate_degeneration", "OUT", "G1", "VSS", "VSS"),
    ("MN2", "gate_degeneration", "PM", "G2", "VSS", "VSS"),
    ("MP1", "output_mirror", "PM", "PM", "VDD", "VDD"),
    ("MP2", "output_mirror", "OUT", "PM", "VDD", "VDD"),
]

# The bump probe sits at MB2's drain, so MB1's source is on its own net in every candidate.
BUMP = {
    "none": [],
    "1": [("MB1", "bump", "m", "G1", "vc", "INP"),
          ("MB2", "bump", "b2", "G2", "m", "INN")],
    "2": [("MB1", "bump", "m", "G1", "a1", "INP"),
          ("MB2", "bump", "b2", "G2", "m", "INN")],
    "3": [("MS3", "bump_diode", "a3", "a3", "vc", "vc"),
          ("MB1", "bump", "m", "G1", "a3", "INP"),
          ("MB2", "bump", "b2", "G2", "m", "INN")],
}
PROBE_RETURN = {"1": "VSS", "2": "a2", "3": "VSS"}
# well junctions of MB1 and MB2 for the dc fit window; without a bump pair only the MW ones remain
BUMP_SOURCES = {"none": ("a1", "a2"), "1": ("vc", "m"), "2": ("a1", "m"), "3": ("a3", "m")}


class RunError(RuntimeError):
    pass


class PickError(RuntimeError):
    pass


# netlist

def pfet_or_nfet(name):
    return "nfet" if name.startswith(("MG", "MN")) else "pfet"


def device_lines(name, size, drain, gate, source, body):
    """One instance a gate, a finger drawn as a series stack where the params give one."""
    model = MODELS[pfet_or_nfet(name)]
    lines = []
    for finger in range(size["fingers"]):
        for instance, high, low in series(name, finger, size.get("stack", 1), drain, source):
            lines.append(f"X{instance} {high} {gate} {low} {body} {model} w={size['width_um']:g} "
                         f"l={size['length_um']:g}")
    return lines


def core_netlist(sizes, candidate):
    if candidate not in BUMP:
        raise ValueError(f"unknown candidate {candidate!r}, expected one of {', '.join(CANDIDATES)}")
    lines = [".subckt core VDD VSS INP INN OUT VT"]
    for name, group, drain, gate, source, body in CORE + BUMP[candidate]:
        lines += device_lines(name, sizes[group], drain, gate, source, body)
    lines.append("VMT mt vc 0")
    if candidate in PROBE_RETURN:
        lines.append(f"VBUMP b2 {PROBE_RETURN[candidate]} 0")
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


def bench_deck(sizes, candidate, process, temp_c):
    vcm = sizes["operating_point"]["vcm_v"]
    mb1_source, mb2_source = BUMP_SOURCES[candidate]
    bump_current = "i(v.xdut.vbump)" if candidate in PROBE_RETURN else "0*v(inp)"
    start, stop, step = SWEEP
    return "\n".join([
        f"* wlr_ota bump candidate {candidate}: dc transfer with the tail and bump branch probed",
        "* written by benches/studies/bump_candidates.py from params/wlr_ota.toml",
        spice.header(process, temp_c),
        f".param vdd={VDD_V:g} iref={IREF:g} vcm={vcm:g}",
        "",
        core_netlist(sizes, candidate),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* bias from a copy of MT",
        *bias_copy("MR", "VT", sizes["bias"]),
        "IREF VT VSS {iref}",
        "",
        "VINP INP 0 {vcm}",
        "VINN INN 0 {vcm}",
        "VOUT OUT 0 {vcm}",
        "xdut VDD VSS INP INN OUT VT core",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VINP {start:g} {stop:g} {step:g}",
        "let iref = 0*v(inp) + @iref[dc]",
        f"let mb1_source = v(xdut.{mb1_source})",
        f"let mb2_source = v(xdut.{mb2_source})",
        "let imt = i(v.xdut.vmt)",
        f"let ibump = {bump_current}",
        f"wrdata {DATA} v(inp) v(inn) i(vout) v(xdut.a1) v(xdut.a2) mb1_source mb2_source iref imt ibump",
        ".endc",
        ".end",
        "",
    ])


# measurement

@dataclass(frozen=True)
class Row:
    name: str
    share: float
    vl_v: float = math.nan
    k: float = math.nan
    widening: float = math.nan
    failure: str = ""

    @property
    def hand_widening(self):
        return 1 / (1 - self.share) if self.share < 1 else math.inf

    @property
    def distance(self):
        return abs(self.widening - TARGET_WIDENING) / (TARGET_WIDENING - 1) + abs(self.k - TARGET_K) / K_STEP


def read_run(folder):
    """The sweep of one run folder as a dc fit sweep, with I_MT and the bump current."""
    path = Path(folder) / DATA
    data = spice.read_wrdata(path, COLUMNS, RunError)
    data = data[np.argsort(data[:, 1], kind="stable")]
    if np.any(np.diff(data[:, 1]) <= 0):
        raise RunError(f"{path}: V(INP) repeats a value")
    iref = data[:, 8]
    if iref[0] <= 0 or np.any(iref != iref[0]):
        raise RunError(f"{path}: iref must be one positive value, found {iref.min():g} to {iref.max():g}")
    sweep = dcfit.Sweep(*(data[:, column] for column in range(1, 8)), iref=float(iref[0]))
    return sweep, data[:, 9], data[:, 10]


def measure(folder, name):
    """One candidate's row, without the widening. A failed fit goes in the row; a bad run raises."""
    sweep, imt, ibump = read_run(folder)

    # share at balance, a tie to the lower V_d
    balance = int(np.argmin(np.abs(sweep.vd)))
    if not imt[balance] > 0:
        raise RunError(f"{folder}: I_MT at balance is {imt[balance]:.4g} A")
    share = float(ibump[balance] / imt[balance])

    try:
        result = dcfit.fit(sweep)
        part = dcfit.window(sweep)
        terms = cubic.extract(sweep.vd[part], sweep.iout[part] / sweep.iref, CUBIC_WINDOW_VL * result.vl_v)
    except (dcfit.FitError, cubic.CubicError) as error:
        return Row(name, share, failure=str(error))
    return Row(name, share, vl_v=result.vl_v, k=terms.k)


def widen(rows):
    """The rows with their widening over the reference, which must have a fit."""
    reference = next((row for row in rows if row.name == REFERENCE), None)
    if reference is None:
        raise PickError(f"no run of the reference {REFERENCE!r}")
    if reference.failure:
        raise PickError(f"the reference {REFERENCE!r} has no fit: {reference.failure}")
    return [row if row.failure else Row(row.name, row.share, row.vl_v, row.k, row.vl_v / reference.vl_v)
            for row in rows]


def pick(rows):
    """The fitted candidate of least distance to eq. (4), the first listed on a tie."""
    fitted = [row for row in rows if row.name != REFERENCE and not row.failure]
    if not fitted:
        raise PickError("no candidate has a fit")
    for row in fitted:
        if not math.isfinite(row.distance):
            raise PickError(f"candidate {row.name}: distance to eq. (4) is {row.distance}")
    return min(fitted, key=lambda row: row.distance)


# runs

def run_candidate(out, sizes, name, process, temp_c):
    folder = Path(out) / f"candidate_{name}"
    spice.run(folder, bench_deck(sizes, name, process, temp_c), [DATA])
    return measure(folder, name)


def run_all(out, names, process="tt", temp_c=27.0, sizes=None):
    """Rows of the named candidates in that order; a failed run raises after every run has ended."""
    sizes = sizes or load("wlr_ota")
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = [pool.submit(run_candidate, out, sizes, name, process, temp_c) for name in names]
    rows, errors = [], []
    for name, future in zip(names, futures):
        try:
            rows.append(future.result())
        except (spice.SpiceError, RunError) as error:
            errors.append(f"candidate {name}: {error}")
    if errors:
        raise RunError("\n".join(errors))
    return rows


def table(rows):
    lines = [f"{'candidate':<10} {'V_L (V)':>8} {'widening':>9} {'k':>8} {'share':>7} {'hand':>8} {'distance':>9}"]
    for row in rows:
        share = f"{row.share:7.3f} {row.hand_widening:8.3f}"
        if row.failure:
            lines.append(f"{row.name:<10} {'-':>8} {'-':>9} {'-':>8} {share} {'-':>9}  fit failed: {row.failure}")
        else:
            distance = "-" if row.name == REFERENCE else f"{row.distance:.3f}"
            lines.append(f"{row.name:<10} {row.vl_v:8.3f} {row.widening:9.3f} {row.k:8.3f} {share} {distance:>9}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/bump")
    parser.add_argument("--process", default="tt", choices=spice.PROCESSES)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--bump-diode", nargs=2, type=float, metavar=("W_UM", "L_UM"),
                        help="MS3 size in place of the params' [bump_diode], for the bump strength attempts")
    parser.add_argument("--bump-fingers", type=int, help="fingers of MB1 and MB2 in place of the params' [bump]")
    args = parser.parse_args(argv)

    sizes = load("wlr_ota")
    if args.bump_diode:
        sizes["bump_diode"].update(width_um=args.bump_diode[0], length_um=args.bump_diode[1])
    if args.bump_fingers:
        sizes["bump"]["fingers"] = args.bump_fingers
    try:
        rows = widen(run_all(args.out, CANDIDATES, args.process, args.temp, sizes))
    except (RunError, spice.SpiceError, PickError) as error:
        print(f"bump_candidates: {error}", file=sys.stderr)
        return 1
    print(f"{args.process}, {args.temp:g} C, I_ref = {IREF * 1e9:g} nA; k over V_d within {CUBIC_WINDOW_VL:g} V_L "
          f"of the crossing; hand = 1 / (1 - share)")
    print(table(rows))

    try:
        chosen = pick(rows)
    except PickError as error:
        print(f"bump_candidates: {error}", file=sys.stderr)
        return 1
    fitted = sum(1 for row in rows if row.name != REFERENCE and not row.failure)
    print(f"picked candidate {chosen.name}: distance {chosen.distance:.3f} "
          f"(widening {chosen.widening:.3f} against {TARGET_WIDENING:g}, k {chosen.k:.3f} against {TARGET_K:g}), "
          f"the least of {fitted} fitted candidates")
    return 0


if __name__ == "__main__":
    sys.exit(main())
