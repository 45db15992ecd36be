"""ngspice runs for the studies outside sign-off: kit header, one run folder and one thread a run."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

PROCESSES = ("tt", "ss", "ff")


class SpiceError(RuntimeError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no sky130A model library at {path}")
    return path


def section(name):
    """The cards of one section of the kit's model library, with whole include paths.

    We write the cards out instead of a .lib line, because ngspice reads a .lib line about ten times slower."""
    library = model_library()
    lines = library.read_text().splitlines()
    try:
        start = lines.index(f".lib {name}")
        end = lines.index(f".endl {name}", start)
    except ValueError:
        raise SpiceError(f"{library} has no section {name}") from None
    cards = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise SpiceError(f"{library}: section {name} includes {path}, which does not exist")
            cards.append(f".include {path}")
        elif words[0] == ".param":
            cards.append(line.strip())
        else:
            raise SpiceError(f"{library}: unexpected card in section {name}: {line.strip()!r}")
    return cards


PASSIVES = ("low", "high")


def with_passives(cards, res, cap):
    """The cards of a typical-passives section moved to the kit's low or high resistor and MIM models."""
    if res not in PASSIVES or cap not in PASSIVES:
        raise SpiceError(f"passives must be low or high, not res {res!r} and cap {cap!r}")
    swaps = {"parameters_res_nom.spice": f"parameters_res_{res}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{cap}.spice",
             "res_typical__cap_typical.spice": f"res_{res}__cap_{cap}.spice",
             "res_typical__cap_typical__lin.spice": f"res_{res}__cap_{cap}__lin.spice"}
    moved = []
    for card in cards:
        words = card.split()
        name = Path(words[1]).name if words[0] == ".include" else None
        if name in swaps:
            path = Path(words[1]).with_name(swaps.pop(name))
            if not path.is_file():
                raise SpiceError(f"the kit has no {path}")
            card = f".include {path}"
        moved.append(card)
    if swaps:
        raise SpiceError(f"the section includes no {', '.join(sorted(swaps))}")
    return moved


def header(process, temp_c, seed=None, passives=None):
    """Model cards and temperature for a deck, with the kit's mismatch and a fixed seed when seed is given.

    passives is None for the typical resistor and MIM models, or a pair (res, cap) of "low" or "high"."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}, expected one of {', '.join(PROCESSES)}")
    if seed is None:
        cards = section(process)
    elif isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"seed must be a positive integer, not {seed!r}")
    else:
        cards = section(f"{process}_mm") + [f".option seed={seed}"]
    if passives is not None:
        cards = with_passives(cards, *passives)
    return "\n".join(cards + [f".temp {temp_c:g}"]) + "\n"


def bench_deck(text, cells, process, temp_c, vdd_v=1.5, passives=None):
    """A bench deck as the sign-off runs it: title, kit header, the cell files, then the rest with {vdd} set."""
    title, *body = text.replace("{vdd}", f"{vdd_v:g}").splitlines()
    return "\n".join([title, header(process, temp_c, passives=passives),
                      *(Path(cell).read_text() for cell in cells), *body]) + "\n"


def run(folder, deck, outputs):
    """Write deck.sp in its own folder, run ngspice on one thread and return the paths of the named outputs.

    A run that exits non-zero, prints an error or leaves an output missing raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    # the kit's start-up settings, as the sign-off runs use them
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SpiceError(f"{folder}: ngspice failed: {detail}")
    paths = [folder / name for name in outputs]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise SpiceError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return paths


def read_wrdata(path, columns, error=SpiceError):
    """The rows of a wrdata file with wr_vecnames, as an array, after checking its header and every value.

    columns names the header word of each column, or None for a column whose name is not checked (the
    scale of an .op). Any fault raises error with the file and line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty file")

    header = tuple(word.lower() for word in lines[0].split())
    if len(header) != len(columns) or any(want not in (None, got) for want, got in zip(columns, header)):
        expected = " ".join(want or "<scale>" for want in columns)
        raise error(f"{path}: header is {' '.join(header)!r}, expected {expected!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise error(f"{path}:{number}: {len(words)} columns, expected {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise error(f"{path}:{number}: value that is not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise error(f"{path}: header but no data")
    return np.array(rows)


def numbered_files(folder, stem, error=SpiceError):
    """The <stem>_<k>.dat files of a run folder in order of k, which must count up from 0 without a gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise error(f"{folder}: no such folder")
    pattern = re.compile(rf"{re.escape(stem)}_(\d+)\.dat")
    numbered = {}
    for path in folder.glob(f"{stem}_*.dat"):
        match = pattern.fullmatch(path.name)
        if not match or str(int(match[1])) != match[1]:
            raise error(f"{path}: name is not {stem}_<k>.dat with k a plain whole number")
        numbered[int(match[1])] = path
    if not numbered:
        raise error(f"{folder}: no {stem}_<k>.dat file")
    last = max(numbered)
    missing = [k for k in range(last + 1) if k not in numbered]
    if missing:
        raise error(f"{folder}: {stem}_{missing[0]}.dat is missing, but {stem}_{last}.dat is there")
    return [numbered[k] for k in range(last + 1)]
