import copy

import pytest

from poisefilter import assembly
from poisefilter.assembly import CLEAR, RoutingError, _assign_tracks, _jog_x, _route_channel
from poisefilter.layout import Terminal
from poisefilter.ota import wlr_ota


def stubs(*pairs, side):
    return [Terminal(net, x, side, 0) for net, x in pairs]


def channel(tops, bottoms):
    """points, tops and bottoms of a channel from (net, x) pairs."""
    tops, bottoms = stubs(*tops, side="top"), stubs(*bottoms, side="bottom")
    points = {}
    for t in tops + bottoms:
        points.setdefault(t.net, []).append(t.x)
    return points, tops, bottoms


def check_routed(points, tops, bottoms, segments, jogs):
    """Every constraint kept, no two segments on one track overlapping, each jog clear and joining its net."""
    def track(net, x):
        [found] = [t for n, xs, t in segments if n == net and x in xs]
        return found

    for t in tops:
        for b in bottoms:
            if t.net != b.net and abs(t.x - b.x) < CLEAR:
                assert track(t.net, t.x) < track(b.net, b.x)
    spans = [(t, min(xs) - 400, max(xs) + 400) for _, xs, t in segments]
    for i, (t, a0, a1) in enumerate(spans):
        assert all(t != u or a1 < b0 or a0 > b1 for u, b0, b1 in spans[i + 1:])
    for net, x, upper, lower in jogs:
        assert upper != lower
        assert sorted(t for n, xs, t in segments if n == net and x in xs) == sorted((upper, lower))
        assert all(abs(x - s.x) >= CLEAR for s in tops + bottoms)
    assert sorted({x for _, xs, _ in segments for x in xs} - {jog[1] for jog in jogs}) == \
        sorted({x for xs in points.values() for x in xs})


# jog position

def test_jog_fits_a_gap_of_twice_clear_and_not_one_grid_step_less():
    assert _jog_x(0, 2 * CLEAR, [0, 2 * CLEAR]) == CLEAR
    assert _jog_x(0, 2 * CLEAR - 5, [0, 2 * CLEAR - 5]) is None


@pytest.mark.parametrize("obstacle, jog", [(1400, 1820), (1600, 1180)])
def test_jog_takes_the_free_x_nearest_the_middle(obstacle, jog):
    assert _jog_x(0, 3000, [0, 3000, obstacle]) == jog


# channels

def test_two_net_cycle_takes_a_dogleg():
    points, tops, bottoms = channel([("A", 0), ("B", 5000)], [("B", 100), ("A", 5100)])
    with pytest.raises(RoutingError, match="cyclic"):
        _assign_tracks(points, [("A", "B"), ("B", "A")], "test")
    segments, jogs, count = _route_channel(points, tops, bottoms, "test")
    assert len(jogs) == 1 and len(segments) == 3 and count == 3
    check_routed(points, tops, bottoms, segments, jogs)


def test_three_net_cycle_takes_a_dogleg():
    points, tops, bottoms = channel([("A", 0), ("B", 5000), ("C", 10000)],
                                    [("B", 100), ("C", 5100), ("A", 10100)])
    segments, jogs, count = _route_channel(points, tops, bottoms, "test")
    assert len(jogs) == 1
    check_routed(points, tops, bottoms, segments, jogs)


def test_net_crossing_another_three_times_takes_two_doglegs():
    points, tops, bottoms = channel([("A", 0), ("B", 5000), ("A", 10000)], [("B", 100), ("A", 5100), ("B", 10100)])
    segments, jogs, _ = _route_channel(points, tops, bottoms, "test")
    assert len(jogs) == 2
    check_routed(points, tops, bottoms, segments, jogs)


def test_feed_through_the_channel_keeps_the_jog_away():
    points, tops, bottoms = channel([("A", 0), ("B", 5000)], [("B", 100), ("A", 5100)])
    segments, jogs, _ = _route_channel(points, tops, bottoms, "test", through=[2550])
    assert all(abs(jog[1] - 2550) >= CLEAR for jog in jogs)
    check_routed(points, tops, bottoms, segments, jogs)


def test_order_without_cycle_is_unchanged():
    points, tops, bottoms = channel([("A", 0), ("C", 3000), ("B", 4000)], [("B", 100), ("A", 2000), ("C", 6000)])
    order, count = _assign_tracks(points, [("A", "B")], "test")
    segments, jogs, routed_count = _route_channel(points, tops, bottoms, "test")
    assert jogs == [] and routed_count == count
    assert segments == [(net, xs, order[net]) for net, xs in points.items()]


@pytest.mark.parametrize("offsets, reason", [((0,), "no free x for a dogleg"),
                                             ((0, 10000), "no dogleg that breaks it")])
def test_cycle_the_dogleg_cannot_break_fails(offsets, reason):
    points, tops, bottoms = channel([pair for dx in offsets for pair in (("A", dx), ("B", dx + 600))],
                                    [pair for dx in offsets for pair in (("B", dx + 100), ("A", dx + 500))])
    with pytest.raises(RoutingError, match=rf"test: cyclic stub order among \['A', 'B'\] and {reason}"):
        _route_channel(points, tops, bottoms, "test")


def test_stub_missing_from_its_net_points_fails():
    points, tops, bottoms = channel([("A", 0), ("B", 5000)], [("B", 100), ("A", 5100)])
    points["A"] = [0, 5200]
    with pytest.raises(ValueError, match="stub of A at x 5100"):
        _route_channel(points, tops, bottoms, "test")


# the OTA sizes before the sizing study, where MG and MN at L = 2 um give a cyclic channel
CYCLIC_OTA = {
    "bias": {"width_um": 2.7, "length_um": 12.8, "fingers": 1, "stack": 2, "dummy_length_um": 4.0},
    "degeneration": {"width_um": 13.2, "length_um": 9.9, "fingers": 3, "dummy_length_um": 2.0},
    "bump_diode": {"width_um": 0.42, "length_um": 16.0, "fingers": 1, "dummy_length_um": 2.0},
    "well_input": {"width_um": 6.0, "length_um": 3.0, "fingers": 1, "dummy_length_um": 2.0},
    "bump": {"width_um": 1.0, "length_um": 1.0, "fingers": 1},
    "gate_degeneration": {"width_um": 10.5, "length_um": 2.0, "fingers": 3, "dummy_length_um": 1.0},
    "output_mirror": {"width_um": 1.41, "length_um": 13.4, "fingers": 1, "stack": 4, "rows": 2,
                      "dummy_length_um": 2.0},
}


def ota_jogs(monkeypatch, gate_length_um):
    """The jogs that the router takes in an OTA of CYCLIC_OTA with MG and MN at a given L, and the OTA."""
    jogs = []

    def watched(*args, **options):
        routed = _route_channel(*args, **options)
        jogs.extend(routed[1])
        return routed

    monkeypatch.setattr(assembly, "_route_channel", watched)
    sizes = copy.deepcopy(CYCLIC_OTA)
    sizes["gate_degeneration"]["length_um"] = gate_length_um
    return jogs, wlr_ota(sizes)


def test_ota_with_a_cyclic_channel_builds(monkeypatch):
    jogs, comp = ota_jogs(monkeypatch, 6.0)
    assert [jog[0] for jog in jogs] == ["G1"]
    assert {"MG1_2", "MN2_2"} <= {device.name for device in comp.devices}


def test_ota_with_no_cycle_takes_no_dogleg(monkeypatch):
    jogs, comp = ota_jogs(monkeypatch, 5.0)
    assert jogs == []
    assert {"MG1_2", "MN2_2"} <= {device.name for device in comp.devices}


# met3 feeds

def test_feed_takes_the_median_stub_when_it_is_free():
    assert assembly._feed_x([0, 1000, 9000], [], 20000, "A") == 1000


@pytest.mark.parametrize("blocked, expected", [([(500, 2000)], 500), ([(0, 1500)], 1500)])
def test_feed_moves_to_the_nearer_edge_of_a_blocked_span(blocked, expected):
    assert assembly._feed_x([0, 1000, 9000], blocked, 20000, "A") == expected


def test_feed_with_no_free_x_fails():
    with pytest.raises(RoutingError, match="no free x for the feed of A"):
        assembly._feed_x([0, 1000, 9000], [(-100, 30000)], 20000, "A")


# straps under a group lower than its row

def strapped_group(nets):
    group = assembly.Component("g", outline=(0, -1000, 5000, 0))
    group.terminals = [Terminal(net, x, "bottom", -1000) for net, x in nets] + [Terminal("G", 500, "top", 0)]
    return group


def test_strap_joins_a_net_and_keeps_its_middle_stub():
    group = strapped_group([("D", 0), ("S", 700), ("D", 1400), ("S", 2100), ("D", 2800)])
    kept, straps = assembly._gather(group, 3000)
    assert sorted((t.net, t.x) for t in kept if t.side == "bottom") == [("D", 1400), ("S", 2100)]
    assert [(net, xs, keep) for net, xs, _, keep in straps] == [("D", [0, 1400, 2800], 1400),
                                                               ("S", [700, 2100], 2100)]
    assert straps[0][2] > straps[1][2] and straps[0][2] - straps[1][2] == assembly.TRACK_PITCH


def test_strap_levels_are_limited_by_the_room():
    group = strapped_group([("D", 0), ("S", 700), ("D", 1400), ("S", 2100), ("D", 2800)])
    room = assembly.CHANNEL_MARGIN + assembly.TRACK_PITCH
    assert [net for net, *_ in assembly._gather(group, room)[1]] == ["D"]
    assert assembly._gather(group, room - 5)[1] == []
    assert len(assembly._gather(group, room - 5)[0]) == 6


def test_strap_order_breaks_ties_by_name_in_either_order():
    for nets in ([("A", 0), ("B", 700), ("A", 1400), ("B", 2100)], [("B", 0), ("A", 700), ("B", 1400), ("A", 2100)]):
        straps = assembly._gather(strapped_group(nets), 3000)[1]
        assert [net for net, *_ in straps] == ["A", "B"]
