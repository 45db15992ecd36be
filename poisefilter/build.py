"""Build every cell's GDS, SPICE subcircuit and pin list from the parameter files."""

import argparse
import sys
import tomllib
from pathlib import Path

from . import primitives
from .tech import KIT, KitError
from .views import write_views

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    with open(ROOT / "params" / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


MAKERS = {"mirror_nfet": primitives.mirror, "mirror_pfet": primitives.mirror,
          "guard_ring_vss": primitives.guard_ring, "guard_ring_vdd": primitives.guard_ring}


def primitive_cells():
    """One cell PRIMITIVE_LETTER for each set [PRIMITIVE.LETTER], with the primitive's own keys added."""
    cells = {}
    for primitive, table in load("primitives").items():
        maker = MAKERS.get(primitive) or getattr(primitives, primitive)
        common = {key: value for key, value in table.items() if not isinstance(value, dict)}
        sets = {letter: values for letter, values in table.items() if isinstance(values, dict)}
        if not sets:
            raise ValueError(f"params/primitives.toml: {primitive} has no parameter set")
        for letter, values in sets.items():
            name = f"{primitive}_{letter}"
            cells[name] = (maker(name=name, **common, **values), "params/primitives.toml")
    return cells


def block_cells():
    from .follower_integrator import follower_integrator
    from .fuse_section import fuse_section
    from .ota import wlr_ota
    ota = load("wlr_ota")
    return {"wlr_ota": (wlr_ota(ota), "params/wlr_ota.toml"),
            "follower_integrator": (follower_integrator(ota, load("follower_integrator")),
                                    "params/wlr_ota.toml and params/follower_integrator.toml"),
            "fuse_section": (fuse_section(ota, load("fuse_section")),
                             "params/wlr_ota.toml and params/fuse_section.toml")}


def all_cells():
    cells = primitive_cells()
    cells.update(block_cells())
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        cells = all_cells()
        for name in args.cells or sorted(cells):
            comp, source = cells[name]
            write_views(comp, args.out, source, kit=args.kit)
            print(f"{name}: {len(comp.devices)} devices, {len(comp.shapes)} shapes")
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
