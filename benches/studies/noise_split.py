"""Output noise of the follower-integrator split by device, and the channel noise of one device against shot noise.

Usage: python benches/studies/noise_split.py [--corner tt] [--out DIR]
       python benches/studies/noise_split.py --device nfet|pfet [--width W] [--length L] [--current I] [--corner tt]

The first form runs the fi bench (benches/fi.sp) on the schematic views with a per-device noise summary and gives
each device's part of the integrated output noise and of N = v_n^2 C / (q V_L), eq. (5) of the cochlea paper. The
fingers and stack segments of one device count together, every dummy goes to "dummies", and the bench's own bias
copy of MT shows up as "MR (bench)".

The second form biases one device in saturation (|V_DS| = 0.7 V, source on the body) at the given drain current
and prints its white drain current noise at 100 kHz over 2qI. Width and length are in um, the current in A.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from poisefilter import spice
from poisefilter.build import load

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "fi.sp"
CELLS = (ROOT / "views" / "wlr_ota.spice", ROOT / "views" / "follower_integrator.spice")
VDD_V = 1.5
CHARGE = 1.602176634e-19

CORNERS = {"tt": ("tt", 27), "tt_cold": ("tt", -20), "tt_hot": ("tt", 85),
           "ss": ("ss", 27), "ss_cold": ("ss", -20), "ss_hot": ("ss", 85),
           "ff": ("ff", 27), "ff_cold": ("ff", -20), "ff_hot": ("ff", 85)}

BENCH_NOISE = "noise v(out) vin dec 20 1 1meg"
SUMMARY = "noise_all.txt"
FIGURES = ("c_pf", "vl_v", "vn_rms_mv", "n_eff")
SQUARES_TOLERANCE = 0.005
SHARES_TOLERANCE = 0.005

DUMMIES = "dummies"
ENTRY = re.compile(r"^onoise_total\.m\.(xdut\.)?x([^.]+)\.m([^.]+)(?:\.([^.]+))?$")
DUMMY = re.compile(r"^[a-z][a-z0-9]*(_[a-z0-9]+)*_dummy(_\d+)?$")
DEVICE = re.compile(r"^([a-z]+\d*)(_\d+){1,2}$")
LINE = re.compile(r"^(\S+) = (\S+)$")

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
# default devices: one finger of MN and one segment of MP, from the OTA's sizes
SIZE_SECTIONS = {"nfet": "gate_degeneration", "pfet": "output_mirror"}
DRAIN_V = 0.7
GATE_RANGE_V = 1.2
SEARCH_STEPS = 30
NOISE_HZ = 1e5
SPECTRUM = "spectrum.txt"
CURRENT_TOLERANCE = 0.02


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    square: float
    flicker_square: float

    @property
    def noise_mv(self):
        return 1e3 * math.sqrt(self.square)

    @property
    def flicker(self):
        return self.flicker_square / self.square if self.square else 0.0


def corner(name):
    """Process and temperature of a corner of the limits, by its name."""
    if name not in CORNERS:
        raise StudyError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


# reading ngspice output

def read_values(path):
    """Every `name = value` line of a printed plot, as a dict. An empty, garbled or repeated line raises StudyError."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise StudyError(f"{path}: empty file")
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise StudyError(f"{path}:{number}: not a line of the form 'name = value': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: value that is not finite in {line.strip()!r}")
        if name in values:
            raise StudyError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    return values


def read_figures(path, names=FIGURES):
    """The named figures that a deck echoed into its log. Each must be there once, as a positive number."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    found, remarks = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        name, separator, text = line.partition(" = ")
        if line.startswith(("fi: ", "noise_split: ")):
            remarks.append(line.strip())
        if not separator or name not in names:
            continue
        if name in found:
            raise StudyError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"{path}:{number}: {name} must be a positive number, not {text.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        detail = f" ({remarks[0]})" if remarks else ""
        raise StudyError(f"{path}: no {', '.join(missing)} printed{detail}")
    return found


# grouping

def group_of(instance, in_dut=True):
    """The group of one transistor from its instance name without the X, as ngspice prints it."""
    name = instance.lower()
    if DUMMY.match(name):
        return DUMMIES
    match = DEVICE.match(name)
    if not match:
        raise StudyError(f"device name {instance!r} is neither a dummy nor a name with finger and stack suffixes")
    base = match.group(1).upper()
    return base if in_dut else f"{base} (bench)"


def split(values, source="noise summary"):
    """Groups of the per-device output noise, largest share first, after checking that the squares add up."""
    if "onoise_total" not in values:
        raise StudyError(f"{source}: no onoise_total")
    total = values["onoise_total"]
    if total <= 0:
        raise StudyError(f"{source}: onoise_total is {total:g}, not positive")

    devices = {}
    for name, value in values.items():
        if name.startswith("inoise_total") or name == "onoise_total":
            continue
        match = ENTRY.match(name)
        if not match:
            raise StudyError(f"{source}: {name} is not a transistor of the bench or of xdut")
        in_dut, instance, _, part = match.groups()
        key = (bool(in_dut), instance)
        device = devices.setdefault(key, {})
        if part is None:
            device["total"] = value
        elif part == "1overf":
            device["flicker"] = value
    if not devices:
        raise StudyError(f"{source}: no per-device entries, so the noise line lacks its summary argument")

    groups = {}
    for (in_dut, instance), device in devices.items():
        for part in ("total", "flicker"):
            if part not in device:
                raise StudyError(f"{source}: device {instance} has no {'1overf' if part == 'flicker' else 'total'}")
        name = group_of(instance, in_dut)
        square, flicker_square = groups.get(name, (0.0, 0.0))
        groups[name] = (square + device["total"] ** 2, flicker_square + device["flicker"] ** 2)

    # the tolerance is on the squares, which is what the shares add
    ratio = sum(square for square, _ in groups.values()) / total ** 2
    if abs(ratio - 1) > SQUARES_TOLERANCE:
        raise StudyError(f"{source}: per-device squares add up to {100 * ratio:.2f} % of onoise_total squared, "
                         f"outside {100 * SQUARES_TOLERANCE:g} %")
    return ranked([Group(name, *parts) for name, parts in groups.items()])


def ranked(groups):
    """Largest noise first; a tie keeps the given order."""
    return sorted(groups, key=lambda group: -group.square)


def shares(groups, figures):
    """Each group's part of N, checked against the printed n_eff."""
    scale = figures["c_pf"] * 1e-12 / (CHARGE * figures["vl_v"])
    parts = {group.name: group.square * scale for group in groups}
    total = sum(parts.values())
    if abs(total / figures["n_eff"] - 1) > SHARES_TOLERANCE:
        raise StudyError(f"shares add up to {total:.4f}, but the bench printed n_eff = {figures['n_eff']:g}, "
                         f"outside {100 * SHARES_TOLERANCE:g} %")
    return parts


# follower-integrator deck

def fi_deck(process, temp_c):
    """The fi bench as sign-off assembles it, with the noise summary printed and the transient left out."""
    body = BENCH.read_text().splitlines()
    noise = [number for number, line in enumerate(body) if line.strip() == BENCH_NOISE]
    transient = [number for number, line in enumerate(body) if line.split()[:1] in (["tran"], ["wrdata"])]
    if len(noise) != 1 or len(transient) != 2:
        raise StudyError(f"{BENCH} no longer has exactly one {BENCH_NOISE!r}, one tran and one wrdata line")
    indent = body[noise[0]][:len(body[noise[0]]) - len(body[noise[0]].lstrip())]
    lines = []
    for number, line in enumerate(body):
        if number in transient:
            continue
        if number == noise[0]:
            lines += [f"{indent}{BENCH_NOISE} 1", f"{indent}print all > {SUMMARY}"]
        else:
            lines.append(line)
    return spice.bench_deck("\n".join(lines), CELLS, process, temp_c, VDD_V)


def run_split(corner_name, folder):
    process, temp_c = corner(corner_name)
    (summary,) = spice.run(folder, fi_deck(process, temp_c), [SUMMARY])
    figures = read_figures(Path(folder) / "deck.log")
    groups = split(read_values(summary), str(summary))
    return figures, groups, shares(groups, figures)


def print_split(corner_name, figures, groups, parts):
    process, temp_c = corner(corner_name)
    print(f"follower-integrator output noise by device, schematic, {corner_name} ({process}, {temp_c} C)")
    print("  ".join(f"{name} {figures[name]:.4f}" for name in FIGURES))
    print(f"{'group':12} {'mV rms':>8} {'share of N':>11} {'flicker':>8}")
    for group in groups:
        print(f"{group.name:12} {group.noise_mv:8.4f} {parts[group.name]:11.4f} {100 * group.flicker:7.1f} %")
    print(f"sum of shares {sum(parts.values()):.4f}, printed n_eff {figures['n_eff']:.4f}")


# single device

def device_element(kind, width_um, length_um):
    return f"XM1 D G S S {MODELS[kind]} w={width_um:g} l={length_um:g}"


def device_deck(kind, width_um, length_um, current_a, process, temp_c):
    """One device at |V_DS| = 0.7 V with its gate bisected to the current, then its drain noise at 100 kHz.

    H1 gives 1 V per A of the current in VD, so the output noise density reads the drain current noise."""
    if kind == "nfet":
        source_v, drain_v, gate = 0.0, DRAIN_V, "middle"
    else:
        source_v, drain_v, gate = DRAIN_V, 0.0, f"{DRAIN_V:g} - middle"
    return "\n".join([
        f"* {kind} {width_um:g}/{length_um:g} drain current noise at {current_a:g} A",
        spice.header(process, temp_c).rstrip(),
        f"VS S 0 {source_v:g}",
        f"VD D 0 {drain_v:g}",
        "VG G 0 dc 0 ac 1",
        device_element(kind, width_um, length_um),
        "H1 OUT 0 VD 1",
        ".control",
        "set num_threads=1",
        "",
        "* gate search",
        "let low = 0",
        f"let high = {GATE_RANGE_V:g}",
        "let middle = 0",
        f"repeat {SEARCH_STEPS}",
        "  setplot const",
        "  let middle = (low + high) / 2",
        f"  alter @vg[dc] = {gate}",
        "  op",
        f"  if abs(i(vd)) < {current_a:.6e}",
        "    setplot const",
        "    let low = middle",
        "  else",
        "    setplot const",
        "    let high = middle",
        "  end",
        "  destroy all",
        "end",
        "setplot const",
        "let middle = (low + high) / 2",
        f"alter @vg[dc] = {gate}",
        "op",
        "let drain = abs(i(vd))",
        "set drain = \"$&drain\"",
        "",
        "* drain noise",
        f"noise v(out) vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        "setplot noise1",
        f"print all > {SPECTRUM}",
        "setplot const",
        "let drain_current = $drain",
        "echo \"drain_current = $&drain_current\"",
        "echo \"gate_source_v = $&middle\"",
        ".endc",
        ".end",
        "",
    ])


def current_noise(values, source="spectrum"):
    """(total, flicker) drain current noise densities in A/rtHz from the printed noise1 plot."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise StudyError(f"{source}: no {name}")
    if not math.isclose(values["frequency"], NOISE_HZ, rel_tol=1e-6):
        raise StudyError(f"{source}: noise at {values['frequency']:g} Hz, expected {NOISE_HZ:g} Hz")
    flicker = [value for name, value in values.items()
               if name.startswith("onoise") and name.endswith((".1overf", "_1overf"))]
    if not flicker:
        raise StudyError(f"{source}: no 1overf entry, so the white part cannot be separated")
    total, flicker = values["onoise_spectrum"], math.sqrt(sum(value ** 2 for value in flicker))
    if not flicker < total:
        raise StudyError(f"{source}: onoise_spectrum {total:g} is not above its 1overf part {flicker:g}")
    return total, flicker


def check_current(measured_a, asked_a):
    if abs(measured_a / asked_a - 1) > CURRENT_TOLERANCE:
        raise StudyError(f"the gate search ended at {measured_a:.4g} A, not within {100 * CURRENT_TOLERANCE:g} % "
                         f"of {asked_a:.4g} A")


def read_device(folder, asked_a):
    """Drain current, gate voltage, white drain noise and its ratio to shot noise from a device run folder."""
    folder = Path(folder)
    figures = read_figures(folder / "deck.log", ("drain_current", "gate_source_v"))
    check_current(figures["drain_current"], asked_a)
    total, flicker = current_noise(read_values(folder / SPECTRUM), str(folder / SPECTRUM))
    white_square = total ** 2 - flicker ** 2
    return {"drain_current": figures["drain_current"], "gate_source_v": figures["gate_source_v"],
            "white": math.sqrt(white_square), "flicker": flicker ** 2 / total ** 2,
            "shot_ratio": white_square / (2 * CHARGE * figures["drain_current"])}


def run_device(kind, width_um, length_um, current_a, corner_name, folder):
    process, temp_c = corner(corner_name)
    spice.run(folder, device_deck(kind, width_um, length_um, current_a, process, temp_c), [SPECTRUM])
    return read_device(folder, current_a)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/studies/noise")
    parser.add_argument("--device", choices=sorted(MODELS))
    parser.add_argument("--width", type=float)
    parser.add_argument("--length", type=float)
    parser.add_argument("--current", type=float)
    args = parser.parse_args(argv)
    if args.device is None and (args.width, args.length, args.current) != (None, None, None):
        parser.error("--width, --length and --current need --device")
    for option in ("width", "length", "current"):
        value = getattr(args, option)
        if value is not None and not (math.isfinite(value) and value > 0):
            parser.error(f"--{option} must be a positive number")

    try:
        corner(args.corner)
        if args.device is None:
            figures, groups, parts = run_split(args.corner, Path(args.out) / args.corner)
            print_split(args.corner, figures, groups, parts)
            return 0

        section = load("wlr_ota")[SIZE_SECTIONS[args.device]]
        width, length = section["width_um"], section["length_um"]
        width = args.width or width
        length = args.length or length
        current = args.current or 1e-9
        folder = Path(args.out) / f"{args.device}_{width:g}_{length:g}_{current:g}_{args.corner}"
        result = run_device(args.device, width, length, current, args.corner, folder)
    except (StudyError, spice.SpiceError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1

    print(f"{args.device} {width:g}/{length:g} at {args.corner}, |V_DS| {DRAIN_V:g} V, noise at {NOISE_HZ:g} Hz")
    print(f"drain_current_na = {1e9 * result['drain_current']:.4f}")
    print(f"gate_source_v = {result['gate_source_v']:.4f}")
    print(f"white_pa_rthz = {1e12 * result['white']:.5f}")
    print(f"flicker_fraction = {result['flicker']:.4f}")
    print(f"shot_ratio = {result['shot_ratio']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
