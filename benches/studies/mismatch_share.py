"""Offset sigma of wlr_ota that each device group's mismatch gives on its own, from the dc bench at tt, 27 C.

Usage: python benches/studies/mismatch_share.py [--out build/studies/mismatch] [--samples 40] [--jobs 4]
       [--groups MP MN ...]

Every case runs the dc bench (benches/dc.sp, on the subcircuit built from params/wlr_ota.toml) at seeds 1 to N. In
the case of one group, every other kit device of the OTA and of the bench's bias copy gets mult = 10000. The kit's
mult divides only the mismatch term of delvto, by sqrt(l w mult), and leaves the current alone, so those devices
keep their nominal behaviour. The seed fixes the draw of each instance, so a group sees the same threshold shifts
in its own case and in the case "all", where nothing is scaled away.

The offset of a sample is V_d at the rising zero crossing of I_out nearest V_d = 0, inside the fit window of the dc
fit. It needs no tanh fit, so a sample whose curve misses the tanh still counts.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poisefilter import dcfit, spice
from poisefilter.build import ROOT, load
from poisefilter.ota import wlr_ota
from poisefilter.views import spice_text

GROUPS = {
    "MP": ("MP1", "MP2"),
    "MN": ("MN1", "MN2"),
    "MW": ("MW1", "MW2"),
    "MG": ("MG1", "MG2"),
    "MS": ("MS1", "MS2"),
    "MB": ("MB1", "MB2"),
    "MS3": ("MS3",),
    "MT": ("MT",),
    "MR": ("MR",),  # the bench's bias copy of MT
}
ALL = "all"
SCALE_AWAY = 10000
PROCESS, TEMP_C, VDD_V = "tt", 27, 1.5
BENCH = ROOT / "benches" / "dc.sp"
SOURCE = "params/wlr_ota.toml"
KIT_PREFIX = "sky130_fd_pr__"
MULT = re.compile(r"\bmult\s*=", re.IGNORECASE)
MAX_JOBS = 8


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Share:
    group: str
    offsets_mv: tuple

    @property
    def sigma_mv(self):
        return float(np.std(self.offsets_mv, ddof=1))

    @property
    def mean_mv(self):
        return float(np.mean(self.offsets_mv))


def instance(line):
    """Name of a kit device instance line without its X, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or not any(word.startswith(KIT_PREFIX) for word in words):
        return None
    return words[0][1:]


def keeps(name, group):
    """Whether a case keeps the mismatch of one instance. Dummies never count as their own group."""
    if group == ALL:
        return True
    if group not in GROUPS:
        raise StudyError(f"unknown group {group!r}, expected one of {', '.join(GROUPS)} or {ALL}")
    return name.split("_")[0] in GROUPS[group] and "dummy" not in name


def scaled(text, group):
    """A netlist or deck with mult = 10000 on every kit instance whose mismatch the case does not keep."""
    lines = []
    for line in text.splitlines():
        name = instance(line)
        if name is not None and not keeps(name, group):
            if MULT.search(line):
                raise StudyError(f"instance {name} already has a mult")
            line = f"{line} mult={SCALE_AWAY}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kept_instances(text, group):
    return {name for name in map(instance, text.splitlines()) if name is not None and keeps(name, group)}


def deck(bench_text, group, seed):
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{BENCH} has no title line")
    body = scaled("\n".join(lines[1:]), group)
    return (f"{lines[0]}, {group} mismatch kept, seed {seed}\n" + spice.header(PROCESS, TEMP_C, seed)
            + f".param vdd={VDD_V:g}\n.include ota.spice\n" + body)


def offset_mv(path):
    """Offset of one sample from the dc bench's sweep. A missing or garbled file raises StudyError."""
    try:
        sweep = dcfit.read_sweep(path)
        part = dcfit.window(sweep)
    except dcfit.FitError as error:
        message = str(error)
        raise StudyError(message if message.startswith(str(path)) else f"{path}: {message}") from None
    crossings = dcfit.rising_crossings(sweep.vd[part], sweep.iout[part])
    if not len(crossings):
        raise StudyError(f"{path}: I_out has no rising zero crossing in the fit window")
    return 1e3 * float(crossings[np.argmin(np.abs(crossings))])


def run_sample(job):
    group, seed, out = job
    folder = Path(out) / group / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice_text(wlr_ota(load("wlr_ota")), SOURCE)
    (folder / "ota.spice").write_text(scaled(text, group))
    (path,) = spice.run(folder, deck(BENCH.read_text(), group, seed), ["dc.dat"])
    return group, seed, offset_mv(path)


def collect(results, groups, seeds):
    offsets = {group: {} for group in groups}
    for group, seed, value in results:
        if group not in offsets:
            raise StudyError(f"a result for group {group}, which the study did not ask for")
        offsets[group][seed] = value
    shares = []
    for group in groups:
        missing = [seed for seed in seeds if seed not in offsets[group]]
        if missing:
            raise StudyError(f"group {group} has no offset for seeds {missing}")
        shares.append(Share(group, tuple(offsets[group][seed] for seed in seeds)))
    return shares


def ranked(shares):
    """Single-group shares from the largest sigma down, the case "all" left out; a tie keeps the given order."""
    return sorted((share for share in shares if share.group != ALL), key=lambda share: -share.sigma_mv)


def root_sum_square(shares):
    return math.sqrt(sum(share.sigma_mv ** 2 for share in shares))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/mismatch")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--groups", nargs="+", default=[*GROUPS, ALL])
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("at least two samples are needed for a sigma")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be from 1 to {MAX_JOBS}")
    for group in args.groups:
        if group != ALL and group not in GROUPS:
            parser.error(f"unknown group {group}")

    seeds = list(range(1, args.samples + 1))
    jobs = [(group, seed, args.out) for group in args.groups for seed in seeds]
    try:
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run_sample, jobs))
        shares = collect(results, args.groups, seeds)
    except (StudyError, spice.SpiceError) as error:
        print(f"mismatch_share: {error}", file=sys.stderr)
        return 1

    print(f"{'group':6} {'sigma mV':>9} {'mean mV':>8} {'min mV':>8} {'max mV':>8}  (seeds 1 to {args.samples}, "
          f"{PROCESS} {TEMP_C} C)")
    singles = ranked(shares)
    for share in singles + [share for share in shares if share.group == ALL]:
        print(f"{share.group:6} {share.sigma_mv:9.1f} {share.mean_mv:8.1f} {min(share.offsets_mv):8.1f} "
              f"{max(share.offsets_mv):8.1f}")
    if singles:
        print(f"root sum of squares of the groups: {root_sum_square(singles):.1f} mV, largest {singles[0].group}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
