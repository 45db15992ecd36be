"""fuse_section's VDD current by branch at the section bench's 1 kHz bias, against the budget of design review R1."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from poisefilter import branches, spice
from poisefilter.build import load

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "section.sp"
PROCESS, TEMP_C, VDD_V = "tt", 27, 1.5
NODES = {"total": "i(vdd)", "vt": "v(vt)", "v1": "v(v1)", "vout": "v(vout)", "vcas": "v(xdut.vcas)",
         "pm": "v(xdut.o1_pm)"}
BENCH_FIGURES = ("iref_na", "idd_na", "ifuse_na")


class StudyError(RuntimeError):
    pass


# bench result

def bench_log(path):
    """The run log of a section bench, from the log itself or from a signoff sim output folder."""
    path = Path(path)
    if path.is_file():
        return path
    found = path / "spec" / "section" / PROCESS / "run.log"
    if found.is_file():
        return found
    raise StudyError(f"{path}: neither a run log nor a signoff sim folder with spec/section/{PROCESS}/run.log")


def bench_figures(path):
    """iref_na, idd_na and ifuse_na as the bench printed them."""
    log = bench_log(path)
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name in BENCH_FIGURES:
            try:
                printed[name] = float(value)
            except ValueError:
                raise StudyError(f"{log}: not a number for {name}: {value.strip()!r}") from None
    missing = [name for name in BENCH_FIGURES if name not in printed]
    if missing:
        said = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("section:")]
        raise StudyError(f"{log}: the bench printed no {', '.join(missing)}; {' '.join(said) or 'no message'}")
    return printed


def check_bench_netlist(log, netlist):
    """The bench's own copy of the cells, where the run left one, must hold the netlist that we splice."""
    cells = Path(log).parent / "cells.spice"
    if not cells.is_file():
        return False
    if not branches.same_instances(cells.read_text(), Path(netlist).read_text()):
        raise StudyError(f"the section bench in {Path(log).parent} ran another netlist than {netlist}")
    return True


# deck

def bench_params(text):
    line = next((line for line in text.splitlines() if line.startswith(".param")), "")
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    if "vcm" not in values or "va0" not in values:
        raise StudyError(f"{BENCH}: its first .param line does not hold vcm and va0")
    return float(values["vcm"]), float(values["va0"])


def circuit(iref_a):
    """The section bench's circuit with I_ref fixed, cut at its .control."""
    text = BENCH.read_text()
    lines = text[:text.index(".control")].splitlines()
    sources = [index for index, line in enumerate(lines) if line.startswith("IREF ")]
    if len(sources) != 1:
        raise StudyError(f"{BENCH}: {len(sources)} IREF lines, expected one")
    lines[sources[0]] = f"IREF VT VSS {iref_a:.9g}"
    return "\n".join(lines) + "\n"


def control(columns, output="branches.dat"):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
                      f"wrdata {output} {' '.join(columns.values())}", ".endc", ".end", ""])


def run_op(netlist, folder, iref_a, branch_list=branches.BRANCHES):
    """The .op of the spliced section: {name: value}, the branch currents and the DUT's VDD current in A, the
    node voltages in V, and the VDD terminals that no source reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spliced, unclaimed, wells = branches.splice(Path(netlist).read_text(), branch_list, where=str(netlist))
    cell = folder / "cell.spice"
    cell.write_text(spliced)
    columns = dict(branches.probes(branch_list, wells=wells), **NODES)
    deck = spice.bench_deck(circuit(iref_a) + control(columns), [cell], PROCESS, TEMP_C, VDD_V)
    (path,) = spice.run(folder, deck, ["branches.dat"])
    values = branches.read_op(path, columns)
    values["total"] = -values["total"]
    return values, unclaimed


# report

def table(values, terms, bench):
    """The figures that go to the table, currents in nA."""
    rows = {f"{name}_na": 1e9 * values[name] for name in branches.probes(wells=branches.WELLS in values)}
    rows.update(vdd_sum_na=1e9 * values["supply_sum"], vdd_total_na=1e9 * values["total"])
    rows.update({f"bench_{name}": value for name, value in bench.items()})
    rows.update({f"{name}_v": values[name] for name in ("vt", "v1", "vout", "vcas", "pm")})
    rows.update(i_b_na=1e9 * terms["i_b"], a_na=1e9 * terms["a"], i_f_na=1e9 * terms["i_f"], rho=terms["rho"],
                g=terms["g"], widening=terms["w"], widening_from_currents=terms["w_current"],
                formula_na=1e9 * terms["formula"], form_na=1e9 * terms["form"])
    return rows


def report(values, terms, bench, setting, widening_source, unclaimed):
    nano = 1e9
    total = values["total"]
    given = "section bench" if "idd_na" in bench else "given"
    lines = [f"fuse_section supply by branch, {setting}",
             f"  I_ref {bench['iref_na']:.6g} nA ({given}), VT {values['vt']:.6f} V, V1 {values['v1']:.4f} V, "
             f"VOUT {values['vout']:.4f} V, VCAS {values['vcas']:.4f} V",
             "",
             f"  {'branch':<10} {'nA':>9} {'of VDD':>7}  what"]
    abouts = {branch.name: branch for branch in branches.BRANCHES}
    for name in branches.probes(wells=branches.WELLS in values):
        branch = abouts.get(name)
        share = f"{100 * values[name] / total:6.2f}%" if branch is None or branch.supply else ""
        about = branch.about if branch else "n-well bodies and dummies on VDD"
        lines.append(f"  {name:<10} {nano * values[name]:9.4f} {share:>7}  {about}")

    against = ", no section bench result"
    if "idd_na" in bench:
        off = 100 * (nano * total / bench["idd_na"] - 1)
        against = f", section bench idd_na {bench['idd_na']:.6g} nA ({off:+.3f} %)"
    lines += ["",
              f"  VDD branches {nano * values['supply_sum']:.4f} nA, DUT's VDD {nano * total:.4f} nA "
              f"({100 * (values['supply_sum'] / total - 1):+.3f} %){against}"]
    if unclaimed:
        lines.append(f"  VDD terminals in no branch: {', '.join(unclaimed)}")

    formula, form = terms["formula"], terms["form"]
    lines += ["",
              "  budget of design review R1",
              f"    I_B {nano * terms['i_b']:.4f} nA (mean of the MT), a {nano * terms['a']:.4f} nA "
              f"(mean of the four MG), I_F {nano * terms['i_f']:.4f} nA (mean of the arms)",
              f"    rho {terms['rho']:.4g} (fuse fingers), g = I_F/(rho a) {terms['g']:.4f}, "
              f"W {terms['w']:.4g} ({widening_source}), I_B/(2 a) {terms['w_current']:.4f}",
              f"    2 (I_B + 2 a) + 2 I_F   {nano * formula:9.4f} nA  {nano * (formula - total):+8.4f} nA "
              "against the DUT",
              f"    a (4 W + 4 + 2 g rho)   {nano * form:9.4f} nA  {nano * (form - total):+8.4f} nA against the DUT, "
              f"{nano * (form - formula):+.4f} nA against the formula"]
    for label, key, with_form in (("the formula", "formula", False), ("its form", "form", True)):
        missed = branches.misses(values, terms, form=with_form)
        rest = total - terms[key] - sum(missed.values())
        lines.append(f"    VDD current beyond {label}, by part, in nA (negative where it takes a part high):")
        for name, value in sorted(missed.items(), key=lambda item: (-abs(item[1]), item[0])):
            kind = "left out" if name in branches.supply_names(values) else "in a term"
            lines.append(f"      {name:<10} {nano * value:+9.4f}  {kind}")
        lines.append(f"      {'rest':<10} {nano * rest:+9.4f}  junctions off the VDD branches")
        lines.append(f"      largest: {branches.largest(missed)}")
    return lines


def git_commit(path):
    """The commit that the netlist is read at, and whether it has changed since."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD") or "no commit"
        changed = git("status", "--porcelain", "--", str(Path(path).resolve()))
    except FileNotFoundError:
        return "no git"
    return commit + (" with local changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default="views/fuse_section.spice")
    parser.add_argument("--out", default="build/branches/tt", help="run folder, with branches.txt in nA and V")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--bench", help="folder of `signoff sim signoff/poisefilter.toml section --corner tt "
                                        "--schematic --out FOLDER`, or a section bench's run log, for I_ref")
    source.add_argument("--iref", type=float, help="I_ref in nA")
    parser.add_argument("--report", help="a copy of the printed report")
    args = parser.parse_args(argv)
    try:
        if not Path(args.netlist).is_file():
            raise StudyError(f"{args.netlist}: no such file")
        if args.bench:
            bench = bench_figures(args.bench)
            checked = check_bench_netlist(bench_log(args.bench), args.netlist)
        else:
            if not (args.iref > 0 and math.isfinite(args.iref)):
                raise StudyError(f"I_ref must be a positive number of nA, not {args.iref}")
            bench = {"iref_na": args.iref}
            checked = False
        out = Path(args.out)
        values, unclaimed = run_op(args.netlist, out / "op", bench["iref_na"] * 1e-9)
        vcm_v, va0_v = bench_params(BENCH.read_text())
        widening, widening_source = branches.widening(load("wlr_ota"))
        fuse = load("fuse_section")["fuse"]
        terms = branches.budget(values, widening, branches.rho(fuse))
        drawn = branches.fuse_fingers(Path(args.netlist).read_text(), args.netlist)
        fingers = [f"{arm} arm w1 {w1}, w2 {w2}" for arm, (w1, w2) in drawn.items()
                   if (w1, w2) != (fuse["fingers_w1"], fuse["fingers_w2"])]
        values["supply_sum"] = sum(values[name] for name in branches.supply_names(values))
        setting = (f"{args.netlist} at {git_commit(args.netlist)}, {PROCESS} {TEMP_C} C {VDD_V:g} V, schematic, "
                   f"V_CM {vcm_v:g} V, V_A0 {va0_v:g} V" + (", the bench ran the same netlist" if checked else ""))
        branches.write_table(out / "branches.txt", table(values, terms, bench), setting)
        lines = report(values, terms, bench, setting, widening_source, unclaimed)
        if fingers:
            lines.append(f"  note: rho is from params (w1 {fuse['fingers_w1']}, w2 {fuse['fingers_w2']}), but the "
                         f"netlist draws the {' and the '.join(fingers)}")
        print("\n".join(lines))
        if args.report:
            Path(args.report).parent.mkdir(parents=True, exist_ok=True)
            Path(args.report).write_text("\n".join(lines) + "\n")
        branches.check_supply(values, values["total"], unclaimed=unclaimed)
        # MQ alone is under 1 % of the section, so the sum check would pass without it
        if unclaimed:
            raise StudyError(f"VDD terminals in no branch: {', '.join(unclaimed)}, "
                             f"{1e9 * (values['total'] - values['supply_sum']):.4f} nA in all")
    except (StudyError, branches.BranchError, spice.SpiceError) as error:
        print(f"supply_branches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
