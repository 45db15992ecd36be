"""The fuse second-order section: two follower-integrators in cascade with the fuse stacks feeding V1."""

from .assembly import assemble, group, renamed
from .ota import wlr_ota_rows
from .primitives import mim_core, single_stripe

PORTS = ["VDD", "VSS", "VIN", "VOUT", "V1", "VT", "VA"]

SHARED = ("VDD", "VSS", "VT", "VCAS")


def ota_netmap(comp, prefix, inp, inn, out):
    """Every net of an OTA group renamed for the section: supplies and VT kept, pins wired, the rest prefixed."""
    wired = {"INP": inp, "INN": inn, "OUT": out}
    nets = {t.net for t in comp.terminals}
    for device in comp.devices:
        nets |= {device.drain, device.gate, device.source, device.body}
    return {net: wired.get(net, net if net in SHARED else f"{prefix}_{net}") for net in nets}


def fuse_arms(sizes):
    """MF1 to MF4 as two groups, one a fuse arm, each on its own p+ tap to VSS, with the arm's nfet cascode
    (MC1 on OTA1's PM, MC3 on V1) in the same group. MC1 ends its group on the right and MC3 starts its group
    on the left, so that each meets its partner in the row of OTA1's sinks."""
    fuse, cascode = sizes["fuse"], sizes["cascode"]
    stripes = {}
    for name, fingers, drain, gate, source in (("MF1", "fingers_w2", "c1", "o2_G1", "f1"),
                                               ("MF2", "fingers_w1", "f1", "o2_G2", "VA"),
                                               ("MF3", "fingers_w2", "c3", "o2_G2", "f2"),
                                               ("MF4", "fingers_w1", "f2", "o2_G1", "VA")):
        stripes[name] = single_stripe(name, "nfet", fuse["width_um"], fuse["length_um"], fuse[fingers], drain, gate,
                                      source, "VSS", dummy_gate="VSS", dummy_length_um=fuse["dummy_length_um"])
    for name, drain, source in (("MC1", "o1_PM", "c1"), ("MC3", "V1", "c3")):
        stripes[name] = single_stripe(name, "nfet", cascode["width_um"], cascode["length_um"], cascode["fingers"],
                                      drain, "VCAS", source, "VSS", dummy_gate="VSS",
                                      dummy_length_um=cascode.get("dummy_length_um"))
    return [group("fuse_positive", [stripes["MF2"], stripes["MF1"], stripes["MC1"]], body="VSS", tap="ptap"),
            group("fuse_negative", [stripes["MC3"], stripes["MF3"], stripes["MF4"]], body="VSS", tap="ptap")]


def cascode_bias(sizes):
    """VCAS from VT: MQ, a narrow copy of MT, feeds the long diode MD1, so the cascodes' bias follows I_B over the
    tuning range at about a twentieth of it."""
    copy, diode = sizes["cascode_bias"], sizes["cascode_diode"]
    mq = single_stripe("MQ", "pfet", copy["width_um"], copy["length_um"], 1, "VCAS", "VT", "VDD", "VDD",
                       dummy_gate="VDD", dummy_length_um=copy.get("dummy_length_um"), stack=copy.get("stack", 1))
    md = single_stripe("MD1", "nfet", diode["width_um"], diode["length_um"], 1, "VCAS", "VCAS", "VSS", "VSS",
                       dummy_gate="VSS", dummy_length_um=diode.get("dummy_length_um"), stack=diode.get("stack", 1))
    return [group("cascode_copy", [mq], body="VDD", tap="ntap"),
            group("cascode_diode", [md], body="VSS", tap="ptap")]


def fuse_section(ota_sizes, sizes, name="fuse_section"):
    capacitors = []
    for index, net in ((1, "V1"), (2, "VOUT")):
        load = sizes[f"c{index}"]
        array = mim_core(f"C{index}", load["unit_um"], load["columns"], load["rows"], capacitors=1, tops=(net,),
                         bottom="VSS")
        capacitors.append(renamed(array, {}, prefix=f"C{index}_"))

    # OTA1 follows VIN onto V1, OTA2 follows V1 onto VOUT
    # OTA1's output sinks are cascoded, since its output conductance is what the section loses at DC
    first, second = wlr_ota_rows(ota_sizes, cascode=sizes["output_cascode"]), wlr_ota_rows(ota_sizes)
    first = [[renamed(g, ota_netmap(g, "o1", "VIN", "V1", "V1"), prefix="O1") for g in row] for row in first]
    second = [[renamed(g, ota_netmap(g, "o2", "V1", "VOUT", "VOUT"), prefix="O2") for g in row] for row in second]

    # OTA1's bias well leads its input row, so that its V1 wells (MB2, MW2) meet OTA2's (MW1, MB1) in the middle
    inputs = [g for g in first[-2] if g.name != "bias"]
    first[-2] = [g for g in first[-2] if g.name == "bias"] + inputs

    # OTA1's sinks between the fuse arms: MC1 beside MK2 on PM, and C1 between MK1 and MC3 on V1
    positive, negative = fuse_arms(sizes)
    sinks = [positive] + first[-1] + [capacitors[0], negative] + second[-1] + [capacitors[1]]

    # Each row then shares a channel with every row that it has nets with: the common wells over the inputs
    # (a1, a2, vc), the inputs over the sinks (G1, G2, V1), the sinks over the output mirrors (PM, OUT).
    supplies = [upper + lower for upper, lower in zip(first[:-3], second[:-3])]
    middle = [upper + lower for upper, lower in zip(first[-3:-1], second[-3:-1])]
    rows = middle + [sinks] + supplies + [cascode_bias(sizes)]
    return assemble(name, rows, PORTS)
