"""Capacitance on chosen nets of an extracted netlist: wiring by neighbour, drawn diffusion and MIM area.

Usage: python benches/studies/node_load.py NETLIST NET [NET ...]

Reads the flat netlist that `signoff extract` or `signoff run` writes. Wiring is every capacitor with the net on
one side, grouped by the net on the other. Diffusion is the ad or as of every transistor terminal on the net,
including the area that Magic lumps onto one finger. MIM is the drawn top-plate area of every cap_mim_m3_1 whose
first terminal is the net.
"""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LoadError(ValueError):
    pass


@dataclass
class Load:
    wiring_f: Counter = field(default_factory=Counter)
    diffusion_um2: float = 0.0
    mim_um2: float = 0.0


def number(text, where):
    """A SPICE number with an optional scale suffix."""
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            lower, scale = lower[:-len(suffix)], SUFFIXES[suffix]
            break
    else:
        scale = 1.0
    try:
        return float(lower) * scale
    except ValueError:
        raise LoadError(f"{where}: not a number: {text!r}") from None


def loads(path, nets):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no such file")
    found = {net: Load() for net in nets}
    seen = set()
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        where = f"{path}:{index}"
        values = dict(word.split("=", 1) for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "Cc" and len(terminals) >= 3:
            for one, other in ((terminals[0], terminals[1]), (terminals[1], terminals[0])):
                if one in found:
                    found[one].wiring_f[other] += number(terminals[2], where)
                    seen.add(one)
        elif words[0][0] in "Xx" and "fet" in line and len(terminals) >= 5:
            for key, net in (("ad", terminals[0]), ("as", terminals[2])):
                if net in found and key in values:
                    found[net].diffusion_um2 += number(values[key], where)
                    seen.add(net)
        elif words[0][0] in "Xx" and "cap_mim" in line and terminals[0] in found:
            if "w" not in values or "l" not in values:
                raise LoadError(f"{where}: MIM without w and l")
            found[terminals[0]].mim_um2 += number(values["w"], where) * number(values["l"], where)
            seen.add(terminals[0])
    missing = [net for net in nets if net not in seen]
    if missing:
        raise LoadError(f"{path}: no capacitor, transistor or MIM on {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        found = loads(args.netlist, args.nets)
    except LoadError as error:
        print(f"node_load: {error}", file=sys.stderr)
        return 1
    for net, load in found.items():
        largest = ", ".join(f"{other} {1e15 * value:.1f}" for other, value in load.wiring_f.most_common(5))
        print(f"{net}: wiring {1e15 * sum(load.wiring_f.values()):.1f} fF ({largest}), diffusion "
              f"{load.diffusion_um2:.1f} um2, MIM {load.mim_um2:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
