"""Layout primitives: well pair, degeneration pair, mirror and guard ring."""

from .assembly import _ring, assemble, group, ring_contact
from .layout import Component, stripe
from .tech import to_nm


def abba(fingers):
    """Gate order A B B A A B B A ... for two devices of equal finger count."""
    return [("A", "B", "B", "A")[i % 4] for i in range(2 * fingers)]


def series(device, finger, stack, drain, source):
    """Instance name, drain and source of each gate of one finger drawn as stack gates in series.

    The gates are listed from the drain, k = 0 first, and the nodes between
    them are named after the finger. With one gate the finger keeps its
    plain name."""
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise ValueError(f"{device}: stack must be a whole number of at least 1, not {stack!r}")
    if stack == 1:
        return [(f"{device}_{finger}", drain, source)]
    nodes = [drain] + [f"{device}_{finger}_n{k}".lower() for k in range(stack - 1)] + [source]
    return [(f"{device}_{finger}_{k}", nodes[k], nodes[k + 1]) for k in range(stack)]


def _finger(device, finger, stack, gate, left, drain, source):
    """Gates from left to right, and the column right of each, of a finger that starts at column left."""
    chain = series(device, finger, stack, drain, source)
    if left != drain:
        chain = [(name, source_side, drain_side) for name, drain_side, source_side in reversed(chain)]
    return [(name, gate) for name, _, _ in chain], [right for _, _, right in chain]


def _inner(name, inner, nets):
    """The nodes between series gates, refused if one of them is also another net of the stripe."""
    clash = set(inner) & set(nets)
    if clash:
        raise ValueError(f"{name}: series node {sorted(clash)[0]} is also another net of the stripe")
    return set(inner)


def _dummies(name, gate_list, dummy_gate, dummy_length_um):
    extra = () if dummy_length_um is None else (to_nm(dummy_length_um),)
    return ([(f"{name}_dummy_0", dummy_gate, *extra)] + gate_list + [(f"{name}_dummy_1", dummy_gate, *extra)])


def paired_stripe(name, kind, width_um, length_um, fingers, names, drains, gates, source, body, dummy_gate,
                  dummy_length_um=None, stack=1):
    """Two devices with a common source interleaved A B B A on one diffusion, with end dummies.

    names, drains and gates are pairs for devices A and B. Each dummy has
    both diffusions on its neighbour's column, so it is shorted, and its
    gate on a net that keeps it off. With stack > 1 each finger is that many
    gates in series, the one nearest its drain first."""
    order = abba(fingers)
    index = {"A": 0, "B": 1}
    columns = [drains[0]]
    count = {"A": 0, "B": 0}
    gate_list, inner = [], []
    for letter in order:
        i = index[letter]
        gate_names, right = _finger(names[i], count[letter], stack, gates[i], columns[-1], drains[i], source)
        gate_list += gate_names
        columns += right
        inner += right[:-1]
        count[letter] += 1
    bare = _inner(name, inner, (*drains, *gates, source, body, dummy_gate))
    columns = [columns[0]] + columns + [columns[-1]]
    gate_list = _dummies(name, gate_list, dummy_gate, dummy_length_um)
    return stripe(name, kind, to_nm(width_um), to_nm(length_um), gate_list, columns, body, bare=bare)


def single_stripe(name, kind, width_um, length_um, fingers, drain, gate, source, body, dummy_gate,
                  dummy_length_um=None, stack=1):
    """One device of several fingers, with end dummies, each finger stack gates in series."""
    columns, gate_list, inner = [drain], [], []
    for i in range(fingers):
        gate_names, right = _finger(name, i, stack, gate, columns[-1], drain, source)
        gate_list += gate_names
        columns += right
        inner += right[:-1]
    bare = _inner(name, inner, (drain, gate, source, body, dummy_gate))
    columns = [columns[0]] + columns + [columns[-1]]
    gate_list = _dummies(name, gate_list, dummy_gate, dummy_length_um)
    return stripe(name, kind, to_nm(width_um), to_nm(length_um), gate_list, columns, body, bare=bare)


def folded_device(name, kind, width_um, length_um, stack, rows, drain, gate, source, body, dummy_gate,
                  dummy_length_um=None):
    """A one-finger device whose series stack is split over several stripes, the drain end first.

    Each stripe holds stack / rows gates with end dummies. The node where the
    stack leaves one stripe for the next is contacted, so the block routes it."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or stack % rows:
        raise ValueError(f"{name}: rows must be a whole divisor of the stack of {stack}, not {rows!r}")
    chain = series(name, 0, stack, drain, source)
    per = stack // rows
    stripes = []
    for row in range(rows):
        part = chain[row * per:(row + 1) * per]
        columns = [part[0][1]] + [right for _, _, right in part]
        bare = _inner(name, columns[1:-1], (drain, gate, source, body, dummy_gate))
        columns = [columns[0]] + columns + [columns[-1]]
        gate_list = _dummies(f"{name}_part{row}", [(instance, gate) for instance, _, _ in part], dummy_gate,
                             dummy_length_um)
        stripes.append(stripe(f"{name}_part{row}", kind, to_nm(width_um), to_nm(length_um), gate_list, columns,
                              body, bare=bare))
    return stripes


def input_device(name, width_um, length_um, fingers, drain, gate, source, well, ring="VSS", dummy_length_um=None,
                 stack=1):
    """A well-input pfet: its own n-well, whose tap is the input, inside its own p+ ring."""
    part = single_stripe(name, "pfet", width_um, length_um, fingers, drain, gate, source, well, dummy_gate=source,
                         dummy_length_um=dummy_length_um, stack=stack)
    return group(f"{name}_well", [part], body=well, tap="ntap", ring=ring)


def well_pair(width_um=2.0, length_um=1.0, fingers=1, name="well_pair"):
    ports = ["D1", "G1", "S1", "WELL1", "D2", "G2", "S2", "WELL2", "VSS"]
    first = input_device("M1", width_um, length_um, fingers, "D1", "G1", "S1", "WELL1")
    second = input_device("M2", width_um, length_um, fingers, "D2", "G2", "S2", "WELL2")
    return assemble(name, [[first, second]], ports)


def degeneration_pair(width_um=1.0, length_um=2.0, fingers=2, name="degeneration_pair"):
    ports = ["A", "B", "S", "VSS"]
    part = paired_stripe("MS", "pfet", width_um, length_um, fingers, ("MS1", "MS2"), ("A", "B"), ("A", "B"),
                         "S", "S", dummy_gate="S")
    body = group("degeneration", [part], body="S", tap="ntap")
    return assemble(name, [[body]], ports)


def mirror(kind="nfet", width_um=1.0, length_um=2.0, fingers=2, name=None):
    name = name or f"mirror_{kind}"
    rail = "VSS" if kind == "nfet" else "VDD"
    ports = ["IN", "OUT", rail] if kind == "nfet" else ["IN", "OUT", "VDD", "VSS"]
    part = paired_stripe("MM", kind, width_um, length_um, fingers, ("MIN", "MOUT"), ("IN", "OUT"), ("IN", "IN"),
                         rail, rail, dummy_gate=rail)
    body = group("mirror", [part], body=rail, tap="ptap" if kind == "nfet" else "ntap")
    return assemble(name, [[body]], ports)


def guard_ring(width_um=10.0, height_um=10.0, device_width_um=1.0, device_length_um=1.0, name="guard_ring"):
    """A closed p+ ring to VSS around a box of the given inner size.

    The box holds one nfet, so that the ring is the only substrate contact of
    a real device and LVS has something to hold it to."""
    comp = Component(name, ports=["D", "G", "S", "VSS"])
    inner = (0, 0, to_nm(width_um), to_nm(height_um))
    part = stripe("M1", "nfet", to_nm(device_width_um), to_nm(device_length_um), [("M1", "G")], ["D", "S"], "VSS")
    x0, y0, x1, y1 = part.outline
    if x1 - x0 > inner[2] or y1 - y0 > inner[3]:
        raise ValueError(f"{name}: the box is smaller than its device")
    dx, dy = (inner[2] - x1 - x0) // 2, (inner[3] - y1 - y0) // 2
    for terminal in comp.place(part, dx=dx, dy=dy):
        comp.label("met1_label", terminal.x, terminal.y, terminal.net)
        comp.rect("met1_pin", terminal.x - 75, terminal.y - 150 if terminal.side == "top" else terminal.y,
                  terminal.x + 75, terminal.y if terminal.side == "top" else terminal.y + 150)
    (x0, y0, x1, y1), ring_x = _ring(comp, inner, "VSS")
    ring_contact(comp, ring_x, y1, y1)
    comp.label("met1_label", ring_x, y1 - 120, "VSS")
    comp.rect("met1_pin", ring_x - 75, y1 - 200, ring_x + 75, y1 - 50)
    comp.outline = comp.bbox()
    return comp
