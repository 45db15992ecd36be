"""The follower-integrator: wlr_ota in unity feedback with its load capacitor to VSS."""

from .assembly import assemble, renamed, shortest_row
from .ota import wlr_ota_rows
from .primitives import mim_core

PORTS = ["VDD", "VSS", "IN", "OUT", "VT"]

# INN is OUT here, so the router ties the feedback in the channels
OTA_NETS = {"INP": "IN", "INN": "OUT"}


def follower_integrator(ota_sizes, sizes, name="follower_integrator"):
    load = sizes["load_capacitor"]
    capacitor = mim_core("CL", load["unit_um"], load["columns"], load["rows"], capacitors=1, tops=("OUT",),
                         bottom="VSS")
    rows = [[renamed(group, OTA_NETS) for group in row] for row in wlr_ota_rows(ota_sizes)]

    # The array leads the shortest OTA row. In a row of its own above the OTA it moved Magic's lumped VSS tap area
    # from MVSS onto MB2's VSS dummy, whose well is OUT, and so did the end of that row once MB was drawn at 1.5 um
    # (sizing note, Second run); at the start of the row the lump lands on a VDD-bodied dummy.
    rows[shortest_row(rows)].insert(0, capacitor)
    return assemble(name, rows, PORTS)
