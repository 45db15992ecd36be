"""Write the synthetic run folders in this folder that tests/test_bump_candidates.py reads."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("v-sweep", "v(inp)", "v(inn)", "i(vout)", "v(xdut.a1)", "v(xdut.a2)", "mb1_source", "mb2_source",
           "iref", "imt", "ibump")

VCM = 0.65
IREF = 3e-9
IMT = 3.3e-9
VL = 0.8
SHARE = 1 / 3


def eq4(x, w):
    return np.sinh(2 * x) / (1 + w / 2 + np.cosh(2 * x))


def rows():
    """The sweep of the dc bench for an OTA that follows eq. (4) at w = 2 exactly."""
    inp = np.round(np.arange(176) * 0.01 - 0.25, 6)
    vd = np.round(inp - VCM, 6)
    quiet = [np.full(len(inp), value) for value in (VCM, 0.2, 0.45, 0.21, 0.3, IREF, IMT, SHARE * IMT)]
    inn, a1, a2, mb1, mb2, iref, imt, ibump = quiet
    return np.column_stack([inp, inp, inn, IREF * eq4(vd / VL, 2.0), a1, a2, mb1, mb2, iref, imt, ibump])


def write(name, lines):
    folder = FOLDER / name
    folder.mkdir(exist_ok=True)
    header = " ".join(word.ljust(17) for word in COLUMNS)
    (folder / "sweep.dat").write_text("\n".join([header, *lines]) + "\n")


def main():
    good = [" ".join(f"{value: .10e}" for value in row) for row in rows()]
    write("good", good)

    # Line 31 of the file is data row 30.
    garbled = list(good)
    garbled[29] = garbled[29].replace("e-", "x-", 1)
    write("garbled", garbled)

    short = list(good)
    short[29] = " ".join(short[29].split()[:-1])
    write("short_row", short)

    (FOLDER / "empty").mkdir(exist_ok=True)
    (FOLDER / "empty" / "sweep.dat").write_text("")

    (FOLDER / "old_header").mkdir(exist_ok=True)
    header = " ".join(word.ljust(17) for word in COLUMNS[:8] + ("iref",))
    (FOLDER / "old_header" / "sweep.dat").write_text("\n".join([header, *good]) + "\n")


if __name__ == "__main__":
    main()
