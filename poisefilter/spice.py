"""ngspice runs for the studies outside sign-off: kit header, one run folder and one thread a run."""

import os
import subprocess
from pathlib import Path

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


def header(process, temp_c):
    """Model section and temperature lines for a deck."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}, expected one of {', '.join(PROCESSES)}")
    return f".lib {model_library()} {process}\n.temp {temp_c:g}\n"


def run(folder, deck, outputs):
    """Write deck.sp in its own folder, run ngspice on one thread and return the paths of the named outputs.

    A run that exits non-zero, prints an error or leaves an output missing raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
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
