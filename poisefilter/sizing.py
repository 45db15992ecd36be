"""The seeded sizing study of the fuse section: variables, trial runs, constraints and the pick.

A trial writes wlr_ota, follower_integrator and fuse_section with the build code, extracts them with
`signoff extract`, and runs the project's dc, fi, section and tuning decks and their post scripts on the
extracted netlists. Stages run cheapest first and tt before the other corners, and a trial stops after the
first stage that holds a miss.
"""

import copy
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import dcfit, spice
from .assembly import RoutingError
from .build import ROOT, load
from .follower_integrator import follower_integrator
from .fuse_section import fuse_section
from .ota import wlr_ota
from .views import write_views

sys.path.insert(0, str(ROOT / "benches"))
import fi_post  # noqa: E402
import section_post  # noqa: E402
import tuning_post  # noqa: E402

LIMITS = ROOT / "signoff" / "poisefilter.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SWING_CORNERS = ("tt", "ss_cold", "ff_hot")

ROWS = ("supply_current", "stability", "tuning_low", "tuning_high", "compression", "thd", "noise", "linear_range")
ROW_MARGIN = 0.10
SWING_LOW_V = 0.10
SWING_HEADROOM_V = 0.12
WIDENING_MIN = 1.35
FIT_RMS_MAX = 0.04
OTA_AREA_MAX_UM2 = 7500.0
SECTION_AREA_MAX_UM2 = 20000.0

THERMAL_VOLTAGE_V = 0.025865  # at 300.15 K, where V_A = V_A0

SOURCES = {"wlr_ota": "params/wlr_ota.toml (sizing trial)",
           "follower_integrator": "params/wlr_ota.toml and params/follower_integrator.toml (sizing trial)",
           "fuse_section": "params/wlr_ota.toml and params/fuse_section.toml (sizing trial)"}


class TrialFailed(RuntimeError):
    """A trial that gives no figure for a constraint: a build refused, a run or its output broken."""


class NoFigure(RuntimeError):
    """A bench that ran and said why the circuit has no figure (unstable, latched, no counted tuning point)."""


# the specification's rows and corners, read from the locked limits

def limits(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    rows = {row["name"]: row for row in table.get("spec", [])}
    missing = [name for name in CORNERS if name not in corners] + [name for name in ROWS if name not in rows]
    if missing:
        raise ValueError(f"{path}: no corner or row named {', '.join(missing)}")
    return corners, rows


# constraints

@dataclass(frozen=True)
class Constraint:
    name: str
    corner: str
    value: float
    limit: float
    sense: str  # "max" or "min"
    needed: float = 0.0  # relative margin that must be left
    row: bool = False
    note: str = ""  # why there is no value

    @property
    def margin(self):
        # a circuit without the figure misses by the whole limit
        if math.isnan(self.value):
            return -1.0
        scale = abs(self.limit) or 1.0
        room = self.limit - self.value if self.sense == "max" else self.value - self.limit
        return room / scale

    @property
    def slack(self):
        return self.margin - self.needed

    @property
    def met(self):
        return self.slack >= 0

    @property
    def key(self):
        return f"{self.corner}.{self.name}"


def row_constraint(row, value, corner, note=""):
    if "max" in row:
        return Constraint(row["name"], corner, value, row["max"], "max", ROW_MARGIN, True, note)
    return Constraint(row["name"], corner, value, row["min"], "min", ROW_MARGIN, True, note)


@dataclass
class Record:
    number: int
    params: dict
    constraints: list = field(default_factory=list)
    failed: str | None = None
    stopped_at: str | None = None
    stages: int = 0
    core_s: float = 0.0
    derived: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.failed is None and self.stopped_at is None

    @property
    def least_row_margin(self):
        margins = [c.margin for c in self.constraints if c.row]
        return min(margins) if margins else None

    @property
    def total_miss(self):
        return sum(-c.slack for c in self.constraints if not c.met)

    @property
    def score(self):
        """What the sampler maximises: the stages passed, plus the least row margin when feasible, or else the
        worst slack s of the stage that stopped the trial, squashed into -1 to 0 as s / (1 + |s|).

        Counting stages first makes a trial that gets further always score higher, so a near miss of the first
        stage never beats a trial that reached the section. The squash keeps every miss ordered; a plain clip at
        -1 left the sampler nothing to climb where the compression and supply misses are both larger than 1."""
        if self.failed is not None:
            return None
        if self.feasible and self.least_row_margin is not None:
            return self.stages + self.least_row_margin
        worst = min(c.slack for c in self.constraints)
        return self.stages + worst / (1 + abs(worst))


def best_feasible(records):
    """The feasible record with the largest least row margin, the lower trial number on a tie."""
    feasible = [record for record in records if record.feasible]
    if not feasible:
        return None
    return max(feasible, key=lambda record: (record.least_row_margin, -record.number))


def least_miss(records):
    """Of the infeasible records, the one that got furthest, then with the least total miss."""
    missed = [record for record in records if record.failed is None and not record.feasible]
    if not missed:
        return None
    return min(missed, key=lambda record: (-record.stages, record.total_miss, record.number))


# variables

# A finger wider than 14 um puts the far corner of its diffusion more than 15 um from the group's taps (LU.3).
FLOATS = {  # name: (low, high, step); step None is a log scale
    "mw_width_um": (1.0, 12.0, 0.01), "mw_length_um": (0.5, 6.0, 0.01),
    "ms_width_um": (1.0, 14.0, 0.01), "ms_length_um": (1.0, 12.0, 0.01),
    "mg_width_um": (1.0, 12.0, 0.01), "mg_length_um": (1.0, 8.0, 0.01),
    "mb_width_um": (0.42, 6.0, 0.01), "mb_length_um": (0.5, 4.0, 0.01),
    "ms3_width_um": (0.42, 8.0, 0.01), "ms3_length_um": (0.5, 16.0, 0.01),
    "vcm_v": (0.5, 1.0, 0.01),
    "c1_unit_um": (3.0, 6.5, 0.1), "c2_unit_um": (3.0, 6.5, 0.1),
    "w2_over_w1": (1.5, 6.0, None), "fuse_to_mg": (3.0, 60.0, None),
    "g0": (0.8, 1.95, 0.01),
}
INTEGERS = {  # name: (low, high)
    "mw_fingers": (1, 2), "mw_stack": (1, 2),
    "ms_fingers": (1, 4), "ms_stack": (1, 2),
    "mg_fingers": (1, 4), "mg_stack": (1, 2),
    "mb_fingers": (1, 2), "mb_stack": (1, 2),
    "ms3_fingers": (1, 2),
}
# columns and rows of MIM units, up to about 0.5 pF, since the supply row allows about 0.5 pF on a node in all
ARRAYS = ((1, 1), (2, 1), (2, 2), (3, 2))
CHOICES = {"c1_array": len(ARRAYS), "c2_array": len(ARRAYS)}

# the point drawn before the study, enqueued as trial 0
DRAWN = {"mw_width_um": 6.0, "mw_length_um": 3.0, "mw_fingers": 1, "mw_stack": 1,
         "ms_width_um": 13.2, "ms_length_um": 9.9, "ms_fingers": 3, "ms_stack": 1,
         "mg_width_um": 10.5, "mg_length_um": 3.95, "mg_fingers": 3, "mg_stack": 1,
         "mb_width_um": 1.0, "mb_length_um": 1.0, "mb_fingers": 1, "mb_stack": 1,
         "ms3_width_um": 0.42, "ms3_length_um": 16.0, "ms3_fingers": 1,
         "vcm_v": 0.70, "c1_unit_um": 4.8, "c1_array": 0, "c2_unit_um": 4.8, "c2_array": 2,
         "w2_over_w1": 52 / 14, "fuse_to_mg": 10.54, "g0": 1.50}


def suggest(trial):
    params = {}
    for name, (low, high, step) in FLOATS.items():
        if step is None:
            params[name] = trial.suggest_float(name, low, high, log=True)
        else:
            params[name] = trial.suggest_float(name, low, high, step=step)
    for name, (low, high) in INTEGERS.items():
        params[name] = trial.suggest_int(name, low, high)
    for name, count in CHOICES.items():
        params[name] = trial.suggest_int(name, 0, count - 1)
    return params


def fuse_finger_ratio():
    """W/L of one fuse finger as params/fuse_section.toml draws it; the fuse-to-MG ratio sets how many."""
    fuse = load("fuse_section")["fuse"]
    return fuse["width_um"] / fuse["length_um"]


def fuse_fingers(params):
    """Fingers of w1 and w2 from the fuse-to-MG ratio and w2/w1, at least one each."""
    mg_ratio = params["mg_width_um"] * params["mg_fingers"] / (params["mg_length_um"] * params["mg_stack"])
    finger = fuse_finger_ratio()
    w1 = max(1, round(params["fuse_to_mg"] * mg_ratio / finger))
    w2 = max(w1 + 1, round(params["w2_over_w1"] * w1))
    return w1, w2


def va0_v(params):
    """V_A0 for the near-balance fuse gain g0, from g = exp(-V_A/U_T) w1 w2 (w2 - w1)/(w1 + w2)^2 with w1 and w2
    relative to MG's W/L, held at 0 V or above and rounded to 1 mV.

    V_A0 moves g by a factor e every 26 mV, so the study searches g0 and derives V_A0 from it."""
    mg = params["mg_width_um"] * params["mg_fingers"] / (params["mg_length_um"] * params["mg_stack"])
    w1, w2 = (fingers * fuse_finger_ratio() / mg for fingers in fuse_fingers(params))
    factor = w1 * w2 * (w2 - w1) / (w1 + w2) ** 2
    return round(max(0.0, THERMAL_VOLTAGE_V * math.log(factor / params["g0"])), 3)


def sizes(params, ota_base=None, section_base=None):
    """The parameter tables of wlr_ota and fuse_section for one trial, on top of the committed files."""
    ota = copy.deepcopy(ota_base if ota_base is not None else load("wlr_ota"))
    section = copy.deepcopy(section_base if section_base is not None else load("fuse_section"))
    for table, prefix in (("well_input", "mw"), ("degeneration", "ms"), ("gate_degeneration", "mg"),
                          ("bump", "mb"), ("bump_diode", "ms3")):
        ota[table]["width_um"] = params[f"{prefix}_width_um"]
        ota[table]["length_um"] = params[f"{prefix}_length_um"]
        ota[table]["fingers"] = params[f"{prefix}_fingers"]
        if f"{prefix}_stack" in params:
            ota[table]["stack"] = params[f"{prefix}_stack"]
    ota["operating_point"]["vcm_v"] = params["vcm_v"]
    for index in (1, 2):
        columns, rows = ARRAYS[params[f"c{index}_array"]]
        section[f"c{index}"] = {"unit_um": params[f"c{index}_unit_um"], "columns": columns, "rows": rows}
    w1, w2 = fuse_fingers(params)
    section["fuse"].update(fingers_w1=w1, fingers_w2=w2)
    section["operating_point"]["va0_v"] = va0_v(params)
    return ota, section


# bench decks

def set_params(text, **values):
    """The deck with the named values of its first .param line replaced."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".param "):
            for name, value in values.items():
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", line)
                if count != 1:
                    raise TrialFailed(f"the deck's .param line has no single {name}")
            lines[index] = line
            return "\n".join(lines) + "\n"
    raise TrialFailed("the deck has no .param line")


def without_bump_pair(netlist):
    """wlr_ota's schematic netlist with the gates of MB1 and MB2 removed; their dummies stay."""
    kept = [line for line in netlist.splitlines() if not re.match(r"XMB[12]_\d+(_\d+)?\s", line)]
    if len(kept) == len(netlist.splitlines()):
        raise TrialFailed("the netlist has no MB1 or MB2 gate")
    return "\n".join(kept) + "\n"


def printed(log_text):
    figures = {}
    for line in log_text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                raise TrialFailed(f"printed {name} = {value!r}, not a number") from None
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise TrialFailed(f"{where}: no {', '.join(missing)} printed")
    return figures


def complaints(log_text, bench):
    return [line.strip() for line in log_text.splitlines() if line.startswith(f"{bench}: ")]


class Runner:
    """The benches of one trial in its own folder, one ngspice thread at a time."""

    def __init__(self, folder, corners, vcm_v, va0_v):
        self.folder = Path(folder)
        self.corners = corners
        self.vcm_v = vcm_v
        self.va0_v = va0_v
        self.core_s = 0.0

    def deck(self, bench, cell_file, corner, **values):
        setting = self.corners[corner]
        text = set_params((ROOT / "benches" / f"{bench}.sp").read_text(), **values)
        passives = (setting["res"], setting["cap"]) if "res" in setting else None
        return spice.bench_deck(text, [cell_file], setting["process"], setting["temp"], setting["vdd"],
                                passives=passives)

    def run(self, name, deck):
        folder = self.folder / name
        start = time.monotonic()
        try:
            spice.run(folder, deck, [])
        except spice.SpiceError as error:
            raise TrialFailed(f"{name}: {error}") from None
        finally:
            self.core_s += time.monotonic() - start
        return folder, (folder / "deck.log").read_text()

    def dc(self, cell_file, corner, tag="extracted"):
        folder, _ = self.run(f"dc_{tag}_{corner}", self.deck("dc", cell_file, corner, vcm=self.vcm_v))
        try:
            return dcfit.fit_file(folder / "dc.dat")
        except dcfit.FitError as error:
            raise TrialFailed(f"dc at {corner} ({tag}): {error}") from None

    def fi(self, cell_file, corner):
        folder, log = self.run(f"fi_{corner}", self.deck("fi", cell_file, corner, vcm=self.vcm_v))
        figures = printed(log)
        if "vn_rms_mv" not in figures:
            raise TrialFailed(f"fi at {corner}: no figure; {' '.join(complaints(log, 'fi')) or 'nothing said'}")
        try:
            figures["thd_pct"] = fi_post.measure(folder / "fi_tran.dat")
        except fi_post.SpectrumError as error:
            raise TrialFailed(f"fi at {corner}: {error}") from None
        return figures

    def section(self, cell_file, corner):
        folder, log = self.run(f"section_{corner}",
                               self.deck("section", cell_file, corner, vcm=self.vcm_v, va0=self.va0_v))
        figures = printed(log)
        if "q_ss" not in figures:
            said = complaints(log, "section")
            if not said:
                raise TrialFailed(f"section at {corner}: no figure and nothing said")
            raise NoFigure(" ".join(said))
        try:
            figures.update(section_post.measure(folder))
        except section_post.SectionError as error:
            raise TrialFailed(f"section at {corner}: {error}") from None
        return figures

    def tuning(self, cell_file, corner):
        folder, _ = self.run(f"tuning_{corner}",
                             self.deck("tuning", cell_file, corner, vcm=self.vcm_v, va0=self.va0_v))
        try:
            result = tuning_post.measure(folder, self.corners[corner]["vdd"])
        except tuning_post.TuningError as error:
            first = str(error).splitlines()[0]
            if first.startswith("no point counts"):
                raise NoFigure(f"tuning: {first}") from None
            raise TrialFailed(f"tuning at {corner}: {first}") from None
        return {"fc_min_hz": result.fc_min_hz, "fc_max_hz": result.fc_max_hz}


# one trial

def build(folder, ota, section):
    """Write the three cells' views into the trial folder and return their areas in um2."""
    try:
        cells = {"wlr_ota": wlr_ota(ota),
                 "follower_integrator": follower_integrator(ota, load("follower_integrator")),
                 "fuse_section": fuse_section(ota, section)}
    except (RoutingError, ValueError) as error:
        raise TrialFailed(f"build: {error}") from None
    areas = {}
    for name, comp in cells.items():
        write_views(comp, folder, SOURCES[name])
        x0, y0, x1, y1 = comp.outline
        areas[name] = (x1 - x0) * (y1 - y0) / 1e6
    return areas


def extract(folder):
    """Magic extraction of the trial's cells through the sign-off command, into folder/extracted."""
    folder = Path(folder).resolve()
    relative = folder.relative_to(ROOT)
    config = folder / "trial.toml"
    config.write_text(f'include = "signoff/poisefilter.limits.toml"\nname = "sizing_{folder.name}"\n'
                      f'[library]\ncells = ["wlr_ota", "follower_integrator", "fuse_section"]\n'
                      f'layout = "{relative}/gds/{{cell}}.gds"\nschematic = "{relative}/spice/{{cell}}.spice"\n')
    command = ["signoff", "extract", str(config.relative_to(ROOT)), "wlr_ota", "follower_integrator",
               "fuse_section", "-j", "1", "--out", str(relative / "extract"), "--to", str(relative / "extracted")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise TrialFailed("extract: the signoff command is not installed") from None
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    files = {name: folder / "extracted" / f"{name}.spice" for name in SOURCES}
    if result.returncode or not all(path.is_file() for path in files.values()):
        last = (result.stdout + result.stderr).strip().splitlines()
        raise TrialFailed(f"extract: exit {result.returncode}: {last[-1] if last else 'no output'}")
    return files


def bump_widening(runner, schematic):
    """Small-signal V_L at tt with MB1 and MB2 over V_L without them, and both fits."""
    schematic = Path(schematic)
    runner.folder.mkdir(parents=True, exist_ok=True)
    bare = runner.folder / "wlr_ota_no_bump.spice"
    bare.write_text(without_bump_pair(schematic.read_text()))
    with_pair = runner.dc(schematic, "tt", "schematic")
    without_pair = runner.dc(bare, "tt", "no_bump")
    return with_pair.vl_small_v / without_pair.vl_small_v, with_pair, without_pair


def stage(record, name, constraints):
    record.constraints += constraints
    if any(not constraint.met for constraint in constraints):
        record.stopped_at = name
        return False
    record.stages += 1
    return True


def evaluate(record, folder, corners=None, rows=None):
    """Run the stages of one trial into record, stopping after the first stage with a miss."""
    if corners is None or rows is None:
        corners, rows = limits()
    folder = Path(folder)
    params = record.params
    ota, section = sizes(params)
    va0 = section["operating_point"]["va0_v"]
    record.derived = {"fingers_w1": section["fuse"]["fingers_w1"], "fingers_w2": section["fuse"]["fingers_w2"],
                      "va0_v": va0}
    runner = Runner(folder, corners, params["vcm_v"], va0)
    try:
        _evaluate(record, folder, corners, rows, runner, ota, section)
    except TrialFailed as error:
        record.failed = str(error)
    finally:
        record.core_s = runner.core_s
    return record


def _evaluate(record, folder, corners, rows, runner, ota, section):
    areas = build(folder, ota, section)
    record.derived.update({f"{name}_area_um2": round(area, 1) for name, area in areas.items()})
    if not stage(record, "ota area", [Constraint("ota_area_um2", "layout", areas["wlr_ota"], OTA_AREA_MAX_UM2,
                                                 "max")]):
        return

    # bump widening on the schematic, then the extracted netlists
    widening, _, without_pair = bump_widening(runner, folder / "spice" / "wlr_ota.spice")
    record.derived["vl_small_v_no_bump"] = round(without_pair.vl_small_v, 4)
    if not stage(record, "widening", [Constraint("widening", "tt", widening, WIDENING_MIN, "min")]):
        return
    files = extract(folder)

    for corner in CORNERS:
        vdd = corners[corner]["vdd"]
        fit = runner.dc(files["wlr_ota"], corner)
        if not stage(record, f"dc {corner}", [
                Constraint("fit_rms", corner, fit.rms, FIT_RMS_MAX, "max"),
                row_constraint(rows["linear_range"], fit.vl_v, corner)]):
            return
        fi = runner.fi(files["follower_integrator"], corner)
        if not stage(record, f"fi {corner}", [row_constraint(rows["thd"], fi["thd_pct"], corner),
                                              row_constraint(rows["noise"], fi["vn_rms_mv"], corner)]):
            return
        try:
            figures = need(runner.section(files["fuse_section"], corner),
                           ("q_ss", "idd_na", "gain_drop_db", "v1_min_v", "v1_max_v", "vout_min_v", "vout_max_v"),
                           f"section at {corner}")
        except NoFigure as error:
            stage(record, f"section {corner}", [row_constraint(rows["stability"], math.nan, corner, str(error))])
            return
        checks = [row_constraint(rows["stability"], figures["q_ss"], corner),
                  row_constraint(rows["supply_current"], figures["idd_na"], corner),
                  row_constraint(rows["compression"], figures["gain_drop_db"], corner)]
        if corner in SWING_CORNERS:
            checks += [Constraint("v1_min_v", corner, figures["v1_min_v"], SWING_LOW_V, "min"),
                       Constraint("v1_max_v", corner, figures["v1_max_v"], vdd - SWING_HEADROOM_V, "max"),
                       Constraint("vout_min_v", corner, figures["vout_min_v"], SWING_LOW_V, "min"),
                       Constraint("vout_max_v", corner, figures["vout_max_v"], vdd - SWING_HEADROOM_V, "max")]
        if not stage(record, f"section {corner}", checks):
            return
        try:
            tuning = runner.tuning(files["fuse_section"], corner)
        except NoFigure as error:
            stage(record, f"tuning {corner}", [row_constraint(rows[name], math.nan, corner, str(error))
                                               for name in ("tuning_low", "tuning_high")])
            return
        if not stage(record, f"tuning {corner}", [row_constraint(rows["tuning_low"], tuning["fc_min_hz"], corner),
                                                  row_constraint(rows["tuning_high"], tuning["fc_max_hz"], corner)]):
            return

    # last, because the channels and the bias and mirror rows alone hold the section above it
    stage(record, "section area", [Constraint("section_area_um2", "layout", areas["fuse_section"],
                                              SECTION_AREA_MAX_UM2, "max")])


# the trial table

def table_rows(records):
    rows = []
    for record in sorted(records, key=lambda record: record.number):
        row = {"trial": record.number,
               "state": "failed" if record.failed else ("feasible" if record.feasible else "infeasible"),
               "stopped_at": record.stopped_at or "", "reason": record.failed or "",
               "score": "" if record.score is None else f"{record.score:.4f}",
               "least_row_margin": "" if record.least_row_margin is None else f"{record.least_row_margin:.4f}",
               "total_miss": f"{record.total_miss:.4f}", "stages": record.stages,
               "core_s": f"{record.core_s:.0f}"}
        row.update({name: (f"{value:.4g}" if isinstance(value, float) else value)
                    for name, value in record.params.items()})
        row.update(record.derived)
        row.update({constraint.key: "none" if math.isnan(constraint.value) else f"{constraint.value:.4g}"
                    for constraint in record.constraints})
        rows.append(row)
    return rows


def write_table(path, records, generator):
    rows = table_rows(records)
    columns = []
    for row in rows:
        columns += [name for name in row if name not in columns]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {generator}, do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def describe(record):
    if record.failed:
        return f"trial {record.number}: failed, {record.failed}"
    misses = [f"{c.key} {c.note or f'{c.value:.4g}'} against {c.limit:g} (slack {c.slack:+.3f})"
              for c in record.constraints if not c.met]
    verdict = "feasible" if record.feasible else f"stopped at {record.stopped_at}: {'; '.join(misses)}"
    margin = record.least_row_margin
    return (f"trial {record.number}: {verdict}, least row margin "
            f"{'none' if margin is None else f'{margin:.3f}'}, {record.core_s / 60:.1f} core-min")
