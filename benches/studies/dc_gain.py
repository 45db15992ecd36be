"""fuse_section's DC gain traced term by term against the section bench, with the fuse at V_A0 and off.

Usage: python benches/studies/dc_gain.py [--netlist views/fuse_section.spice] [--out build/studies/dc_gain]
                                          [--va0 V]

For each V_A the section bench, its sine runs cut, finds I_ref and prints V1/VIN and VOUT/VIN at 1 Hz. A second
deck at that I_ref has zero-volt sources spliced into the drains of the two fuse arms, and V1 and VOUT each on a
source in series with a capacitor. The capacitors leave the operating point as it is: at 1e-24 F the section runs
free (.ac at 1 Hz and 1 kHz), and at 1 F each node is held, so that each .ac moves one thing at a time (VIN, V1,
VOUT, a current drawn from o1_PM or the negative arm's drain) and reads one term. The terms go to terms.txt in each
case's folder, and poisefilter.dcgain puts them back together.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from poisefilter import dcgain, spice
from poisefilter.build import load

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "section.sp"
PROCESS, TEMP_C = "tt", 27
# fuse off: the arms carry well under 1 pA at this V_A
VA_OFF_V = 0.4
HOLD_F, FREE_F = 1.0, 1e-24
INJECTION_A = 1e-9

# arm drains, by the instance at the top of each arm
ARMS = {"positive": ("o1_PM", "VFPOS", "fuse_pos_d"), "negative": ("V1", "VFNEG", "fuse_neg_d")}
TOPS = {"positive": ("XMC1_", "XMF1_"), "negative": ("XMC3_", "XMF3_")}
PROBES = ("v(v1)", "v(vout)", "v(xdut.o1_pm)", "v(xdut.o2_g1)", "v(xdut.o2_g2)", "i(v.xdut.vfpos)",
          "i(v.xdut.vfneg)", "i(vhold1)", "i(vhold2)")
# name, frequency, held, source moved and its ac value
RUNS = (("loop_1", "1", False, "@vin[acmag]", 1),
        ("loop_1k", "1k", False, "@vin[acmag]", 1),
        ("vin", "1", True, "@vin[acmag]", 1),
        ("v1", "1", True, "@vhold1[acmag]", 1),
        ("vout", "1", True, "@vhold2[acmag]", 1),
        ("vout_1k", "1k", True, "@vhold2[acmag]", 1),
        ("pm", "1", True, "@i.xdut.ifpm[acmag]", INJECTION_A),
        ("neg", "1", True, "@v.xdut.vfneg[acmag]", 1))


class StudyError(RuntimeError):
    pass


# netlist and decks

def splice(text):
    """The subcircuit with a zero-volt source between each arm's drain net and the top device of the arm, and a
    current source on o1_PM that draws nothing until its ac value is set."""
    lines = text.splitlines()
    instances = [line.split()[0] for line in lines if line[:1] in "Xx" and "_dummy_" not in line.split()[0]]
    for arm, (net, source, node) in ARMS.items():
        top = next((prefix for prefix in TOPS[arm] if any(name.startswith(prefix) for name in instances)), None)
        if top is None:
            raise StudyError(f"no {' or '.join(TOPS[arm])} instance for the {arm} arm")
        moved = 0
        for index, line in enumerate(lines):
            words = line.split()
            if not words or not words[0].startswith(top) or "_dummy_" in words[0]:
                continue
            if net in (words[1], words[3]):
                words = [node if position in (1, 3) and word == net else word for position, word in enumerate(words)]
                lines[index] = " ".join(words)
                moved += 1
        if not moved:
            raise StudyError(f"no {top} instance of the {arm} arm has a terminal on {net}")
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        raise StudyError("the netlist has no .ends")
    added = [f"{source} {net} {node} dc 0 ac 0" for net, source, node in ARMS.values()]
    lines[end:end] = added + ["IFPM o1_PM VSS dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def without_tones(text):
    """The section bench up to its operating point, with the sine runs cut."""
    start = text.index("    * three tones")
    return text[:start] + text[text.index("  end\nend\n.endc", start):]


def bench_text(vcm_v, va0_v, iref_a=None):
    lines = BENCH.read_text().splitlines()
    first = next((index for index, line in enumerate(lines) if line.startswith(".param")), None)
    if first is None or "vcm=" not in lines[first] or "va0=" not in lines[first]:
        raise StudyError(f"{BENCH}: its first .param line does not hold vcm and va0")
    lines[first] = f".param vcm={vcm_v:g} va0={va0_v:g}"
    if iref_a is not None:
        sources = [index for index, line in enumerate(lines) if line.startswith("IREF ")]
        if len(sources) != 1:
            raise StudyError(f"{BENCH}: {len(sources)} IREF lines, expected one")
        lines[sources[0]] = f"IREF VT VSS {iref_a:.6g}"
    return "\n".join(lines) + "\n"


def circuit(vcm_v, va0_v, iref_a):
    """The bench's circuit at a fixed I_ref with V1 and VOUT each on a hold, free until its capacitor is set."""
    text = bench_text(vcm_v, va0_v, iref_a)
    holds = ["VHOLD1 V1 hold1 dc 0 ac 0", f"CHOLD1 hold1 0 {FREE_F:g}",
             "VHOLD2 VOUT hold2 dc 0 ac 0", f"CHOLD2 hold2 0 {FREE_F:g}"]
    return text[:text.index(".control")] + "\n".join(holds) + "\n"


def terms_control():
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    held = False
    moved = None
    for name, frequency, hold, source, value in RUNS:
        if hold and not held:
            lines += [f"alter chold1 {HOLD_F:g}", f"alter chold2 {HOLD_F:g}"]
            held = True
        if source != moved:
            if moved is not None:
                lines.append(f"alter {moved} = 0")
            lines.append(f"alter {source} = {value:g}")
            moved = source
        lines += [f"ac lin 1 {frequency} {frequency}", f"wrdata {name}.dat {' '.join(PROBES)}", "destroy all"]
    return lines + [".endc", ".end", ""]


def run_bench(netlist, folder, vcm_v, va0_v):
    deck = spice.bench_deck(without_tones(bench_text(vcm_v, va0_v)), [netlist], PROCESS, TEMP_C)
    spice.run(folder, deck, [])
    log = (Path(folder) / "deck.log").read_text()
    printed = {}
    for line in log.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.isidentifier():
            printed[name] = float(value)
    missing = [name for name in ("iref_na", "dc_gain_db", "v1_gain_db") if name not in printed]
    if missing:
        said = [line for line in log.splitlines() if line.startswith("section:")]
        raise StudyError(f"{folder}: the bench printed no {', '.join(missing)}; {' '.join(said) or 'no message'}")
    return printed


def run_terms(netlist, folder, vcm_v, va0_v, iref_a):
    """Each run's probes as complex numbers, by run and probe."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.spice"
    cell.write_text(splice(Path(netlist).read_text()))
    text = circuit(vcm_v, va0_v, iref_a) + "\n".join(terms_control())
    deck = spice.bench_deck(text, [cell], PROCESS, TEMP_C)
    paths = spice.run(folder, deck, [f"{name}.dat" for name, *_ in RUNS])
    columns = ("frequency",) + tuple(probe for probe in PROBES for _ in range(2))
    runs = {}
    for (name, *_), path in zip(RUNS, paths):
        rows = spice.read_wrdata(path, columns, error=StudyError)
        if len(rows) != 1:
            raise StudyError(f"{path}: {len(rows)} rows, expected one")
        values = rows[0][1:]
        runs[name] = {probe: complex(values[2 * k], values[2 * k + 1]) for k, probe in enumerate(PROBES)}
    return runs


# terms

def split(run):
    return run["v(xdut.o2_g1)"] - run["v(xdut.o2_g2)"]


def terms_from_runs(runs):
    pos, neg, hold1, hold2, pm = "i(v.xdut.vfpos)", "i(v.xdut.vfneg)", "i(vhold1)", "i(vhold2)", "v(xdut.o1_pm)"
    at = {name: {probe: value.real for probe, value in run.items()} for name, run in runs.items()}

    # o1_PM moved by a drawn current, gates still
    drain_pos = at["pm"][pos] / at["pm"][pm]
    copy = (at["pm"][hold1] + at["pm"][neg]) / (INJECTION_A + at["pm"][pos])
    # the negative arm's drain taken 1 V below V1
    drain_neg = -at["neg"][neg]

    def fuse_current(run):
        return copy * run[pos] - run[neg]

    gm1 = at["vin"][hold1] - fuse_current(at["vin"])
    gout1 = -(at["v1"][hold1] - fuse_current(at["v1"])) - gm1
    gm2 = at["v1"][hold2]
    gout2 = -at["vout"][hold2] - gm2

    # gates alone: V1 is held, so only the positive arm's drain moves
    vout = at["vout"]
    fuse = (copy * (vout[pos] - drain_pos * vout[pm]) - vout[neg]) / split(vout)
    fuse_1k = (runs["vout_1k"][hold1] / split(runs["vout_1k"])).real

    loop = runs["loop_1"]
    return {"gm1_s": gm1, "gout1_s": gout1, "gm2_s": gm2, "gout2_s": gout2,
            "split_v1": split(at["v1"]), "split_vout": split(at["vout"]),
            "fuse_s": fuse, "fuse_1k_s": fuse_1k, "copy": copy, "drain_pos_s": drain_pos,
            "pm_swing": (loop[pm] / loop["v(v1)"]).real, "drain_neg_s": drain_neg}


def terminal_g(run, gm1_s):
    """The arms' net current over G1 (V1 - VOUT) in a free run, resistive part, with the mirror taken as one."""
    net = run["i(v.xdut.vfpos)"] - run["i(v.xdut.vfneg)"]
    return (net / (gm1_s * (run["v(v1)"] - run["v(vout)"]))).real


def readings(runs, terms):
    return {"g_dc": terminal_g(runs["loop_1"], terms["gm1_s"]), "g_1k": terminal_g(runs["loop_1k"], terms["gm1_s"])}


def measure(netlist, folder, vcm_v, va0_v):
    """Terms with the bench's figures, and the terminal readings of g with the bench's I_ref, at one V_A0."""
    folder = Path(folder)
    bench = run_bench(netlist, folder / "bench", vcm_v, va0_v)
    runs = run_terms(netlist, folder / "terms", vcm_v, va0_v, bench["iref_na"] * 1e-9)
    terms = terms_from_runs(runs)
    bad = [name for name, value in terms.items() if not math.isfinite(value)]
    if bad:
        raise StudyError(f"{folder}: {', '.join(bad)} not finite")
    terms.update(bench_v1_gain_db=bench["v1_gain_db"], bench_dc_gain_db=bench["dc_gain_db"])
    return terms, dict(readings(runs, terms), iref_na=bench["iref_na"])


# report

def report(name, va_v, terms, measured):
    e1, e2, *_ = dcgain.ratios(terms)
    v1_db, vout_db = dcgain.gains_db(terms)
    dry_v1_db, dry_vout_db = dcgain.gains_db(dcgain.without_drains(terms))
    g_dc, g_1k = dcgain.fuse_g(terms)
    arms = dcgain.drain_terms(terms)
    per_e1, per_e2 = dcgain.sensitivity_db(terms)
    return [f"{name}: V_A {1e3 * va_v:g} mV, I_ref {measured['iref_na']:.4g} nA",
            f"  {'':12} {'bench':>8} {'terms':>8} {'diff':>7} {'no drains':>10}",
            f"  {'V1/VIN dB':12} {terms['bench_v1_gain_db']:8.3f} {v1_db:8.3f} "
            f"{v1_db - terms['bench_v1_gain_db']:+7.3f} {dry_v1_db:10.3f}",
            f"  {'VOUT/VIN dB':12} {terms['bench_dc_gain_db']:8.3f} {vout_db:8.3f} "
            f"{vout_db - terms['bench_dc_gain_db']:+7.3f} {dry_vout_db:10.3f}",
            f"  e1 {e1:.4f}, e2 {e2:.4f}, G1 {1e9 * terms['gm1_s']:.3f} nS, mirror copy {terms['copy']:.4f}",
            f"  drain terms over G1: positive arm {arms['positive']:+.2e}, negative arm {arms['negative']:+.2e}, "
            f"larger: {dcgain.larger_drain(terms)}",
            f"  fuse g through its gates: DC {g_dc:.3f}, 1 kHz resistive {g_1k:.3f}",
            f"  fuse g from the arm currents: DC {measured['g_dc']:.3f}, 1 kHz resistive {measured['g_1k']:.3f}",
            f"  VOUT/VIN: {per_e1:+.2f} dB per unit of e1, {per_e2:+.2f} dB per unit of e2"]


def run_case(args):
    name, netlist, out, vcm_v, va_v = args
    terms, measured = measure(netlist, Path(out) / name, vcm_v, va_v)
    dcgain.write_terms(Path(out) / name / "terms.txt", terms,
                       f"{netlist}, {PROCESS} {TEMP_C} C, V_CM {vcm_v:g} V, V_A0 {va_v:g} V")
    return report(name, va_v, terms, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default="views/fuse_section.spice")
    parser.add_argument("--out", default="build/studies/dc_gain")
    parser.add_argument("--va0", type=float, help="V_A0 in V, by default the one of params/fuse_section.toml")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"dc_gain: {args.netlist}: no such file", file=sys.stderr)
        return 1
    vcm_v = load("wlr_ota")["operating_point"]["vcm_v"]
    va0_v = load("fuse_section")["operating_point"]["va0_v"] if args.va0 is None else args.va0
    cases = [("fuse", args.netlist, args.out, vcm_v, va0_v), ("fuse_off", args.netlist, args.out, vcm_v, VA_OFF_V)]
    try:
        with ThreadPoolExecutor(len(cases)) as pool:
            reports = list(pool.map(run_case, cases))
    except (StudyError, spice.SpiceError, dcgain.TermsError) as error:
        print(f"dc_gain: {error}", file=sys.stderr)
        return 1
    print(f"{args.netlist} at {PROCESS} {TEMP_C} C, V_CM {vcm_v:g} V")
    for lines in reports:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
