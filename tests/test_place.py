import klayout.db as db
import pytest

from gleansize.layout import devices, place, rules

from layout_support import extract, new_layout, pad_spot, region

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def unit_boxes(row):
    diffs = [polygon.bbox() for polygon in region(row.cell, rules.DIFF).merged().each()]
    return sorted(diffs, key=lambda box: box.left)


def centroid(points):
    return (sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def test_row_places_six_units_at_one_pitch():
    layout = new_layout()
    row = place.row(layout, NFET, 5, 2, 1, "DABBAD", "VSS")
    assert [letter for letter, _ in row.units] == list("DABBAD")
    boxes = unit_boxes(row)
    assert len(boxes) == 6
    assert len({box.width() for box in boxes}) == 1
    assert len({later.left - earlier.left for earlier, later in zip(boxes, boxes[1:])}) == 1
    assert len({box.bottom for box in boxes}) == 1


@pytest.mark.parametrize("order", ["DABBAD", "DBBBBABBBBBBBBABBBBD"])
def test_row_centroids_of_a_and_b_coincide(order):
    layout = new_layout()
    row = place.row(layout, NFET, 2, 0.5, 1, order, "VSS")
    boxes = unit_boxes(row)
    by_letter = {}
    for (letter, pins), box in zip(row.units, boxes):
        by_letter.setdefault(letter, []).append(box.center())
        if letter != "D":
            assert set(pins) == {"g", "s", "d"}
            assert all(box.left <= pin.center().x <= box.right for pin in pins["s"][1:])
        else:
            assert pins == {}
    a, b = centroid(by_letter["A"]), centroid(by_letter["B"])
    assert abs(a[0] - b[0]) <= 5 and abs(a[1] - b[1]) <= 5

    pin_centres = {}
    for letter, pins in row.units:
        if pins:
            pin_centres.setdefault(letter, []).append(pins["g"][0].center())
    a, b = centroid(pin_centres["A"]), centroid(pin_centres["B"])
    assert abs(a[0] - b[0]) <= 5 and abs(a[1] - b[1]) <= 5


@pytest.mark.parametrize("kind,rail", [(NFET, "VSS"), (PFET, "VDD")])
def test_dummies_sit_on_the_rail_and_units_do_not(kind, rail):
    layout = new_layout()
    row = place.row(layout, kind, 2, 0.5, 2, "DABBAD", rail)
    layers, l2n = extract(row.cell)
    ring = {l2n.probe_net(layers["met1"], box.center()).cluster_id for box in row.ring}
    assert len(ring) == 1
    for (letter, pins), box in zip(row.units, unit_boxes(row)):
        gate = region(row.cell, rules.POLY) & db.Region(box)
        gate_point = next(iter(gate.each())).bbox().center()
        left_edge = db.Point(box.left + 20, box.center().y)
        gate_net = l2n.probe_net(layers["poly"], gate_point).cluster_id
        edge_net = l2n.probe_net(layers["sd"], left_edge).cluster_id
        if letter == "D":
            assert gate_net in ring and edge_net in ring
        else:
            nets = {name: {l2n.probe_net(layers["met1"], pin.center()).cluster_id for pin in boxes}
                    for name, boxes in pins.items()}
            assert all(len(found) == 1 for found in nets.values())
            found = set.union(*nets.values())
            assert len(found) == 3 and not found & ring


@pytest.mark.parametrize("kind", [NFET, PFET])
def test_row_sits_inside_one_closed_ring(kind):
    layout = new_layout()
    row = place.row(layout, kind, 2, 0.5, 1, "DABBAD", "VSS")
    loop = db.Region()
    for box in row.ring:
        loop.insert(box)
    loop.merge()
    assert loop.count() == 1
    polygon = next(iter(loop.each()))
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    assert (region(row.cell, rules.DIFF) - hole).is_empty()
    taps = region(row.cell, rules.TAP).merged()
    assert taps.count() == 1 and next(iter(taps.each())).holes() == 1
    if kind == PFET:
        well = region(row.cell, rules.NWELL).merged()
        assert well.count() == 1
        assert (taps - well.sized(-devices.NWELL_NTAP)).is_empty()
    else:
        assert region(row.cell, rules.NWELL).is_empty()


@pytest.mark.parametrize("kind,fingers,order", [
    (NFET, 1, "DABBAD"), (PFET, 1, "DABBAD"), (NFET, 2, "DABBAD"),
    (NFET, 1, "DBBBBACBBBBBBBBCABBBBD"), (PFET, 1, "DBBBBACBBBBBBBBCABBBBD"),
])
def test_every_row_pin_holds_a_pad_on_a_track_crossing(kind, fingers, order):
    layout = new_layout()
    row = place.row(layout, kind, 5, 2, fingers, order, "VSS")
    metal = region(row.cell, rules.MET1).merged()
    # each unit counts as its own net here, as the row leaves them unjoined
    terminals = [("ring", row.ring)]
    terminals += [(f"{letter}{index} {name}", boxes)
                  for index, (letter, pins) in enumerate(row.units) for name, boxes in pins.items()]
    assert len(terminals) == 1 + 3 * (len(order) - order.count("D"))
    for name, boxes in terminals:
        own = db.Region()
        for box in boxes:
            own.insert(box)
        others = metal.not_interacting(own)
        for box in boxes:
            assert pad_spot(box, others) is not None, f"{name} {box} holds no clear pad on a track crossing"


def test_row_refuses_a_bad_order():
    layout = new_layout()
    with pytest.raises(ValueError, match="da-b"):
        place.row(layout, NFET, 2, 0.5, 1, "da-b", "VSS")
    with pytest.raises(ValueError, match="DDD"):
        place.row(layout, NFET, 2, 0.5, 1, "DDD", "VSS")
