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
import statistics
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
CROSSING_LIMITS = ROOT / "signoff" / "crossings.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SWING_CORNERS = ("tt", "ss_cold", "ff_hot")
# the locked crossing whose THD the first run's pick missed (1.777 %), run beside the fi bench at ss_cold
THD_CROSSING = "ss_cold_1v4"

ROWS = ("supply_current", "stability", "tuning_low", "tuning_high", "compression", "thd", "noise", "linear_range")
ROW_MARGIN = 0.10
SWING_LOW_V = 0.10
SWING_HEADROOM_V = 0.12
WIDENING_MIN = 1.35
WIDENING_MAX = 1.6
Q_AGREEMENT_MAX = 0.30  # |Q schematic - Q extracted| / Q extracted at tt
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

def limits(path=LIMITS, crossings=CROSSING_LIMITS):
    """The corners and rows of the locked limits, with the THD crossing's corner from the crossings' lock."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    rows = {row["name"]: row for row in table.get("spec", [])}
    missing = [name for name in CORNERS if name not in corners] + [name for name in ROWS if name not in rows]
    if missing:
        raise ValueError(f"{path}: no corner or row named {', '.join(missing)}")
    with open(crossings, "rb") as handle:
        crossing = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if THD_CROSSING not in crossing:
        raise ValueError(f"{crossings}: no corner named {THD_CROSSING}")
    corners[THD_CROSSING] = crossing[THD_CROSSING]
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
        total miss m of the stage that stopped the trial (the sum of its missed constraints' slacks), squashed into
        -1 to 0 as -m / (1 + m).

        Counting stages first makes a trial that gets further always score higher, so a near miss of the first
        stage never beats a trial that reached the section. The squash keeps every miss ordered; a plain clip at
        -1 left the sampler nothing to climb where the compression and supply misses are both larger than 1. The
        stage's sum, where the first run took its worst slack, still orders trials whose tuning bench at tt has no
        counted point, a miss of the whole limit that would otherwise be the worst slack of them all."""
        if self.failed is not None:
            return None
        if self.feasible and self.least_row_margin is not None:
            return self.stages + self.least_row_margin
        miss = self.total_miss
        return self.stages - miss / (1 + miss)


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


# the rows that were pending before the second run; where no trial is feasible, the point drawn is one that
# misses nothing else, so that no row met today is traded for them
PENDING_ROWS = ("supply_current", "tuning_low", "tuning_high")


def nearest_on_pending(records, pending=PENDING_ROWS):
    """Of the infeasible records whose every miss is on a pending row, the one that got furthest, then with the
    least total miss; None when there is none."""
    def only_pending(record):
        misses = [c for c in record.constraints if not c.met]
        return bool(misses) and all(c.row and c.name in pending for c in misses)

    # a table's four digits can round a near miss onto its limit, so a record without a miss is not taken
    found = [record for record in records if record.failed is None and not record.feasible and only_pending(record)]
    if not found:
        return None
    return min(found, key=lambda record: (-record.stages, record.total_miss, record.number))


# the pick among feasible trials: the largest least margin, then within PICK_BAND of it the least offset sigma,
# refusing a candidate whose Q under mismatch comes too near 5 (Q from the drawn capacitors)

PICK_BAND = 0.05
OFFSET_SAMPLES = 40
Q_SAMPLES = 80
Q_MARGIN_MIN = 0.2  # mean of 1/Q less three sigma, that is Q of 5


def candidates(records, band=PICK_BAND):
    """The feasible records within band of the best least row margin, best first."""
    best = best_feasible(records)
    if best is None:
        return []
    floor = best.least_row_margin - band
    return sorted((record for record in records if record.feasible and record.least_row_margin >= floor),
                  key=lambda record: (-record.least_row_margin, record.number))


def q_margin(q_values):
    """Mean of 1/Q less three sigma of 1/Q over the samples that gave a Q, and the count of those that gave none.

    A sample without a Q (None: the bench refused it or its run broke) is a failed sample and never a Q."""
    if any(q is not None and q <= 0 for q in q_values):
        raise ValueError("a Q of zero or less is no figure")
    inverse = [1.0 / q for q in q_values if q is not None]
    failed = sum(1 for q in q_values if q is None)
    if len(inverse) < 2:
        return None, failed
    return statistics.fmean(inverse) - 3 * statistics.stdev(inverse), failed


@dataclass
class Candidate:
    record: Record
    offset_sigma_mv: float | None = None  # None: the run is missing or garbled
    offset_note: str = ""
    q_margin: float | None = None
    q_failed: int = 0
    q_note: str = ""

    @property
    def refused(self):
        """Why the candidate cannot be picked, or None."""
        if self.offset_sigma_mv is None:
            return f"offset run failed: {self.offset_note or 'no figure'}"
        if self.q_failed:
            return f"{self.q_failed} of the Q samples gave no Q"
        if self.q_margin is None:
            return f"Q samples failed: {self.q_note or 'no figure'}"
        if self.q_margin < Q_MARGIN_MIN:
            return f"1/Q margin {self.q_margin:.3f} under {Q_MARGIN_MIN}"
        return None


def choose(found):
    """Of the candidates not refused, the one with the least offset sigma (the larger margin, then the lower trial
    number on a tie); None when every one is refused."""
    kept = [candidate for candidate in found if candidate.refused is None]
    if not kept:
        return None
    return min(kept, key=lambda c: (c.offset_sigma_mv, -c.record.least_row_margin, c.record.number))


def sample_figures(folder, bench, figure, count, corner="tt"):
    """Each sample's printed figure from a `signoff sim --samples` run: None for a sample that printed none.

    A sample folder without its log means the run did not happen, which fails."""
    values = []
    for index in range(1, count + 1):
        log = Path(folder) / "spec" / bench / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise TrialFailed(f"{bench}: no log for sample {index} in {folder}")
        values.append(printed(log.read_text()).get(figure))
    return values


def offset_sigma_mv(values):
    """Offset sigma over the samples; a sample without a figure fails the run, never reads as zero."""
    missing = [index + 1 for index, value in enumerate(values) if value is None]
    if missing:
        raise TrialFailed(f"offset: no vos_mv in sample {', '.join(map(str, missing))}")
    try:
        return statistics.stdev(values)
    except statistics.StatisticsError as error:
        raise TrialFailed(f"offset: {error}") from None


def run_candidate(record, folder, jobs=1):
    """The candidate's offset over 40 samples and the section over 80 samples at tt, through `signoff sim` on the
    trial's layouts with its V_CM and V_A0 on the decks' .param lines."""
    folder = Path(folder).resolve()
    relative = folder.relative_to(ROOT)
    candidate = Candidate(record)
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    va0 = record.derived["va0_v"]
    (decks / "offset.sp").write_text(set_params((ROOT / "benches" / "offset.sp").read_text(),
                                                vcm=record.params["vcm_v"]))
    (decks / "section.sp").write_text(set_params((ROOT / "benches" / "section.sp").read_text(),
                                                 vcm=record.params["vcm_v"], va0=va0))
    config = folder / "candidate.toml"
    config.write_text(
        f'include = "signoff/poisefilter.limits.toml"\nname = "sizing_candidate_{folder.name}"\n'
        f'[library]\ncells = ["wlr_ota", "follower_integrator", "fuse_section"]\n'
        f'layout = "{relative}/gds/{{cell}}.gds"\nschematic = "{relative}/spice/{{cell}}.spice"\n'
        f'[[bench]]\nname = "offset"\ndeck = "{relative}/decks/offset.sp"\ncell = "wlr_ota"\n'
        f'[[bench]]\nname = "section"\ndeck = "{relative}/decks/section.sp"\n'
        f'post = ".venv/bin/python benches/section_post.py"\ncell = "fuse_section"\n')
    for bench, count in (("offset", OFFSET_SAMPLES), ("section", Q_SAMPLES)):
        out = folder / f"samples_{bench}"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--samples",
                   str(count), "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / f"samples_{bench}.txt").write_text(result.stdout + result.stderr)
        try:
            if bench == "offset":
                candidate.offset_sigma_mv = offset_sigma_mv(sample_figures(out, "offset", "vos_mv", count))
            else:
                candidate.q_margin, candidate.q_failed = q_margin(sample_figures(out, "section", "q_ss", count))
        except (TrialFailed, ValueError) as error:
            setattr(candidate, "offset_note" if bench == "offset" else "q_note", str(error))
    return candidate


# variables

# A finger wider than 14 um puts the far corner of its diffusion more than 15 um from the group's taps (LU.3).
# The second run added the fuse cascodes (MC1, MC3) and the dummy length over the input wells, widened w2/w1 from
# 1.5 to 6 to 1.5 to 8, and g0 from 0.8 to 1.95 to 1.0 to 3.2, since the cascoded arms need a larger near-balance
# g for the same Q (the drawn section's V_A0 of 7.25 mV is g0 of 2.65).
FLOATS = {  # name: (low, high, step); step None is a log scale
    "mw_width_um": (1.0, 12.0, 0.01), "mw_length_um": (0.5, 6.0, 0.01),
    "ms_width_um": (1.0, 14.0, 0.01), "ms_length_um": (1.0, 12.0, 0.01),
    "mg_width_um": (1.0, 12.0, 0.01), "mg_length_um": (1.0, 8.0, 0.01),
    "mb_width_um": (0.42, 6.0, 0.01), "mb_length_um": (0.5, 4.0, 0.01),
    "ms3_width_um": (0.42, 8.0, 0.01), "ms3_length_um": (0.5, 16.0, 0.01),
    "vcm_v": (0.5, 1.0, 0.01),
    "c1_unit_um": (3.0, 6.5, 0.1), "c2_unit_um": (3.0, 6.5, 0.1),
    "w2_over_w1": (1.5, 8.0, None), "fuse_to_mg": (3.0, 60.0, None),
    "g0": (1.0, 3.2, 0.01),
    "mc_width_um": (1.0, 12.0, 0.01), "mc_length_um": (0.5, 4.0, 0.01),
    "mw_dummy_um": (0.35, 2.0, 0.01),  # pfet_01v8_lvt's least L is 0.35 um
}
INTEGERS = {  # name: (low, high)
    "mw_fingers": (1, 2), "mw_stack": (1, 2),
    "ms_fingers": (1, 4), "ms_stack": (1, 2),
    "mg_fingers": (1, 4), "mg_stack": (1, 2),
    "mb_fingers": (1, 2), "mb_stack": (1, 2),
    "ms3_fingers": (1, 2),
    "mc_fingers": (1, 4),
}
# columns and rows of MIM units, up to about 0.5 pF, since the supply row allows about 0.5 pF on a node in all;
# three units in a row came with the second run and stand last, so that the first run's table reads as it did
ARRAYS = ((1, 1), (2, 1), (2, 2), (3, 2), (3, 1))
CHOICES = {"c1_array": len(ARRAYS), "c2_array": len(ARRAYS)}

# the point drawn before the second run (the floorplan for node load), enqueued as trial 0; fuse_to_mg 22.41 gives
# its three w1 fingers and g0 2.646 its V_A0 of 7.25 mV
DRAWN = {"mw_width_um": 3.66, "mw_length_um": 2.29, "mw_fingers": 2, "mw_stack": 1,
         "ms_width_um": 2.37, "ms_length_um": 8.86, "ms_fingers": 3, "ms_stack": 1,
         "mg_width_um": 2.94, "mg_length_um": 3.66, "mg_fingers": 1, "mg_stack": 1,
         "mb_width_um": 5.11, "mb_length_um": 1.69, "mb_fingers": 1, "mb_stack": 1,
         "ms3_width_um": 7.68, "ms3_length_um": 2.52, "ms3_fingers": 2,
         "vcm_v": 0.97, "c1_unit_um": 5.4, "c1_array": 4, "c2_unit_um": 4.8, "c2_array": 1,
         "w2_over_w1": 5 / 3, "fuse_to_mg": 22.41, "g0": 2.646,
         "mc_width_um": 8.0, "mc_length_um": 0.5, "mc_fingers": 2, "mw_dummy_um": 0.5}

# the point drawn before the first run, its trial 0
DRAWN_FIRST = {"mw_width_um": 6.0, "mw_length_um": 3.0, "mw_fingers": 1, "mw_stack": 1,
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
    relative to MG's W/L, held at 0 V or above and rounded to 0.25 mV (1 mV in the first run).

    V_A0 moves g by a factor e every 26 mV, so the study searches g0 and derives V_A0 from it."""
    mg = params["mg_width_um"] * params["mg_fingers"] / (params["mg_length_um"] * params["mg_stack"])
    w1, w2 = (fingers * fuse_finger_ratio() / mg for fingers in fuse_fingers(params))
    factor = w1 * w2 * (w2 - w1) / (w1 + w2) ** 2
    return round(max(0.0, THERMAL_VOLTAGE_V * math.log(factor / params["g0"])) * 4000) / 4000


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
    # variables that the second run added; a row of the first run's table leaves them as the files draw them
    if "mw_dummy_um" in params:
        ota["well_input"]["dummy_length_um"] = params["mw_dummy_um"]
    if "mc_width_um" in params:
        section["cascode"].update(width_um=params["mc_width_um"], length_um=params["mc_length_um"],
                                  fingers=params["mc_fingers"])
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


Q_ONLY_AFTER = 'echo "v1_gain_db = $&v1_gain_db"'


def q_only(text):
    """The section deck stopped after it prints its small-signal figures, before the tone transients.

    At tt the study reads only Q from the schematic netlist, and the schematic's tones, at its higher Q, took
    minutes a trial."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == Q_ONLY_AFTER]
    if len(found) != 1:
        raise TrialFailed(f"the section deck has {len(found)} lines that print v1_gain_db, not one")
    index = found[0]
    indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
    return "\n".join(lines[:index + 1] + [f"{indent}quit"] + lines[index + 1:]) + "\n"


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


def with_q(log_text, where):
    """The section bench's printed figures, which must hold its Q; without one, the bench's own words say why
    (NoFigure), and a bench that says nothing fails."""
    figures = printed(log_text)
    if "q_ss" not in figures:
        said = complaints(log_text, "section")
        if not said:
            raise TrialFailed(f"{where}: no figure and nothing said")
        raise NoFigure(" ".join(said))
    return figures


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

    def section_q(self, cell_file, corner, tag):
        """The section's small-signal Q alone, from the section deck stopped before its tones."""
        folder, log = self.run(f"section_{tag}{corner}", q_only(
            self.deck("section", cell_file, corner, vcm=self.vcm_v, va0=self.va0_v)))
        return with_q(log, f"section ({tag}) at {corner}")["q_ss"]

    def section(self, cell_file, corner):
        folder, log = self.run(f"section_{corner}",
                               self.deck("section", cell_file, corner, vcm=self.vcm_v, va0=self.va0_v))
        figures = with_q(log, f"section at {corner}")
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


def widening_constraints(widening):
    """The bump pair's widening at tt on the schematic, between 1.35 and 1.6 (Linear range target)."""
    return [Constraint("widening", "tt", widening, WIDENING_MIN, "min"),
            Constraint("widening_max", "tt", widening, WIDENING_MAX, "max")]


def q_agreement(q_schematic, q_extracted):
    """|Q schematic - Q extracted| / Q extracted; a section without a Q on either netlist has no figure."""
    if any(q is None or math.isnan(q) or q <= 0 for q in (q_schematic, q_extracted)):
        return math.nan
    return abs(q_schematic - q_extracted) / q_extracted


def q_agreement_constraint(q_schematic, q_extracted, note=""):
    return Constraint("q_agreement", "tt", q_agreement(q_schematic, q_extracted), Q_AGREEMENT_MAX, "max",
                      note=note)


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


def section_checks(runner, rows, cell_file, corner, vdd):
    """The section bench's constraints at one corner, and its figures (None for a section without a figure)."""
    try:
        figures = need(runner.section(cell_file, corner),
                       ("q_ss", "idd_na", "gain_drop_db", "v1_min_v", "v1_max_v", "vout_min_v", "vout_max_v"),
                       f"section at {corner}")
    except NoFigure as error:
        return [row_constraint(rows["stability"], math.nan, corner, str(error))], None
    checks = [row_constraint(rows["stability"], figures["q_ss"], corner),
              row_constraint(rows["supply_current"], figures["idd_na"], corner),
              row_constraint(rows["compression"], figures["gain_drop_db"], corner)]
    if corner in SWING_CORNERS:
        checks += [Constraint("v1_min_v", corner, figures["v1_min_v"], SWING_LOW_V, "min"),
                   Constraint("v1_max_v", corner, figures["v1_max_v"], vdd - SWING_HEADROOM_V, "max"),
                   Constraint("vout_min_v", corner, figures["vout_min_v"], SWING_LOW_V, "min"),
                   Constraint("vout_max_v", corner, figures["vout_max_v"], vdd - SWING_HEADROOM_V, "max")]
    return checks, figures


def tuning_checks(runner, rows, cell_file, corner):
    try:
        tuning = runner.tuning(cell_file, corner)
    except NoFigure as error:
        return [row_constraint(rows[name], math.nan, corner, str(error)) for name in ("tuning_low", "tuning_high")]
    return [row_constraint(rows["tuning_low"], tuning["fc_min_hz"], corner),
            row_constraint(rows["tuning_high"], tuning["fc_max_hz"], corner)]


def _evaluate(record, folder, corners, rows, runner, ota, section):
    areas = build(folder, ota, section)
    record.derived.update({f"{name}_area_um2": round(area, 1) for name, area in areas.items()})
    if not stage(record, "ota area", [Constraint("ota_area_um2", "layout", areas["wlr_ota"], OTA_AREA_MAX_UM2,
                                                 "max")]):
        return

    # bump widening on the schematic, then the extracted netlists
    widening, _, without_pair = bump_widening(runner, folder / "spice" / "wlr_ota.spice")
    record.derived["vl_small_v_no_bump"] = round(without_pair.vl_small_v, 4)
    if not stage(record, "widening", widening_constraints(widening)):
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
        checks = [row_constraint(rows["thd"], fi["thd_pct"], corner),
                  row_constraint(rows["noise"], fi["vn_rms_mv"], corner)]
        if corner == "ss_cold":
            # the locked crossing at 1.4 V and -20 C, where the first run's pick missed THD
            crossing = runner.fi(files["follower_integrator"], THD_CROSSING)
            checks.append(row_constraint(rows["thd"], crossing["thd_pct"], THD_CROSSING))
        if not stage(record, f"fi {corner}", checks):
            return
        checks, figures = section_checks(runner, rows, files["fuse_section"], corner, vdd)
        if corner == "tt":
            # at tt the schematic's Q and the tuning bench run whatever the section's figures, so that the supply,
            # compression and tuning conflict is seen in every trial that reaches the section
            note = ""
            try:
                q_schematic = runner.section_q(folder / "spice" / "fuse_section.spice", corner, "schematic_")
            except NoFigure as error:
                q_schematic, note = math.nan, f"schematic: {error}"
            if figures is None:
                note = "; ".join(filter(None, [note, "extracted: no Q"]))
            q_extracted = math.nan if figures is None else figures["q_ss"]
            record.derived["tt_q_schematic"] = "none" if math.isnan(q_schematic) else round(q_schematic, 4)
            checks.append(q_agreement_constraint(q_schematic, q_extracted, note))
            checks += tuning_checks(runner, rows, files["fuse_section"], corner)
            if not stage(record, "section and tuning tt", checks):
                return
            continue
        if not stage(record, f"section {corner}", checks):
            return
        if not stage(record, f"tuning {corner}", tuning_checks(runner, rows, files["fuse_section"], corner)):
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


def constraint_of(key, text, corners, rows):
    """One constraint of the trial table back from its column (corner.name) and printed value."""
    corner, _, name = key.partition(".")
    value = math.nan if text == "none" else float(text)
    if name in rows:
        return row_constraint(rows[name], value, corner)
    if name.startswith(("v1_", "vout_")):
        if name.endswith("_min_v"):
            return Constraint(name, corner, value, SWING_LOW_V, "min")
        return Constraint(name, corner, value, corners[corner]["vdd"] - SWING_HEADROOM_V, "max")
    bounds = {"widening": (WIDENING_MIN, "min"), "widening_max": (WIDENING_MAX, "max"),
              "fit_rms": (FIT_RMS_MAX, "max"), "q_agreement": (Q_AGREEMENT_MAX, "max"),
              "ota_area_um2": (OTA_AREA_MAX_UM2, "max"), "section_area_um2": (SECTION_AREA_MAX_UM2, "max")}
    if name not in bounds:
        raise ValueError(f"the trial table has a column {key} that names no constraint")
    return Constraint(name, corner, value, *bounds[name])


def params_of(line):
    """The variables of one row of a trial table; the first run's table has no column for those the second added."""
    whole = set(INTEGERS) | set(CHOICES)
    return {name: int(line[name]) if name in whole else float(line[name])
            for name in [*FLOATS, *INTEGERS, *CHOICES] if line.get(name, "") != ""}


def records_from_table(path, corners=None, rows=None):
    """The records of a trial table as the study wrote it, with their constraints, stages and states; the notes
    that say why a figure is missing are not in the table."""
    if corners is None or rows is None:
        corners, rows = limits()
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    records = []
    for line in csv.DictReader(lines):
        params = params_of(line)
        record = Record(int(line["trial"]), params, failed=line["reason"] or None,
                        stopped_at=line["stopped_at"] or None, stages=int(line["stages"]),
                        core_s=float(line["core_s"]))
        for key, text in line.items():
            if key in params or "." not in key or text in ("", None):
                continue
            record.constraints.append(constraint_of(key, text, corners, rows))
        record.derived = {key: line[key] for key in ("fingers_w1", "fingers_w2", "va0_v") if line.get(key)}
        if "va0_v" in record.derived:
            record.derived["va0_v"] = float(record.derived["va0_v"])
        state = "failed" if record.failed else ("feasible" if record.feasible else "infeasible")
        if state != line["state"]:
            raise ValueError(f"{path}: trial {record.number} reads {state} against the table's {line['state']}")
        records.append(record)
    return records


def describe(record):
    if record.failed:
        return f"trial {record.number}: failed, {record.failed}"
    misses = [f"{c.key} {c.note or f'{c.value:.4g}'} against {c.limit:g} (slack {c.slack:+.3f})"
              for c in record.constraints if not c.met]
    verdict = "feasible" if record.feasible else f"stopped at {record.stopped_at}: {'; '.join(misses)}"
    margin = record.least_row_margin
    return (f"trial {record.number}: {verdict}, least row margin "
            f"{'none' if margin is None else f'{margin:.3f}'}, {record.core_s / 60:.1f} core-min")
