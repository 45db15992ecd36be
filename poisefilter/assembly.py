"""Groups of devices in wells and rings, and the channel routing between rows of groups."""

from collections import Counter

from .layout import SD, Component, Terminal, tap_column
from .tech import RULES, snap

TAP_GAP = 400  # tap column to the first diffusion
PART_GAP = 700  # between diffusion strips in one group
RING = 290  # width of a ring's tap
RING_SPACE = 520  # ring to anything inside it, keeps the two psdm 0.38 um apart
IMPLANT = RULES["implant_enclosure"]

GROUP_GAP = 1500  # between groups in a row, over the 1.27 um well spacing
STUB = 260  # met1 stub in a channel, via plus 55 nm a side
PAD = 320  # via plus 85 nm a side
MERGE_PITCH = 400  # stub pads closer than this would break the via or met1 spacing
TRACK_PITCH = 560
CHANNEL_MARGIN = 400
CLEAR = 420  # stubs closer than this from opposite sides must not cross
LEFT_MARGIN = 1500
RIGHT_MARGIN = 1000
FEED_WIDTH = RULES["via2"] + 2 * RULES["met3_via2_enclosure"]
FEED_PITCH = 800  # met3 feeds of nets that share channels, over the 300 nm met3 spacing
MIM_CLEAR = RULES["capm_met3_space"] + 200  # a feed to a group that holds a MIM array


class RoutingError(RuntimeError):
    def __init__(self, message, stuck=()):
        super().__init__(message)
        self.stuck = list(stuck)


def _extend(comp, terminal, y_to):
    """Lengthen a stub to a new edge and return the moved terminal."""
    if y_to != terminal.y:
        comp.rect("met1", terminal.x - 115, min(terminal.y, y_to), terminal.x + 115, max(terminal.y, y_to))
    return Terminal(terminal.net, terminal.x, terminal.side, y_to)


def _ring(comp, box, net, implant="psdm"):
    """A closed tap ring around a box, p+ (psdm) or n+ (nsdm), with its own stub at the top-left corner."""
    x0, y0, x1, y1 = box[0] - RING, box[1] - RING, box[2] + RING, box[3] + RING
    inner = (box[0], box[1], box[2], box[3])
    sides = [(x0, inner[3], x1, y1), (x0, y0, x1, inner[1]), (x0, y0, inner[0], y1), (inner[2], y0, x1, y1)]
    for side in sides:
        comp.rect("tap", *side)
        comp.rect(implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
    half = RING // 2
    cut = RULES["contact"]
    li = RULES["li_width"] // 2
    comp.rect("li", x0 + half - li, y1 - half - li, x1 - half + li, y1 - half + li)
    comp.rect("li", x0 + half - li, y0 + half - li, x1 - half + li, y0 + half + li)
    comp.rect("li", x0 + half - li, y0 + half - li, x0 + half + li, y1 - half + li)
    comp.rect("li", x1 - half - li, y0 + half - li, x1 - half + li, y1 - half + li)
    pitch = cut + RULES["licon_space"]
    for x in range(x0 + 2 * RING, x1 - 2 * RING - cut + 1, pitch):
        comp.rect("licon", x, y1 - half - cut // 2, x + cut, y1 - half + cut // 2)
        comp.rect("licon", x, y0 + half - cut // 2, x + cut, y0 + half + cut // 2)
    for y in range(y0 + 2 * RING, y1 - 2 * RING - cut + 1, pitch):
        comp.rect("licon", x0 + half - cut // 2, y, x0 + half + cut // 2, y + cut)
        comp.rect("licon", x1 - half - cut // 2, y, x1 - half + cut // 2, y + cut)
    return (x0, y0, x1, y1), x0 + half


def ring_contact(comp, x, y_top, met1_top):
    """mcon and a met1 stub on a ring's li, the mcon 60 nm below y_top."""
    cut = RULES["contact"]
    comp.rect("mcon", x - cut // 2, y_top - 60 - cut, x + cut // 2, y_top - 60)
    comp.rect("met1", x - 115, y_top - 400, x + 115, met1_top)


def _tap_strip(comp, tap, x0, x1):
    """Tap under the whole group, joined to the tap column, to keep every diffusion near a tap."""
    y0, y1 = -TAP_GAP - SD, -TAP_GAP
    implant = "nsdm" if tap == "ntap" else "psdm"
    comp.rect("tap", x0, y0, x1, y1)
    comp.rect("tap", x0, y1, x0 + SD, 0)
    comp.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    comp.rect(implant, x0 - IMPLANT, y1, x0 + SD + IMPLANT, 0)
    li = RULES["li_width"]
    comp.rect("li", x0 + 60, y0 + 60, x1 - 60, y0 + 60 + li)
    comp.rect("li", x0 + 60, y0 + 60, x0 + 60 + li, 0)
    cut = RULES["contact"]
    for x in range(x0 + 400, x1 - 200 - cut + 1, cut + RULES["licon_space"]):
        comp.rect("licon", x, y0 + 60, x + cut, y0 + 60 + cut)


def group(name, parts, body=None, tap=None, ring=None):
    """Diffusion strips side by side on a common baseline, with a tap column, a well and a ring.

    tap is "ntap" (an n-well is drawn around the group and the tap is its
    body contact) or "ptap"; ring names the net of a closed p+ ring drawn
    around the group."""
    comp = Component(name)
    terminals = []
    x = 0
    if tap:
        height = min(part.bbox(["diff"])[3] for part in parts)
        column = tap_column(f"{name}_tap", tap, height, body)
        terminals += comp.place(column, dx=-TAP_GAP - SD)
    for part in parts:
        left = part.bbox(["diff"])[0]
        terminals += comp.place(part, dx=x - left)
        x += part.bbox(["diff"])[2] - left + PART_GAP
    if tap:
        _tap_strip(comp, tap, -TAP_GAP - SD, x - PART_GAP)
    if tap == "ntap":
        dx0, dy0, dx1, dy1 = comp.bbox(["diff", "tap"])
        enclosure = RULES["nwell_diff_enclosure"]
        grow = max(0, (RULES["nwell_width"] - (dy1 - dy0 + 2 * enclosure)) // 2)
        comp.rect("nwell", dx0 - enclosure, dy0 - enclosure - grow, dx1 + enclosure, dy1 + enclosure + grow)

    outline = comp.bbox([layer for layer in {s[0] for s in comp.shapes} if layer != "met1"])
    top = max(t.y for t in terminals if t.side == "top")
    bottom = min(t.y for t in terminals if t.side == "bottom")
    if ring:
        box = (outline[0] - RING_SPACE, min(outline[1], bottom) - RING_SPACE,
               outline[2] + RING_SPACE, max(outline[3], top) + RING_SPACE)
        (x0, y0, x1, y1), ring_x = _ring(comp, box, ring)
        top, bottom = y1 + IMPLANT, y0 - IMPLANT
        ring_contact(comp, ring_x, y1, top)
        terminals.append(Terminal(ring, ring_x, "top", top))
        outline = (x0 - IMPLANT, bottom, x1 + IMPLANT, top)
    else:
        outline = (outline[0], min(outline[1], bottom), outline[2], max(outline[3], top))
        top, bottom = outline[3], outline[1]
    comp.terminals = [_extend(comp, t, top if t.side == "top" else bottom) for t in terminals]
    comp.outline = outline
    return comp


def renamed(comp, netmap, prefix=""):
    """A copy of a group with the nets of its devices and terminals renamed, and its devices prefixed."""
    copy = Component(comp.name)
    copy.terminals = copy.place(comp, netmap=netmap, prefix=prefix)
    copy.outline = comp.outline
    return copy


def shortest_row(rows):
    """Index of the row whose groups are the narrowest in all."""
    return min(range(len(rows)), key=lambda index: sum(g.outline[2] - g.outline[0] for g in rows[index]))


def _assign_tracks(points, constraints, name):
    """Order nets onto tracks, top first, keeping every constrained pair in order."""
    spans = {net: (min(xs) - 400, max(xs) + 400) for net, xs in points.items()}
    above = {net: set() for net in spans}
    for upper, lower in constraints:
        if upper in spans and lower in spans:
            above[lower].add(upper)
    tracks, placed = [], {}
    while len(placed) < len(spans):
        ready = sorted((net for net in spans if net not in placed and above[net] <= set(placed)),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            stuck = sorted(set(spans) - set(placed))
            raise RoutingError(f"{name}: cyclic stub order among {stuck}", stuck)
        row = []
        for net in ready:
            if all(spans[net][0] > spans[other][1] or spans[net][1] < spans[other][0] for other in row):
                row.append(net)
        for net in row:
            placed[net] = len(tracks)
        tracks.append(row)
    return placed, len(tracks)


def _jog_x(low, high, stubs):
    """The x between two points of a net nearest their middle that keeps CLEAR from every stub, or None."""
    start, end = low + CLEAR, high - CLEAR
    free = [(start, end)]
    for x in sorted(stubs):
        free = [piece for a, b in free
                for piece in ((a, min(b, x - CLEAR)), (max(a, x + CLEAR), b)) if piece[0] <= piece[1]]
    if not free:
        return None
    middle = snap((low + high) / 2)
    return min((min(max(middle, a), b) for a, b in free), key=lambda x: (abs(x - middle), x))


def _route_channel(points, tops, bottoms, name, through=()):
    """Tracks of a channel's nets, with doglegs where the stub order is cyclic.

    points maps each routed net to the x of its stubs and feed, and through holds the x of the feeds that
    land in the channel. Returns the segments as (net, xs, track), the jogs as (net, x, track, track) and the
    track count. A dogleg splits a segment between two of its stubs. Both halves end at the jog's x, and the jog
    is a met1 stub between their tracks, CLEAR from every other stub, so it adds no constraint of its own."""
    for t in tops + bottoms:
        if t.net in points and t.x not in points[t.net]:
            raise ValueError(f"{name}: the stub of {t.net} at x {t.x} is not among the net's points")
    segments = {(net, 0): xs for net, xs in points.items()}
    stubs = [t.x for t in tops + bottoms] + list(through)
    jogs = []

    def attempt(segments):
        def owner(net, x):
            return next((key for key, xs in segments.items() if key[0] == net and x in xs), None)
        constraints = [(owner(t.net, t.x), owner(b.net, b.x)) for t in tops for b in bottoms
                       if t.net != b.net and abs(t.x - b.x) < CLEAR]
        return _assign_tracks(segments, constraints, name)

    def remaining(stuck, segments):
        return len({net for net, _ in stuck}), sum(len(set(segments[key]) & set(points[key[0]])) for key in stuck)

    while True:
        try:
            order, count = attempt(segments)
            break
        except RoutingError as error:
            stuck = error.stuck

        # each split of a stuck segment at a free x; one that routes in fewest tracks, else the one that
        # leaves fewest nets and stubs stuck
        trials = []
        for key in stuck:
            xs = sorted(set(segments[key]))
            for low, high in zip(xs, xs[1:]):
                x = _jog_x(low, high, stubs + [jog[1] for jog in jogs])
                if x is None:
                    continue
                added = (key[0], 1 + max(k for net, k in segments if net == key[0]))
                pieces = dict(segments)
                pieces[key] = [value for value in segments[key] if value <= low] + [x]
                pieces[added] = [x] + [value for value in segments[key] if value >= high]
                try:
                    score = (0, attempt(pieces)[1])
                except RoutingError as error:
                    score = (1, *remaining(error.stuck, pieces))
                trials.append((score, len(trials), pieces, (key[0], x, key, added)))
        best = min(trials, default=None, key=lambda trial: trial[:2])
        if best is None or (best[0][0] and best[0][1:] >= remaining(stuck, segments)):
            nets = sorted({net for net, _ in stuck})
            reason = "no free x for a dogleg" if best is None else "no dogleg that breaks it"
            raise RoutingError(f"{name}: cyclic stub order among {nets} and {reason}", stuck)
        segments = best[2]
        jogs.append(best[3])

    routed = [(net, xs, order[(net, k)]) for (net, k), xs in segments.items()]
    return routed, [(net, x, order[upper], order[lower]) for net, x, upper, lower in jogs], count


def _gather(comp, room):
    """Bottom stubs of each net of a group joined by a met2 strap in the room below the group, one stub going on.

    A group lower than its row leaves its bottom stubs to cross the rest of the row, so each net with several of
    them is strapped just below the group and carries one stub, its middle one, down to the channel. Returns the
    terminals that reach the channel and the straps as (net, xs, y, x of the stub that goes on)."""
    levels = max(0, (room - CHANNEL_MARGIN) // TRACK_PITCH)
    bottom = comp.outline[1]
    by_net = {}
    for t in comp.terminals:
        if t.side == "bottom":
            by_net.setdefault(t.net, []).append(t.x)
    nets = sorted((net for net, xs in by_net.items() if len(xs) > 1), key=lambda net: (-len(by_net[net]), net))
    straps, dropped = [], set()
    for level, net in enumerate(nets[:levels]):
        xs = sorted(by_net[net])
        keep = xs[len(xs) // 2]
        straps.append((net, xs, bottom - CHANNEL_MARGIN - TRACK_PITCH // 2 - level * TRACK_PITCH, keep))
        dropped |= {(net, x) for x in xs if x != keep}
    kept = [t for t in comp.terminals if t.side == "top" or (t.net, t.x) not in dropped]
    return kept, straps


def _strap(comp, xs, y):
    """A met2 strap at y with a via on each stub."""
    comp.rect("met2", min(xs) - PAD // 2, y - PAD // 2, max(xs) + PAD // 2, y + PAD // 2)
    for x in xs:
        comp.rect("via", x - 75, y - 75, x + 75, y + 75)
        comp.rect("met1", x - STUB // 2, y - PAD // 2, x + STUB // 2, y + PAD // 2)


def _mim_spans(entries):
    """x spans of the groups of a placed row that hold a MIM array."""
    spans = []
    for g, dx in entries:
        if any(layer in ("capm", "met3") for layer, _ in g.shapes):
            x0, _, x1, _ = g.bbox(["capm", "met3", "met4"])
            spans.append((x0 + dx, x1 + dx))
    return spans


def _feed_x(xs, blocked, width, net):
    """The x nearest the median stub of a net, inside the rows' width and outside every blocked span."""
    middle = snap(xs[len(xs) // 2])
    candidates = [middle] + [edge for span in blocked for edge in span]
    free = [x for x in candidates if 0 <= x <= width and all(not a < x < b for a, b in blocked)]
    if not free:
        raise RoutingError(f"no free x for the feed of {net}", [net])
    return min(free, key=lambda x: (abs(x - middle), x))


def _via2(comp, x, y):
    """A via2 on a channel track, with met2 beyond it along the track."""
    half = RULES["via2"] // 2
    comp.rect("via2", x - half, y - half, x + half, y + half)
    along, across = half + RULES["via2_enclosure_end"], half + RULES["via2_enclosure"]
    comp.rect("met2", x - along, y - across, x + along, y + across)


def assemble(name, rows, ports, ring="VSS"):
    """Stack rows of groups, route every net through the channels between them and ring the block.

    rows is a list of rows from the top, each a list of groups. A net that
    appears in more than one channel is carried over the rows by one met3 feed
    near the middle of its stubs, clear of the MIM arrays."""
    comp = Component(name)
    comp.ports = list(ports)

    # rows side by side, each row top at y = 0 for now
    placed_rows = []
    for row in rows:
        x, entries = 0, []
        top = max(g.outline[3] - g.outline[1] for g in row)
        for g in row:
            dx = x - g.outline[0]
            entries.append((g, dx))
            x += g.outline[2] - g.outline[0] + GROUP_GAP
        placed_rows.append((entries, top, x - GROUP_GAP))
    width = max(r[2] for r in placed_rows)
    ring_x0 = -LEFT_MARGIN - RING
    ring_stub_x = ring_x0 + RING // 2

    # terminals of each channel, channel c lies above row c
    channels = [[] for _ in range(len(rows) + 1)]
    if ring:
        channels[0].append(Terminal(ring, ring_stub_x, "top", 0))
    straps = {}
    for r, (entries, height, _) in enumerate(placed_rows):
        for g, dx in entries:
            kept, straps[id(g)] = _gather(g, height - (g.outline[3] - g.outline[1]))
            for t in kept:
                c = r if t.side == "top" else r + 1
                side = "bottom" if t.side == "top" else "top"
                channels[c].append(Terminal(t.net, t.x + dx, side, 0))

    # a net that its strap closes within one group needs no channel
    count = Counter(t.net for terms in channels for t in terms)
    local = {(key, net) for key, group_straps in straps.items() for net, *_ in group_straps if count[net] == 1}
    for key, net in local:
        straps[key] = [(n, xs, y, None if n == net else keep) for n, xs, y, keep in straps[key]]
    closed = {net for _, net in local}
    channels = [[t for t in terms if t.net not in closed] for terms in channels]

    # a met3 feed over the rows for each net in more than one channel, near the middle of its stubs
    where, stubs_x = {}, {}
    for c, terms in enumerate(channels):
        for t in terms:
            where.setdefault(t.net, set()).add(c)
            stubs_x.setdefault(t.net, []).append(t.x)
    feeds = {}
    for net in sorted((n for n, cs in where.items() if len(cs) > 1), key=lambda n: (-len(stubs_x[n]), n)):
        first, last = min(where[net]), max(where[net])
        # the rows it crosses and the rows beside its end channels
        blocked = [(x0 - MIM_CLEAR, x1 + MIM_CLEAR) for r in range(max(first - 1, 0), min(last + 1, len(rows)))
                   for x0, x1 in _mim_spans(placed_rows[r][0])]
        blocked += [(fx - FEED_PITCH, fx + FEED_PITCH) for fx, f0, f1 in feeds.values()
                    if f0 <= last and first <= f1]
        feeds[net] = (_feed_x(sorted(stubs_x[net]), blocked, width, net), first, last)

    # tracks of each channel
    layouts = []
    for c, terms in enumerate(channels):
        points = {}
        for t in terms:
            points.setdefault(t.net, []).append(t.x)
        for net, (fx, first, last) in feeds.items():
            if net in points:
                points[net].append(fx)
        for net in ports:
            if net in points and c == min(where[net]):
                points[net] = points[net] + [points[net][0]]
        routed = {net: xs for net, xs in points.items() if len(xs) > 1}
        tops = [t for t in terms if t.side == "top"]
        bottoms = [t for t in terms if t.side == "bottom"]
        # a dogleg's met1 jog at a feed's x would put a second via2 on the feed
        through = [fx for net, (fx, first, last) in feeds.items() if net in routed]
        segments, jogs, count = _route_channel(routed, tops, bottoms, f"{name} channel {c}", through)
        layouts.append((routed, segments, count, jogs, tops, bottoms))

    # vertical positions from the top
    def channel_height(count):
        return 2 * CHANNEL_MARGIN + count * TRACK_PITCH

    y = 0
    channel_tops, row_tops = [], []
    for c in range(len(channels)):
        channel_tops.append(y)
        y -= channel_height(layouts[c][2])
        if c < len(rows):
            row_tops.append(y)
            y -= placed_rows[c][1]
    bottom = y

    # rows
    for r, (entries, height, _) in enumerate(placed_rows):
        for g, dx in entries:
            dy = row_tops[r] - g.outline[3]
            ends = {}
            for net, xs, y, keep in straps[id(g)]:
                _strap(comp, [x + dx for x in xs], y + dy)
                ends.update({x + dx: y + dy for x in xs if x != keep})
            for t in comp.place(g, dx=dx, dy=dy):
                edge = row_tops[r] if t.side == "top" else ends.get(t.x, row_tops[r] - height)
                _extend(comp, t, edge)

    # channels
    feed_ys = {}
    for c, (routed, segments, count, jogs, tops, bottoms) in enumerate(layouts):
        top = channel_tops[c]
        low = top - channel_height(count)

        def track_y(track):
            return top - CHANNEL_MARGIN - TRACK_PITCH // 2 - track * TRACK_PITCH

        labelled = set()
        for net, xs, track in segments:
            ty = track_y(track)
            comp.rect("met2", min(xs) - PAD // 2, ty - PAD // 2, max(xs) + PAD // 2, ty + PAD // 2)
            last = None
            # the feed lands on a via2 alone, since met1 there would meet other nets' stubs
            stub_xs = {t.x for t in tops + bottoms if t.net == net}
            feed_only = {feeds[net][0]} - stub_xs if net in feeds else set()
            for x in sorted(set(xs) - feed_only):
                # Two stubs of a net closer than this share one via and a met1 bridge.
                if last is not None and x - last < MERGE_PITCH:
                    comp.rect("met1", last, ty - PAD // 2, x + STUB // 2, ty + PAD // 2)
                    continue
                comp.rect("via", x - 75, ty - 75, x + 75, ty + 75)
                comp.rect("met1", x - STUB // 2, ty - PAD // 2, x + STUB // 2, ty + PAD // 2)
                last = x
            if net in ports and c == min(where[net]) and net not in labelled:
                labelled.add(net)
                comp.label("met2_label", min(xs), ty, net)
                comp.rect("met2_pin", min(xs) - 75, ty - 75, min(xs) + 75, ty + 75)
            for t in tops:
                if t.net == net and t.x in xs:
                    comp.rect("met1", t.x - STUB // 2, ty, t.x + STUB // 2, top)
            for t in bottoms:
                if t.net == net and t.x in xs:
                    comp.rect("met1", t.x - STUB // 2, low, t.x + STUB // 2, ty)
            if net in feeds and feeds[net][0] in xs:
                feed_ys.setdefault(net, []).append(ty)
                _via2(comp, feeds[net][0], ty)
        for net, x, upper, lower in jogs:
            comp.rect("met1", x - STUB // 2, track_y(lower), x + STUB // 2, track_y(upper))
        for t in channels[c]:
            if t.net not in routed:
                raise RoutingError(f"{name}: {t.net} has a single unrouted stub in channel {c}")

    # feeds over the rows
    end = RULES["met3_via2_enclosure"] + RULES["via2"] // 2
    for net, (fx, first, last) in feeds.items():
        ys = feed_ys.get(net, [])
        if len(ys) != len(where[net]):
            raise RoutingError(f"{name}: the feed of {net} meets {len(ys)} of its {len(where[net])} channels")
        comp.rect("met3", fx - FEED_WIDTH // 2, min(ys) - end, fx + FEED_WIDTH // 2, max(ys) + end)

    # block ring
    right = width + RIGHT_MARGIN
    if ring:
        box = (ring_x0 + RING, bottom, right, 0)
        (x0, y0, x1, y1), ring_x = _ring(comp, box, ring)
        ring_contact(comp, ring_x, y1 - RING, y1 - RING)
        comp.outline = (x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    else:
        comp.outline = (ring_x0, bottom, right, 0)
    return comp
