"""Input DC level V_CM of wlr_ota against V_L, input leakage and follower offset, at tt 27 C and ff 85 C.

Usage: python benches/studies/vcm_study.py [--out build/studies/vcm] [--jobs 4]

Each point of the grid (V_CM from 0.50 V to 0.80 V in 0.05 V steps) is one ngspice run in its own folder. The run
holds the dc bench (I_ref = 3 nA, INN and OUT at V_CM, INP swept) and, beside it, the OTA as a unity-gain follower
biased for the 100 Hz end (I_ref = 0.8 nA, no load, one .op with INP at V_CM).

Choice rule. We take the lowest V_CM of the grid that passes all three tests at ff, 85 C:

- the dc fit gives figures, and it misses the tanh by at most 0.045 I_B rms (0.9 of the limit at which the fit
  refuses the sweep, because later sizing will move it),
- the input leakage at balance, the larger magnitude of the currents into the INP and INN wells, is at most 8 pA,
  which is 1% of the 0.8 nA bias at the 100 Hz end and keeps the leakage offset I_leak V_L / I_B near 10 mV,
- the follower offset |OUT - INP| is at most 1.25 times the least of the whole grid.

gmin is set to 1e-15 S, since the default 1e-12 S across each junction reads as several pA. The generated
schematic has no junction areas, so its leakage is near zero. --netlist takes the extracted subcircuit instead
(signoff extract), whose junctions carry the drawn areas.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poisefilter import dcfit, spice
from poisefilter.build import load
from poisefilter.ota import bias_copy, wlr_ota
from poisefilter.views import spice_text

GRID_V = tuple(round(0.50 + 0.05 * step, 2) for step in range(7))
CORNERS = (("tt", 27), ("ff", 85))
RULE_CORNER = ("ff", 85)

VDD_V = 1.5
DC_IREF_A = 3e-9
FOLLOWER_IREF_A = 0.8e-9

LEAK_LIMIT_PA = 8.0
# Later sizing moves the ff, 85 C fit, so we keep 10 % of the fit's own limit in hand.
FIT_RMS_LIMIT = 0.9 * dcfit.MAX_RMS
OFFSET_MARGIN = 1.25
MAX_JOBS = 4
# The default gmin of 1e-12 S across each junction would read as several pA of leakage.
GMIN_S = 1e-15

DC_FILE, LEAK_FILE, FOLLOWER_FILE = "dc.dat", "leak.dat", "follower.dat"
LEAK_COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vinp)", "i(vinn)")
# With wr_singlescale an .op plot takes its first vector as the scale column, so its name is not checked.
FOLLOWER_COLUMNS = (None, "v(fin)", "v(fout)", "i(vfin)")
SOURCE = "params/wlr_ota.toml"


class StudyError(RuntimeError):
    pass


class NoChoice(StudyError):
    pass


@dataclass(frozen=True)
class Figures:
    process: str
    temp_c: float
    vcm_v: float
    fit: dcfit.Fit | None
    fit_error: str | None
    leak_pa: float
    a1_mv: float
    follower_mv: float
    follower_leak_pa: float

    @property
    def corner(self):
        return (self.process, self.temp_c)


@dataclass(frozen=True)
class Candidate:
    vcm_v: float
    fit_error: str | None
    leak_pa: float
    follower_mv: float
    fit_rms: float = 0.0


# deck

def deck(sizes, process, temp_c, vcm_v, netlist=None):
    subckt = Path(netlist).read_text() if netlist else spice_text(wlr_ota(sizes), SOURCE)
    lines = [f"* wlr_ota V_CM study, {process} {temp_c:g} C, V_CM = {vcm_v:g} V, "
             f"written by benches/studies/vcm_study.py",
             spice.header(process, temp_c).rstrip(),
             f".option gmin={GMIN_S:g}",
             f".param vdd={VDD_V:g} iref={DC_IREF_A:g} iref_follower={FOLLOWER_IREF_A:g} vcm={vcm_v:g}",
             "", subckt,
             "VDD VDD 0 {vdd}", "VSS VSS 0 0", "",
             "* dc transfer",
             *bias_copy("MR", "VT", sizes["bias"]),
             "IREF VT VSS {iref}",
             "VINP INP 0 {vcm}", "VINN INN 0 {vcm}", "VOUT OUT 0 {vcm}",
             "xdut VDD VSS INP INN OUT VT G1 G2 PM wlr_ota", "",
             "* follower at the 100 Hz bias",
             *bias_copy("MRF", "FVT", sizes["bias"]),
             "IREFF FVT VSS {iref_follower}",
             "VFIN FIN 0 {vcm}",
             "xfollower VDD VSS FIN FOUT FOUT FVT FG1 FG2 FPM wlr_ota", "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "dc VINP -0.25 1.5 10m",
             "let iref = 0*v(inp) + @iref[dc]",
             f"wrdata {DC_FILE} v(inp) v(inn) i(vout) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.m) iref",
             f"wrdata {LEAK_FILE} v(inp) v(inn) i(vinp) i(vinn)",
             "op",
             f"wrdata {FOLLOWER_FILE} v(fin) v(fout) i(vfin)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# run folder

def read_table(path, columns):
    return spice.read_wrdata(path, columns, StudyError)


def balance_index(sweep):
    """Point nearest V_d = 0, the lower V_d on a tie, as in the dc fit."""
    return int(np.argmin(np.abs(sweep.vd)))


def well_leakage(path, sweep):
    """Current into the INP and INN wells at balance in pA, the one of larger magnitude (INP on a tie)."""
    data = read_table(path, LEAK_COLUMNS)
    data = data[np.argsort(data[:, 1], kind="stable")]
    if len(data) != len(sweep.inp) or not np.allclose(data[:, 1], sweep.inp, rtol=0, atol=1e-9):
        raise StudyError(f"{path}: V(INP) does not follow the sweep of {DC_FILE}")
    row = data[balance_index(sweep)]

    # i(V) is the current into the source's positive node, so the well takes its negative
    into_inp, into_inn = -1e12 * row[3], -1e12 * row[4]
    return float(into_inp if abs(into_inp) >= abs(into_inn) else into_inn)


def follower(path):
    """OUT - INP in mV and the current into INP in pA."""
    data = read_table(path, FOLLOWER_COLUMNS)
    if len(data) != 1:
        raise StudyError(f"{path}: {len(data)} rows, expected the one row of an .op")
    _, vin, vout, iin = data[0]
    return float(1e3 * (vout - vin)), float(-1e12 * iin)


def measure(folder, process, temp_c, vcm_v):
    folder = Path(folder)
    try:
        sweep = dcfit.read_sweep(folder / DC_FILE)
    except dcfit.FitError as error:
        raise StudyError(str(error)) from None
    try:
        result, reason = dcfit.fit(sweep), None
    except dcfit.FitError as error:
        result, reason = None, str(error)

    balance = balance_index(sweep)
    a1_mv = float(1e3 * (sweep.a1[balance] - sweep.inn[balance]))
    leak_pa = well_leakage(folder / LEAK_FILE, sweep)
    follower_mv, follower_leak_pa = follower(folder / FOLLOWER_FILE)
    return Figures(process, temp_c, vcm_v, result, reason, leak_pa, a1_mv, follower_mv, follower_leak_pa)


def run_point(out, sizes, process, temp_c, vcm_v, netlist=None):
    folder = Path(out) / f"{process}_{temp_c:g}C" / f"vcm_{vcm_v:.2f}"
    spice.run(folder, deck(sizes, process, temp_c, vcm_v, netlist), [DC_FILE, LEAK_FILE, FOLLOWER_FILE])
    return measure(folder, process, temp_c, vcm_v)


# choice

def choose(candidates):
    """The chosen candidate and, for every V_CM, the list of tests it fails (empty when it passes)."""
    if not candidates:
        raise NoChoice("no V_CM to choose from")
    levels = [candidate.vcm_v for candidate in candidates]
    if len(set(levels)) != len(levels):
        raise StudyError(f"V_CM repeats in {levels}")
    for candidate in candidates:
        if not (math.isfinite(candidate.leak_pa) and math.isfinite(candidate.follower_mv)):
            raise StudyError(f"V_CM = {candidate.vcm_v:.2f} V has a figure that is not finite")

    least = min(abs(candidate.follower_mv) for candidate in candidates)
    reasons = {}
    for candidate in sorted(candidates, key=lambda item: item.vcm_v):
        misses = []
        if candidate.fit_error is not None:
            misses.append(f"dc fit refused ({candidate.fit_error})")
        elif not candidate.fit_rms <= FIT_RMS_LIMIT:
            misses.append(f"dc fit misses by {candidate.fit_rms:.4f} I_B rms, above {FIT_RMS_LIMIT:.3f}")
        if abs(candidate.leak_pa) > LEAK_LIMIT_PA:
            misses.append(f"leakage {abs(candidate.leak_pa):.2f} pA above {LEAK_LIMIT_PA:g} pA")
        if abs(candidate.follower_mv) > OFFSET_MARGIN * least:
            misses.append(f"follower offset {abs(candidate.follower_mv):.1f} mV above {OFFSET_MARGIN:g} x "
                          f"{least:.1f} mV")
        reasons[candidate.vcm_v] = misses

    passing = [candidate for candidate in candidates if not reasons[candidate.vcm_v]]
    if not passing:
        detail = "; ".join(f"{level:.2f} V: {', '.join(misses)}" for level, misses in reasons.items())
        raise NoChoice(f"no V_CM passes ({detail})")
    return min(passing, key=lambda item: item.vcm_v), reasons


# report

def table(figures):
    head = ("V_CM V", "corner", "V_L V", "V_L ss V", "V_os mV", "rms I_B", "leak pA", "a1-VCM mV", "fol mV", "fol leak pA")
    rows = []
    for item in sorted(figures, key=lambda item: (item.vcm_v, item.process != "tt")):
        if item.fit is None:
            fitted = ["-", "-", "-", "-"]
        else:
            fitted = [f"{item.fit.vl_v:.3f}", f"{item.fit.vl_small_v:.3f}", f"{1e3 * item.fit.vos_v:.1f}",
                      f"{item.fit.rms:.4f}"]
        rows.append([f"{item.vcm_v:.2f}", f"{item.process} {item.temp_c:g} C", *fitted, f"{item.leak_pa:.2f}",
                     f"{item.a1_mv:.0f}", f"{item.follower_mv:.1f}", f"{item.follower_leak_pa:.2f}"])
    widths = [max(len(row[column]) for row in [head, *rows]) for column in range(len(head))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [head, *rows]]
    for item in figures:
        if item.fit_error is not None:
            lines.append(f"fit refused at {item.process} {item.temp_c:g} C, V_CM = {item.vcm_v:.2f} V: {item.fit_error}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/vcm")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--netlist", help="wlr_ota subcircuit to use in place of the generated schematic, "
                                           "such as the extracted one from signoff extract")
    args = parser.parse_args(argv)
    if args.netlist and not Path(args.netlist).is_file():
        parser.error(f"no netlist at {args.netlist}")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    sizes = load("wlr_ota")
    out = Path(args.out).resolve()
    points = [(process, temp_c, vcm_v) for process, temp_c in CORNERS for vcm_v in GRID_V]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_point, out, sizes, *point, args.netlist) for point in points]
    figures, failures = [], []
    for point, future in zip(points, futures):
        try:
            figures.append(future.result())
        except (StudyError, spice.SpiceError) as error:
            failures.append(f"{point[0]} {point[1]:g} C, V_CM = {point[2]:.2f} V: {error}")

    if figures:
        print(table(figures))
    if failures:
        for failure in failures:
            print(f"vcm_study: run failed: {failure}", file=sys.stderr)
        return 1

    candidates = [Candidate(item.vcm_v, item.fit_error, item.leak_pa, item.follower_mv,
                            item.fit.rms if item.fit else math.nan)
                  for item in figures if item.corner == RULE_CORNER]
    try:
        chosen, reasons = choose(candidates)
    except NoChoice as error:
        print(f"vcm_study: {error}", file=sys.stderr)
        return 1
    print()
    for level, misses in reasons.items():
        print(f"V_CM = {level:.2f} V: {', '.join(misses) if misses else 'passes'}")
    print(f"chosen V_CM = {chosen.vcm_v:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
