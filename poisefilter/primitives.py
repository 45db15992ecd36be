"""Layout primitives: well pair, degeneration pair, mirror, guard ring and MIM array."""

from .assembly import PAD, STUB, _ring, assemble, group, ring_contact
from .layout import Capacitor, Component, Terminal, _centred, _count, stripe
from .tech import RULES, to_nm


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
    return ordered_stripe(name, kind, width_um, length_um, abba(fingers), names, drains, gates, source, body,
                          dummy_gate, dummy_length_um=dummy_length_um, stack=stack)


def ordered_stripe(name, kind, width_um, length_um, order, names, drains, gates, source, body, dummy_gate,
                   dummy_length_um=None, stack=1):
    """Two devices with a common source on one diffusion, their fingers in the given order of A and B.

    The fingers alternate direction from a drain column on the left, so
    every inner drain column belongs to two neighbouring fingers, which
    must then be of one device."""
    for position in range(1, len(order) - 1, 2):
        if order[position] != order[position + 1]:
            raise ValueError(f"{name}: fingers {position} and {position + 1} share a drain column but are "
                             f"{order[position]} and {order[position + 1]}")
    index = {"A": 0, "B": 1}
    columns = [drains[index[order[0]]]]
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


def well_pair(width_um=2.0, length_um=1.0, fingers=1, dummy_length_um=None, stack=1, name="well_pair"):
    ports = ["D1", "G1", "S1", "WELL1", "D2", "G2", "S2", "WELL2", "VSS"]
    first = input_device("M1", width_um, length_um, fingers, "D1", "G1", "S1", "WELL1",
                         dummy_length_um=dummy_length_um, stack=stack)
    second = input_device("M2", width_um, length_um, fingers, "D2", "G2", "S2", "WELL2",
                          dummy_length_um=dummy_length_um, stack=stack)
    return assemble(name, [[first, second]], ports)


def degeneration_pair(width_um=1.0, length_um=2.0, fingers=2, dummy_length_um=None, stack=1,
                      name="degeneration_pair"):
    ports = ["A", "B", "S", "VSS"]
    part = paired_stripe("MS", "pfet", width_um, length_um, fingers, ("MS1", "MS2"), ("A", "B"), ("A", "B"),
                         "S", "S", dummy_gate="S", dummy_length_um=dummy_length_um, stack=stack)
    body = group("degeneration", [part], body="S", tap="ntap")
    return assemble(name, [[body]], ports)


def _spread(counts):
    """counts[letter] of each letter spread evenly, the commoner letter first on a tie."""
    slots = [((k + 0.5) / count, -count, letter) for letter, count in counts.items() for k in range(count)]
    return [letter for _, _, letter in sorted(slots)]


def ratio_order(fingers, ratio, name="mirror"):
    """Fingers of MIN (A) and of MOUT (B, ratio times as many) on one stripe, in common-centroid order.

    A ratio of 1 is the A B B A order of paired_stripe. Otherwise the order is
    a palindrome of one end letter and pairs of letters between the ends,
    since every inner drain column is shared by two fingers of one device."""
    for count, what in ((fingers, "fingers"), (ratio, "ratio")):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name}: {what} must be a whole number of at least 1, not {count!r}")
    if ratio == 1:
        return abba(fingers)

    counts = {"A": fingers, "B": ratio * fingers}
    for end, other in (("A", "B"), ("B", "A")):
        if counts[end] < 2 or counts[end] % 2 or counts[other] % 2:
            continue
        pairs = {end: counts[end] // 2 - 1, other: counts[other] // 2}
        middle = [letter for letter in (other, end) if pairs[letter] % 2]
        if len(middle) > 1:
            continue
        half = [letter for letter in _spread({other: pairs[other] // 2, end: pairs[end] // 2})
                for _ in range(2)]
        order = [end] + half + 2 * middle + half[::-1] + [end]
        break
    else:
        raise ValueError(f"{name}: no common-centroid order of {fingers} MIN and {ratio * fingers} MOUT fingers "
                         f"on one stripe; a ratio above 1 needs an even finger count")

    # the palindrome should balance, but we compare the sums rather than trust it
    (count_a, sum_a, _), (count_b, sum_b, _) = _moments([order], "A"), _moments([order], "B")
    if (count_a, count_b) != (counts["A"], counts["B"]) or sum_a * count_b != sum_b * count_a:
        raise ValueError(f"{name}: {fingers} MIN and {ratio * fingers} MOUT fingers give the two devices different "
                         f"centroids")
    return order


def mirror(kind="nfet", width_um=1.0, length_um=2.0, fingers=2, ratio=1, stack=1, dummy_length_um=None,
           name=None):
    """A current mirror of MIN and MOUT, with MOUT ratio times as wide, on one stripe in a well or on the substrate."""
    name = name or f"mirror_{kind}"
    rail = "VSS" if kind == "nfet" else "VDD"
    ports = ["IN", "OUT", rail] if kind == "nfet" else ["IN", "OUT", "VDD", "VSS"]
    order = ratio_order(fingers, ratio, name)
    part = ordered_stripe("MM", kind, width_um, length_um, order, ("MIN", "MOUT"), ("IN", "OUT"), ("IN", "IN"),
                          rail, rail, dummy_gate=rail, dummy_length_um=dummy_length_um, stack=stack)
    body = group("mirror", [part], body=rail, tap="ptap" if kind == "nfet" else "ntap")
    return assemble(name, [[body]], ports)


def guard_ring(width_um=10.0, height_um=10.0, device_width_um=1.0, device_length_um=1.0, rail="VSS",
               name="guard_ring"):
    """A closed tap ring around a box of the given inner size, holding one device.

    On VSS the ring is p+ on the substrate around an nfet. On VDD it is n+ in
    an n-well that also covers the box, and the well is the body of a pfet.
    The device gives LVS a body to hold the ring to."""
    if rail not in ("VSS", "VDD"):
        raise ValueError(f"{name}: the ring goes to VSS or VDD, not {rail!r}")
    kind, implant = ("nfet", "psdm") if rail == "VSS" else ("pfet", "nsdm")
    comp = Component(name, ports=["D", "G", "S", rail])
    inner = (0, 0, to_nm(width_um), to_nm(height_um))
    part = stripe("M1", kind, to_nm(device_width_um), to_nm(device_length_um), [("M1", "G")], ["D", "S"], rail)
    x0, y0, x1, y1 = part.outline
    if x1 - x0 > inner[2] or y1 - y0 > inner[3]:
        raise ValueError(f"{name}: the box is smaller than its device")
    dx, dy = (inner[2] - x1 - x0) // 2, (inner[3] - y1 - y0) // 2
    for terminal in comp.place(part, dx=dx, dy=dy):
        comp.label("met1_label", terminal.x, terminal.y, terminal.net)
        comp.rect("met1_pin", terminal.x - 75, terminal.y - 150 if terminal.side == "top" else terminal.y,
                  terminal.x + 75, terminal.y if terminal.side == "top" else terminal.y + 150)
    (x0, y0, x1, y1), ring_x = _ring(comp, inner, rail, implant=implant)
    ring_contact(comp, ring_x, y1, y1)
    comp.label("met1_label", ring_x, y1 - 120, rail)
    comp.rect("met1_pin", ring_x - 75, y1 - 200, ring_x + 75, y1 - 50)
    if rail == "VDD":
        enclosure = RULES["nwell_diff_enclosure"]
        comp.rect("nwell", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    comp.outline = comp.bbox()
    return comp


# MIM capacitor array

STRAP = 500  # met4 strap, bus and tab
PLATE_SPACE = RULES["met4_wide_space"]
ROW_GAP = 2 * PLATE_SPACE + 2 * STRAP + RULES["met4_space"]  # two straps between unit rows
SHEET_MARGIN = 500  # met3 sheet beyond the outer capm, room for the dummy via3s
ISLAND = 500  # met3 island under a bus
DROP = 600  # island bottom to the component edge


def centroid_order(columns, rows):
    """Letters of the active units, rows from the top alternating A B B A ... and B A A B ..."""
    first = abba((columns + 1) // 2)[:columns]
    second = ["B" if letter == "A" else "A" for letter in first]
    return [first if row % 2 == 0 else second for row in range(rows)]


def _moments(order, letter):
    """Count and the column and row sums of the units of one capacitor."""
    spots = [(column, row) for row, letters in enumerate(order) for column, mark in enumerate(letters)
             if mark == letter]
    return len(spots), sum(column for column, _ in spots), sum(row for _, row in spots)


def _cuts(comp, layer, box, cut, space, margin):
    """An array of cuts centred in a box with at least margin to its edges."""
    x0, y0, x1, y1 = box
    pitch = cut + space
    xs = _centred(x0, x1 - x0, _count(x1 - x0, pitch, cut, margin), pitch, cut)
    ys = _centred(y0, y1 - y0, _count(y1 - y0, pitch, cut, margin), pitch, cut)
    for x in xs:
        for y in ys:
            comp.rect(layer, x, y, x + cut, y + cut)


def _via2(comp, x, y):
    """A via2 cut centred at (x, y) with its met2 pad."""
    half, pad = RULES["via2"] // 2, RULES["via2"] // 2 + RULES["via2_enclosure_end"]
    comp.rect("via2", x - half, y - half, x + half, y + half)
    comp.rect("met2", x - pad, y - pad, x + pad, y + pad)


def _descend(comp, net, x, y_via2, edge):
    """met2 from a via2 down to a via and a met1 stub that ends on the bottom edge."""
    pad = RULES["via2"] // 2 + RULES["via2_enclosure_end"]
    via = RULES["via"] // 2
    y_via = edge + PAD // 2
    comp.rect("met2", x - pad, y_via - PAD // 2, x + pad, y_via2)
    comp.rect("via", x - via, y_via - via, x + via, y_via + via)
    comp.rect("met1", x - STUB // 2, edge, x + STUB // 2, y_via + PAD // 2)
    comp.terminals.append(Terminal(net, x, "bottom", edge))


def mim_core(name, unit_um, columns, rows, capacitors=1, tops=("T1", "T2"), bottom="B"):
    """A grid of square MIM units on one met3 bottom plate, ringed by dummy units.

    With two capacitors the active units alternate in common-centroid order.
    The top plates are joined by met4 straps in the gaps between unit rows,
    capacitor A above each row and B below it, which meet a bus on the left
    (A) and on the right (B). Every dummy has its top plate tied to the
    bottom plate."""
    unit = to_nm(unit_um)
    if unit < RULES["capm_width"]:
        raise ValueError(f"{name}: a {unit} nm unit is below the capm width of {RULES['capm_width']} nm")
    for count in (columns, rows):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name}: columns and rows must be whole numbers of at least 1, not {count!r}")
    if capacitors not in (1, 2) or len(tops) < capacitors:
        raise ValueError(f"{name}: one or two capacitors, each with its top net, not {capacitors!r}")
    if capacitors == 1:
        order = [["A"] * columns for _ in range(rows)]
    else:
        if columns * rows % 2:
            raise ValueError(f"{name}: two capacitors need an even count of units, not {columns * rows}")
        order = centroid_order(columns, rows)

        # The order balances only when both counts are even or the columns are a multiple of 4
        # (3 x 2 and 6 x 1 do not), so we compare the sums rather than trust the count.
        if _moments(order, "A") != _moments(order, "B"):
            raise ValueError(f"{name}: {columns} x {rows} units give the two capacitors different centroids")

    comp = Component(name)
    net = {"A": tops[0], "B": tops[1] if capacitors == 2 else None}
    pitch_x, pitch_y = unit + RULES["capm_space"], unit + ROW_GAP
    width = (columns + 1) * pitch_x + unit
    height = (rows + 1) * pitch_y + unit
    sheet = (-SHEET_MARGIN, -height - SHEET_MARGIN, width + SHEET_MARGIN, SHEET_MARGIN)
    comp.rect("met3", *sheet)
    bus_a = sheet[0] - PLATE_SPACE - STRAP
    bus_b = sheet[2] + PLATE_SPACE
    active_x0, active_x1 = pitch_x, columns * pitch_x + unit

    # units
    cut3 = RULES["via3"]
    reach = RULES["capm_via3_space"] + cut3 + (STRAP - cut3) // 2  # dummy tab beyond its capm
    counts = {"A": 0, "B": 0, "dummy": 0}
    for row in range(rows + 2):
        for column in range(columns + 2):
            x0, y1 = column * pitch_x, -row * pitch_y
            box = (x0, y1 - unit, x0 + unit, y1)
            comp.rect("capm", *box)
            comp.rect("met4", *box)
            _cuts(comp, "via3", box, cut3, RULES["via3_space"], RULES["capm_via3_enclosure"])
            cx, cy = x0 + unit // 2, y1 - unit // 2
            if 1 <= row <= rows and 1 <= column <= columns:
                letter = order[row - 1][column - 1]
                index = "AB".index(letter)
                comp.devices.append(Capacitor(f"C{index + 1}_{counts[letter]}", net[letter], bottom, unit, unit))
                counts[letter] += 1
                if letter == "A":
                    comp.rect("met4", cx - STRAP // 2, y1, cx + STRAP // 2, y1 + PLATE_SPACE + STRAP)
                else:
                    comp.rect("met4", cx - STRAP // 2, y1 - unit - PLATE_SPACE - STRAP, cx + STRAP // 2, y1 - unit)
                continue

            # dummy top plate to the sheet, outwards
            comp.devices.append(Capacitor(f"{name}_dummy_{counts['dummy']}", bottom, bottom, unit, unit))
            counts["dummy"] += 1
            if row == 0:
                vx, vy = cx, y1 + reach - STRAP // 2
            elif row == rows + 1:
                vx, vy = cx, y1 - unit - reach + STRAP // 2
            elif column == 0:
                vx, vy = x0 - reach + STRAP // 2, cy
            else:
                vx, vy = x0 + unit + reach - STRAP // 2, cy
            comp.rect("met4", min(cx, vx) - STRAP // 2, min(cy, vy) - STRAP // 2, max(cx, vx) + STRAP // 2,
                      max(cy, vy) + STRAP // 2)
            comp.rect("via3", vx - cut3 // 2, vy - cut3 // 2, vx + cut3 // 2, vy + cut3 // 2)

    # straps, A in the gap above each row and B in the gap below
    for row in range(1, rows + 1):
        y1 = -row * pitch_y
        comp.rect("met4", bus_a, y1 + PLATE_SPACE, active_x1, y1 + PLATE_SPACE + STRAP)
        if capacitors == 2:
            comp.rect("met4", active_x0, y1 - unit - PLATE_SPACE - STRAP, bus_b + STRAP, y1 - unit - PLATE_SPACE)

    # buses down to met3 islands clear of the bottom plate
    island_top = min(sheet[1] - RULES["bottom_plate_met3_space"], -height - RULES["capm_met3_space"])
    island_bottom = island_top - 2 * (STRAP // 2 + cut3 // 2) - RULES["via2_space"]
    edge = island_bottom - DROP
    buses = [(bus_a, tops[0], -pitch_y + PLATE_SPACE + STRAP)]
    if capacitors == 2:
        buses.append((bus_b, tops[1], -pitch_y - unit - PLATE_SPACE))
    for x0, top_net, bus_top in buses:
        x = x0 + STRAP // 2
        via3_y = island_top - STRAP // 2
        via2_y = island_bottom + STRAP // 2
        comp.rect("met4", x0, via3_y - STRAP // 2, x0 + STRAP, bus_top)
        comp.rect("met3", x0, island_bottom, x0 + ISLAND, island_top)
        comp.rect("via3", x - cut3 // 2, via3_y - cut3 // 2, x + cut3 // 2, via3_y + cut3 // 2)
        _via2(comp, x, via2_y)
        _descend(comp, top_net, x, via2_y, edge)

    # bottom plate through a via2 in the sheet margin, under the middle column gap
    x = (columns + 2) // 2 * pitch_x - RULES["capm_space"] // 2
    y = -height - RULES["capm_via2_space"] - RULES["via2"] // 2
    _via2(comp, x, y)
    _descend(comp, bottom, x, y, edge)

    comp.terminals.sort(key=lambda terminal: terminal.x)
    right = bus_b + STRAP if capacitors == 2 else sheet[2]
    comp.outline = (bus_a, edge, right, sheet[3])
    return comp


def mim_array(unit_um=5.4, columns=4, rows=4, capacitors=2, name="mim_array"):
    ports = ["T1", "T2", "B", "VSS"] if capacitors == 2 else ["T1", "B", "VSS"]
    core = mim_core("mim", unit_um, columns, rows, capacitors=capacitors)
    return assemble(name, [[core]], ports)
