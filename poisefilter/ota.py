"""The wide-linear-range OTA with its bump pair fed through the diode MS3."""

from .assembly import assemble, group
from .layout import mirrored, stripe
from .primitives import folded_device, input_device, paired_stripe, series, single_stripe
from .tech import MODELS, to_nm

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VT", "G1", "G2", "PM"]


def bias_copy(name, gate, bias):
    """SPICE lines of a diode pfet drawn like MT that sets VT in a bench, one instance a gate."""
    lines = []
    for finger in range(bias["fingers"]):
        for instance, drain, source in series(name, finger, bias.get("stack", 1), gate, "VDD"):
            lines.append(f"X{instance} {drain} {gate} {source} VDD {MODELS['pfet']} w={bias['width_um']:g} "
                         f"l={bias['length_um']:g}")
    return lines


def wlr_ota(sizes, name="wlr_ota"):
    return assemble(name, wlr_ota_rows(sizes), PORTS)


def wlr_ota_rows(sizes, cascode=None):
    """The OTA's rows of groups from the top, for assemble() alone or under more rows of a block.

    With cascode, a table of sizes, MN1 and MN2 reach OUT and PM through nfet cascodes MK1 and MK2 whose
    gates are on VCAS, which the block that places the rows must drive."""
    bias, degeneration = sizes["bias"], sizes["degeneration"]
    well_input, bump = sizes["well_input"], sizes["bump"]
    gate_degeneration, output = sizes["gate_degeneration"], sizes["output_mirror"]

    # VDD well: bias device and output pfet mirror
    mt = single_stripe("MT", "pfet", bias["width_um"], bias["length_um"], bias["fingers"],
                       "vc", "VT", "VDD", "VDD", dummy_gate="VDD", dummy_length_um=bias["dummy_length_um"],
                       stack=bias.get("stack", 1))
    rows = output.get("rows", 1)
    if rows == 1:
        mp = paired_stripe("MP", "pfet", output["width_um"], output["length_um"], output["fingers"],
                           ("MP1", "MP2"), ("PM", "OUT"), ("PM", "PM"), "VDD", "VDD", dummy_gate="VDD",
                           dummy_length_um=output["dummy_length_um"], stack=output.get("stack", 1))
        supplies = [group("supply", [mt, mp, _tap_sink()], body="VDD", tap="ntap")]
    else:
        supplies = _folded_mirror(output)

    # vc well: source degeneration pair and the bump diode
    ms = paired_stripe("MS", "pfet", degeneration["width_um"], degeneration["length_um"], degeneration["fingers"],
                       ("MS1", "MS2"), ("a1", "a2"), ("a1", "a2"), "vc", "vc", dummy_gate="vc",
                       dummy_length_um=degeneration["dummy_length_um"], stack=degeneration.get("stack", 1))
    diode = sizes["bump_diode"]
    ms3 = single_stripe("MS3", "pfet", diode["width_um"], diode["length_um"], diode["fingers"],
                        "a3", "a3", "vc", "vc", dummy_gate="vc", dummy_length_um=diode["dummy_length_um"],
                        stack=diode.get("stack", 1))
    common = group("common", [ms, ms3], body="vc", tap="ntap")

    # well inputs and bump pair, each in its own well and ring
    input_stack, bump_stack = well_input.get("stack", 1), bump.get("stack", 1)
    inputs = [
        input_device("MW1", well_input["width_um"], well_input["length_um"], well_input["fingers"],
                     "G1", "G1", "a1", "INP", stack=input_stack,
                     dummy_length_um=well_input.get("dummy_length_um")),
        input_device("MB1", bump["width_um"], bump["length_um"], bump["fingers"], "m", "G1", "a3", "INP",
                     stack=bump_stack, dummy_length_um=bump.get("dummy_length_um")),
        input_device("MB2", bump["width_um"], bump["length_um"], bump["fingers"], "VSS", "G2", "m", "INN",
                     stack=bump_stack, dummy_length_um=bump.get("dummy_length_um")),
        input_device("MW2", well_input["width_um"], well_input["length_um"], well_input["fingers"],
                     "G2", "G2", "a2", "INN", stack=input_stack,
                     dummy_length_um=well_input.get("dummy_length_um")),
    ]

    # gate degeneration diodes with the output nfets as their mirrors
    gd = gate_degeneration
    out1, out2 = ("k1", "k2") if cascode else ("OUT", "PM")
    arm1 = paired_stripe("MGN1", "nfet", gd["width_um"], gd["length_um"], gd["fingers"], ("MG1", "MN1"),
                         ("G1", out1), ("G1", "G1"), "VSS", "VSS", dummy_gate="VSS", stack=gd.get("stack", 1),
                         dummy_length_um=gd.get("dummy_length_um"))
    arm2 = paired_stripe("MGN2", "nfet", gd["width_um"], gd["length_um"], gd["fingers"], ("MG2", "MN2"),
                         ("G2", out2), ("G2", "G2"), "VSS", "VSS", dummy_gate="VSS", stack=gd.get("stack", 1),
                         dummy_length_um=gd.get("dummy_length_um"))
    parts = [arm1, arm2]
    if cascode:
        # each cascode beside its own arm, MK2 (PM) at the left end and MK1 (OUT) at the right
        mk1, mk2 = (single_stripe(device, "nfet", cascode["width_um"], cascode["length_um"], cascode["fingers"],
                                  drain, "VCAS", source, "VSS", dummy_gate="VSS",
                                  dummy_length_um=cascode.get("dummy_length_um"))
                    for device, drain, source in (("MK1", "OUT", "k1"), ("MK2", "PM", "k2")))
        parts = [mk2, arm2, arm1, mk1]
    sinks = group("sinks", parts, body="VSS", tap="ptap")

    if len(supplies) == 1:
        return [[supplies[0], common], inputs, [sinks]]
    # MT in its own VDD well beside the input row, which is the shortest
    bias_well = group("bias", [mt], body="VDD", tap="ntap")
    return [[supply] for supply in supplies] + [[common], inputs + [bias_well], [sinks]]


def _tap_sink():
    """A shorted pfet with both diffusions on VSS, off, in the top VDD well.

    Magic's netlist gives the whole p+ tap area of a net to the first pfet
    terminal that it meets on that net. Without this device that is MB2 on
    VSS, whose well is INN, and the fake junction loads INN with about 0.2 pF;
    here it lands between VSS and VDD instead."""
    return stripe("MVSS", "pfet", to_nm(0.42), to_nm(0.5), [("MVSS_dummy", "VDD")], ["VSS", "VSS"], "VDD")


def _folded_mirror(output):
    """VDD wells of an output mirror folded over several rows, MP1 and MP2 trading sides from row to row.

    Each device is one finger, so the rows hold consecutive parts of its stack."""
    if output["fingers"] != 1:
        raise ValueError("a folded output mirror takes one finger a device")
    parts = [folded_device(device, "pfet", output["width_um"], output["length_um"], output.get("stack", 1),
                           output["rows"], drain, "PM", "VDD", "VDD", dummy_gate="VDD",
                           dummy_length_um=output["dummy_length_um"])
             for device, drain in (("MP1", "PM"), ("MP2", "OUT"))]
    # MP2 drawn right to left, so that OUT leaves at the outer end of the first row and each device's fold
    # nodes meet where the two devices trade sides
    parts[1] = [mirrored(part) for part in parts[1]]
    supplies = []
    for row in range(output["rows"]):
        pair = [parts[0][row], parts[1][row]] if row % 2 == 0 else [parts[1][row], parts[0][row]]
        if row == 0:
            pair = pair + [_tap_sink()]
        supplies.append(group(f"supply{row}", pair, body="VDD", tap="ntap"))
    return supplies
