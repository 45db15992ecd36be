"""fuse_section's supply current by branch, read on zero-volt sources in a copy of its schematic."""

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

SUPPLY, GROUND = "VDD", "VSS"
KIT = "sky130_fd_pr__"
FETS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt")
CHANNEL = (1, 3)  # drain and source, by position on the instance line
BODY = 4
LIMIT = 0.02
WELLS = "wells"


class BranchError(ValueError):
    pass


class SupplyError(BranchError):
    pass


@dataclass(frozen=True)
class Branch:
    name: str
    devices: tuple
    net: str
    sinks: bool = False
    dummies: bool = False
    terminals: tuple = CHANNEL
    about: str = ""

    @property
    def supply(self):
        return self.net == SUPPLY and not self.sinks

    @property
    def source(self):
        return f"V_{self.name}"

    @property
    def node(self):
        return f"branch_{self.name}"


def ota_branches(ota):
    low = ota.lower()
    return [
        Branch(f"{low}_mt", (f"{ota}MT",), SUPPLY, about=f"{ota}'s tail, I_B"),
        Branch(f"{low}_mp1", (f"{ota}MP1",), SUPPLY, about=f"{ota}'s mirror diode"),
        Branch(f"{low}_mp2", (f"{ota}MP2",), SUPPLY, about=f"{ota}'s mirror output"),
        Branch(f"{low}_mvss", (f"{ota}MVSS",), SUPPLY, dummies=True, terminals=(1, 2, 3, 4),
               about=f"{ota}'s shorted pfet on VSS, gate and well on VDD"),
        Branch(f"{low}_mg1", (f"{ota}MG1",), GROUND, sinks=True, about=f"{ota}'s arm 1, MW1 through MG1"),
        Branch(f"{low}_mg2", (f"{ota}MG2",), GROUND, sinks=True, about=f"{ota}'s arm 2, MW2 through MG2"),
        Branch(f"{low}_mn1", (f"{ota}MN1",), GROUND, sinks=True, about=f"{ota}'s copy of arm 1"),
        Branch(f"{low}_mn2", (f"{ota}MN2",), GROUND, sinks=True, about=f"{ota}'s copy of arm 2"),
        Branch(f"{low}_bump", (f"{ota}MS3",), f"{low}_vc", about=f"{ota}'s bump branch, MS3 to MB1 and MB2"),
    ]


BRANCHES = tuple(ota_branches("O1") + ota_branches("O2") + [
    Branch("fuse_pos", ("MC1",), "o1_PM", about="positive fuse arm, MC1 to MF1 and MF2"),
    Branch("fuse_neg", ("MC3",), "V1", about="negative fuse arm, MC3 to MF3 and MF4"),
    Branch("mq", ("MQ",), SUPPLY, about="cascode bias, MQ into MD1"),
])


# netlist

@dataclass
class Instance:
    name: str
    nets: list
    model: str
    rest: list
    index: int

    @property
    def stem(self):
        return self.name[1:].split("_")[0]

    @property
    def dummy(self):
        return "dummy" in self.name.split("_")[1:]

    @property
    def fet(self):
        return self.model in FETS


@dataclass
class Cell:
    name: str
    ports: list
    instances: list
    lines: list
    ends: int


def joined(text):
    """Lines with SPICE continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def read_cell(text, where="netlist"):
    """The one subcircuit of a netlist, of kit devices alone. A line in it that is not a comment or an X instance
    of the kit raises."""
    lines = joined(text)
    starts = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise BranchError(f"{where}: {len(starts)} .subckt lines, expected one")
    start = starts[0]
    header = lines[start][1].split()
    if len(header) < 3:
        raise BranchError(f"{where}:{lines[start][0]}: .subckt line without a name and ports")
    name, ports = header[1], header[2:]
    for port in (SUPPLY, GROUND):
        if port not in ports:
            raise BranchError(f"{where}: {name} has no {port} port")

    instances = []
    seen = set()
    ends = None
    for index in range(start + 1, len(lines)):
        number, line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            ends = index
            break
        if words[0][0] not in "Xx" or len(words) < 3:
            raise BranchError(f"{where}:{number}: not an instance line: {line.strip()!r}")
        first = next((position for position, word in enumerate(words) if "=" in word), len(words))
        if first < 3 or any("=" not in word for word in words[first:]):
            raise BranchError(f"{where}:{number}: no nets and model before the parameters: {line.strip()!r}")
        instance = Instance(words[0], words[1:first - 1], words[first - 1], words[first:], index)
        if not instance.model.startswith(KIT):
            raise BranchError(f"{where}:{number}: {instance.name} is not a kit device: model {instance.model!r}")
        if instance.fet and len(instance.nets) != 4:
            raise BranchError(f"{where}:{number}: {instance.name} has {len(instance.nets)} nets for a "
                              f"{instance.model}, expected 4")
        if instance.name.lower() in seen:
            raise BranchError(f"{where}:{number}: {instance.name} a second time")
        seen.add(instance.name.lower())
        instances.append(instance)
    if ends is None:
        raise BranchError(f"{where}: no .ends for {name}")
    if not instances:
        raise BranchError(f"{where}: {name} holds no instance")
    return Cell(name, ports, instances, [line for _, line in lines], ends)


# splice

def claims(cell, branches=BRANCHES):
    """The terminals each branch moves, as (instance, position) pairs, and the VDD terminals left to the wells
    and to no source at all. A branch that moves nothing raises with its name."""
    taken = {}
    moved = {}
    for branch in branches:
        found = [instance for instance in cell.instances
                 if instance.stem in branch.devices and (branch.dummies or not instance.dummy)]
        if not found:
            devices = " or ".join(f"X{device}_" for device in branch.devices)
            raise BranchError(f"{cell.name}: no {devices} instance for branch {branch.name}")
        terminals = [(instance, position) for instance in found for position in branch.terminals
                     if position <= len(instance.nets) and instance.nets[position - 1] == branch.net]
        if not terminals:
            raise BranchError(f"{cell.name}: branch {branch.name} has no terminal on {branch.net}")
        for instance, position in terminals:
            key = (instance.name, position)
            if key in taken:
                raise BranchError(f"{cell.name}: {instance.name} terminal {position} is in both "
                                  f"{taken[key]} and {branch.name}")
            taken[key] = branch.name
        moved[branch.name] = terminals

    wells, unclaimed = [], []
    for instance in cell.instances:
        for position, net in enumerate(instance.nets, start=1):
            if net != SUPPLY or (instance.name, position) in taken:
                continue
            if instance.dummy or (instance.fet and position == BODY):
                wells.append((instance, position))
            else:
                unclaimed.append((instance, position))
    return moved, wells, unclaimed


def splice(text, branches=BRANCHES, where="netlist"):
    """The netlist with a zero-volt source on each branch and one on the wells, the VDD terminals that no source
    reads, and whether there are wells.

    Each branch's net moves to a node of its own on the branch's terminals, with the source between the two, and
    reads positive when the branch draws from its net (or sinks into it, for a sinking branch). Every other terminal
    on VDD that is a body or a dummy's goes on the wells' source, so the sources on VDD take all that the section
    draws from it. A VDD terminal that is neither stays on VDD, and the supply check then misses its current."""
    cell = read_cell(text, where)
    moved, wells, unclaimed = claims(cell, branches)
    wells_branch = Branch(WELLS, (), SUPPLY)
    sources = []
    renamed = {}
    for branch in (*branches, wells_branch):
        terminals = wells if branch is wells_branch else moved[branch.name]
        if not terminals:
            continue
        for instance, position in terminals:
            renamed.setdefault(instance.name, list(instance.nets))[position - 1] = branch.node
        ends = (branch.node, branch.net) if branch.sinks else (branch.net, branch.node)
        sources.append(f"{branch.source} {ends[0]} {ends[1]} dc 0")

    lines = list(cell.lines)
    for instance in cell.instances:
        if instance.name in renamed:
            lines[instance.index] = " ".join([instance.name, *renamed[instance.name], instance.model, *instance.rest])
    lines[cell.ends:cell.ends] = sources
    return "\n".join(lines) + "\n", [f"{instance.name}:{position}" for instance, position in unclaimed], bool(wells)


def same_instances(first, second):
    """Whether two netlists hold the same instances, nets, models and sizes, whatever their comments."""
    def key(cell):
        return sorted((instance.name, tuple(instance.nets), instance.model, tuple(instance.rest))
                      for instance in cell.instances)
    return key(read_cell(first, "first netlist")) == key(read_cell(second, "second netlist"))


# .op results

def probe(branch_name, instance="xdut"):
    return f"i(v.{instance}.v_{branch_name})"


def probes(branches=BRANCHES, wells=True, instance="xdut"):
    names = [branch.name for branch in branches] + ([WELLS] if wells else [])
    return {name: probe(name, instance) for name in names}


def read_op(path, columns):
    """One .op row of a wrdata file as {name: value}, for columns {name: vector}. A missing vector, a second row or
    a value that is not a finite number raises with the file and the name."""
    path = Path(path)
    if not path.is_file():
        raise BranchError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BranchError(f"{path}: empty file")
    header = [word.lower() for word in lines[0].split()]
    missing = [f"{name} ({vector})" for name, vector in columns.items() if vector.lower() not in header]
    if missing:
        raise BranchError(f"{path}: no column for {', '.join(missing)}")
    if len(lines) != 2:
        raise BranchError(f"{path}: {len(lines) - 1} rows, expected the one row of an .op")
    words = lines[1].split()
    if len(words) != len(header):
        raise BranchError(f"{path}:2: {len(words)} values under {len(header)} names")
    values = {}
    for name, vector in columns.items():
        word = words[header.index(vector.lower())]
        try:
            value = float(word)
        except ValueError:
            raise BranchError(f"{path}:2: not a number for {name}: {word!r}") from None
        if not math.isfinite(value):
            raise BranchError(f"{path}:2: {name} is not finite: {word!r}")
        values[name] = value
    return values


# supply

def supply_names(currents, branches=BRANCHES):
    names = [branch.name for branch in branches if branch.supply]
    return names + ([WELLS] if WELLS in currents else [])


def check_supply(currents, total_a, branches=BRANCHES, unclaimed=(), limit=LIMIT):
    """The VDD branches' sum against what the section draws from VDD, within limit of the latter.

    Returns the sum. Raises SupplyError with the shortfall, and the VDD terminals that no source reads, when the two
    part by more, or when a VDD branch has no figure."""
    if not total_a > 0:
        raise SupplyError(f"the section draws {total_a:g} A from VDD, so there is nothing to share out")
    names = supply_names(currents, branches)
    absent = [name for name in names if name not in currents]
    if absent:
        raise SupplyError(f"no current for the VDD branch {', '.join(absent)}")
    total = sum(currents[name] for name in names)
    shortfall = total_a - total
    if abs(shortfall) > limit * total_a:
        side = "short of" if shortfall > 0 else "over"
        message = (f"the VDD branches sum to {1e9 * total:.4f} nA, {1e9 * abs(shortfall):.4f} nA "
                   f"({100 * abs(shortfall) / total_a:.2f} %) {side} the {1e9 * total_a:.4f} nA that the section "
                   f"draws from VDD, past the {100 * limit:g} % limit")
        if unclaimed:
            message += f"; VDD terminals in no branch: {', '.join(unclaimed)}"
        raise SupplyError(message)
    return total


# budget of design review R1

def rho(fuse):
    """(w2 + w1)/(w2 - w1) from the fuse fingers, every finger being the same W/L."""
    w1, w2 = fuse["fingers_w1"], fuse["fingers_w2"]
    if w2 <= w1 or w1 < 1:
        raise BranchError(f"fuse fingers w1 {w1} and w2 {w2}: w2 must exceed w1")
    return (w2 + w1) / (w2 - w1)


def fuse_fingers(text, where="netlist"):
    """Fingers of MF1 to MF4 in a netlist, as (w1, w2) of each arm: (MF2, MF1) and (MF4, MF3)."""
    cell = read_cell(text, where)

    def count(device):
        return sum(1 for instance in cell.instances if instance.stem == device and not instance.dummy)
    return {"positive": (count("MF2"), count("MF1")), "negative": (count("MF4"), count("MF3"))}


# The widening sits in a comment of params/wlr_ota.toml (1.59, above [bump]). The measured figure of the sizing
# study note, Second run, Variants of the drawn section, is used unless a widening key is added there.
WIDENING_NOTE = 1.592


def widening(ota):
    """W and where it came from."""
    recorded = ota.get("bump_diode", {}).get("widening")
    if recorded is not None:
        return float(recorded), "params, bump_diode widening"
    return WIDENING_NOTE, "sizing study note, Second run, Variants of the drawn section"


def mean(currents, names):
    return statistics.fmean(currents[name] for name in names)


def budget(currents, widening_factor, fuse_rho):
    """The terms of I_section = 2 (I_B + 2 a) + 2 I_F from the measured branches, and its form a (4 W + 4 + 2 g rho).

    I_B is the mean of the two tails, a the mean of the four arm diodes MG1 and MG2 and I_F the mean of the arms."""
    ib = mean(currents, ("o1_mt", "o2_mt"))
    a = mean(currents, ("o1_mg1", "o1_mg2", "o2_mg1", "o2_mg2"))
    fuse = mean(currents, ("fuse_pos", "fuse_neg"))
    if a <= 0:
        raise BranchError(f"the arm current a is {a:g} A, not positive")
    gain = fuse / (fuse_rho * a)
    return {"i_b": ib, "a": a, "i_f": fuse, "rho": fuse_rho, "g": gain, "w": widening_factor,
            "w_current": ib / (2 * a),
            "formula": 2 * (ib + 2 * a) + 2 * fuse,
            "form": a * (4 * widening_factor + 4 + 2 * gain * fuse_rho)}


# the VDD branches that the formula has a term for
IN_FORMULA = ("o1_mt", "o2_mt", "o1_mp1", "o1_mp2", "o2_mp1", "o2_mp2")


def misses(currents, terms, form=False):
    """The measured VDD current that the formula, or with form its form a (4 W + 4 + 2 g rho), leaves out or takes
    low, by part, in A. A negative part is taken high.

    The tails and the fuse arms enter the formula as measured, so what is left is each OTA's MP1 and MP2 beyond
    2 a (OTA1's beyond the arms as well) and the VDD branches that it has no term for. The form takes the tails as
    2 W a, so each bump branch beyond 2 (W - 1) a counts too."""
    arms = currents["fuse_pos"] + currents["fuse_neg"]
    found = {}
    for ota in ("o1", "o2"):
        copies = currents[f"{ota}_mp1"] + currents[f"{ota}_mp2"] - 2 * terms["a"]
        found[f"{ota}_copies"] = copies - (arms if ota == "o1" else 0.0)
        if form:
            found[f"{ota}_bump"] = currents[f"{ota}_bump"] - 2 * (terms["w"] - 1) * terms["a"]
    for name in supply_names(currents):
        if name not in IN_FORMULA:
            found[name] = currents[name]
    return found


def largest(values):
    """The name whose value is largest in size; of equal sizes, the first in name order."""
    if not values:
        raise BranchError("no values to choose from")
    return min(values, key=lambda name: (-abs(values[name]), name))


# table

def write_table(path, rows, heading):
    lines = [f"# {heading}"] + [f"{name} = {value:.9g}" for name, value in rows.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BranchError(f"{path}: no such file")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, separator, value = (part.strip() for part in text.partition("="))
        if not separator or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise BranchError(f"{path}:{number}: not a 'name = value' line: {text!r}")
        try:
            rows[name] = float(value)
        except ValueError:
            raise BranchError(f"{path}:{number}: not a number for {name}: {value!r}") from None
    return rows
