"""The follower-integrator: wlr_ota in unity feedback with its load capacitor to VSS."""

from .assembly import assemble, renamed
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
    return assemble(name, [[capacitor]] + rows, PORTS)
