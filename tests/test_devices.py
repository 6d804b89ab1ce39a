import klayout.db as db
import pytest

from gleansize.layout import devices, rules

from layout_support import extract, new_layout, pad_spot, region

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
STUB = 320
PAD = 320
SPACE = 140


def to_dbu(value):
    return int(round(value / rules.DBU))


def boxes_region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box)
    return result.merged()


def net_probe(cell):
    layers, l2n = extract(cell)
    return lambda box: l2n.probe_net(layers["met1"], box.center()).cluster_id


def landing(device, name):
    # a 0.32 um met1 stub from a landing on the pin straight out of the top or bottom edge
    outline = device.cell.bbox()
    others = boxes_region([box for other, boxes in device.pins.items() if other != name for box in boxes])
    for box in device.pins[name]:
        if box.width() < STUB or box.height() < STUB:
            continue
        for x in range(box.left + STUB // 2, box.right - STUB // 2 + 1, 5):
            up = db.Box(x - STUB // 2, box.top - STUB, x + STUB // 2, outline.top + STUB)
            down = db.Box(x - STUB // 2, outline.bottom - STUB, x + STUB // 2, box.bottom + STUB)
            for stub in (up, down):
                if (others & db.Region(stub.enlarged(SPACE - 1, SPACE - 1))).is_empty():
                    return stub
    return None


def assert_pins_on_tracks(cell, pins):
    metal = region(cell, rules.MET1).merged()
    for name, boxes in pins.items():
        others = metal.not_interacting(boxes_region(boxes))
        for box in boxes:
            if box.height() > box.width():
                width, middle = box.width(), box.left + box.right
            else:
                width, middle = box.height(), box.bottom + box.top
            assert width >= PAD and middle % (2 * devices.TRACK) == 0, f"{name} {box} is off the tracks"
            assert pad_spot(box, others) is not None, f"{name} {box} holds no clear pad on a track crossing"


def on_grid(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon.transformed(shape.trans())
            for point in polygon.each_point_hull():
                if point.x % 5 or point.y % 5:
                    return False
    return True


def test_finger_under_minimum_is_refused():
    with pytest.raises(ValueError, match=r"finger width 0\.4 um"):
        devices.mos(new_layout(), NFET, 0.8, 1.0, fingers=2)


def test_length_under_minimum_is_refused():
    with pytest.raises(ValueError, match=r"l=0\.3 um"):
        devices.mos(new_layout(), PFET, 1.0, 0.3)


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="nokit_fet"):
        devices.mos(new_layout(), "nokit_fet", 1.0, 1.0)


def test_off_grid_split_is_refused():
    with pytest.raises(ValueError, match=r"finger width 0\.833333 um .*grid"):
        devices.mos(new_layout(), NFET, 2.5, 0.5, fingers=3)
    with pytest.raises(ValueError, match=r"l=0\.352 um .*grid"):
        devices.mos(new_layout(), NFET, 1.0, 0.352)


@pytest.mark.parametrize("kind", [NFET, PFET])
def test_just_legal_sizes_are_accepted(kind):
    layout = new_layout()
    device = devices.mos(layout, kind, 0.42, 0.35)
    gate = (region(device.cell, rules.DIFF) & region(device.cell, rules.POLY)).bbox()
    assert (gate.width(), gate.height()) == (350, 420)
    assert set(device.pins) == {"g", "s", "d", "b"}


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_fingers_split_the_width_and_join_their_terminals(fingers):
    layout = new_layout()
    device = devices.mos(layout, NFET, 0.6 * fingers, 0.5, fingers)
    gates = (region(device.cell, rules.DIFF) & region(device.cell, rules.POLY)).merged()
    assert gates.count() == fingers
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())} == {(500, 600)}

    probe = net_probe(device.cell)
    nets = {name: {probe(box) for box in boxes} for name, boxes in device.pins.items()}
    assert all(len(found) == 1 for found in nets.values())
    assert len(set.union(*nets.values())) == 4


@pytest.mark.parametrize("kind,w,l,fingers", [
    (NFET, 0.42, 0.35, 1), (NFET, 10, 2, 2), (PFET, 10, 2, 2), (PFET, 0.42, 20, 1), (NFET, 2.5, 0.35, 5),
])
def test_every_pin_has_a_landing_off_the_edge(kind, w, l, fingers):
    layout = new_layout()
    device = devices.mos(layout, kind, w, l, fingers)
    pins = boxes_region([box for boxes in device.pins.values() for box in boxes])
    assert (region(device.cell, rules.MET1).merged() ^ pins).is_empty()
    for name in device.pins:
        assert landing(device, name) is not None, name


@pytest.mark.parametrize("tap", [True, False])
def test_pfet_well_encloses_its_diffusion(tap):
    layout = new_layout()
    device = devices.mos(layout, PFET, 2.0, 0.5, fingers=2, tap=tap)
    well = region(device.cell, rules.NWELL).merged()
    inside = well.sized(-devices.NWELL_PDIFF)
    assert (region(device.cell, rules.DIFF) - inside).is_empty()
    assert (region(device.cell, rules.TAP) - inside).is_empty()
    assert ("b" in device.pins) == tap


def test_long_device_gets_a_tap_on_each_side():
    layout = new_layout()
    device = devices.mos(layout, PFET, 0.42, 20)
    diff = region(device.cell, rules.DIFF).bbox()
    taps = [polygon.bbox() for polygon in region(device.cell, rules.TAP).merged().each()]
    assert len(taps) == 2 == len(device.pins["b"])
    assert min(tap.right for tap in taps) < diff.left and max(tap.left for tap in taps) > diff.right


@pytest.mark.parametrize("kind", devices.RING_KINDS)
def test_ring_is_one_closed_loop(kind):
    inner = db.Box(-1000, 0, 4000, 2500)
    layout = new_layout()
    ring = devices.ring(layout, kind, inner)
    for layer in (rules.MET1, rules.TAP):
        merged = region(ring.cell, layer).merged()
        assert merged.count() == 1
        assert next(iter(merged.each())).holes() == 1
    assert (boxes_region(ring.pins["b"]) ^ region(ring.cell, rules.MET1).merged()).is_empty()

    drawn = db.Region()
    for layer in (rules.TAP, rules.NSDM, rules.PSDM, rules.LI, rules.MET1, rules.LICON, rules.MCON):
        drawn += region(ring.cell, layer)
    assert (drawn & db.Region(inner)).is_empty()
    if kind == "ntap":
        outline = region(ring.cell, rules.TAP).bbox().enlarged(devices.NWELL_NTAP, devices.NWELL_NTAP)
        assert (db.Region(outline) - region(ring.cell, rules.NWELL)).is_empty()


# two 20 um fingers with side taps are refused for tap reach, so that size goes tap-less only
SIZES = [(l, fingers, tap) for l in (0.5, 1, 2, 20) for fingers in (1, 2) for tap in (True, False)
         if not (l == 20 and fingers == 2 and tap)]


@pytest.mark.parametrize("l, fingers, tap", SIZES)
@pytest.mark.parametrize("kind", [NFET, PFET])
def test_every_pin_holds_a_pad_on_a_track_crossing(kind, l, fingers, tap):
    layout = new_layout()
    for finger in (0.42, 5):
        device = devices.mos(layout, kind, finger * fingers, l, fingers, tap)
        assert_pins_on_tracks(device.cell, device.pins)


@pytest.mark.parametrize("kind", devices.RING_KINDS)
@pytest.mark.parametrize("inner", [db.Box(-1000, 0, 4000, 2500), db.Box(5, 15, 3005, 1995)])
def test_ring_sides_sit_on_tracks(kind, inner):
    layout = new_layout()
    ring = devices.ring(layout, kind, inner)
    assert_pins_on_tracks(ring.cell, ring.pins)


@pytest.mark.parametrize("body", [0.5, 3.335, 10])
def test_resistor_heads_sit_on_tracks(body):
    layout = new_layout()
    device = devices.resistor(layout, 0.35, body)
    assert_pins_on_tracks(device.cell, device.pins)


def test_ring_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="ptub"):
        devices.ring(new_layout(), "ptub", db.Box(0, 0, 1000, 1000))


def test_resistor_marks_its_body():
    layout = new_layout()
    device = devices.resistor(layout, 0.35, 10)
    marker = region(device.cell, rules.POLY_RES).bbox()
    assert (marker.width(), marker.height()) == (350, 10000 + to_dbu(devices.RES_EXTRACTED_EXTRA))
    assert device.pins["p"][0].bottom > device.pins["n"][0].top
    poly = region(device.cell, rules.POLY).merged()
    assert poly.count() == 1
    assert (poly - region(device.cell, rules.URPM)).is_empty()


def test_resistor_refuses_other_widths():
    with pytest.raises(ValueError, match="w=0.69"):
        devices.resistor(new_layout(), 0.69, 10)


def test_shapes_sit_on_the_grid():
    layout = new_layout()
    cells = [
        devices.mos(layout, NFET, 2.7, 0.55, 3).cell,
        devices.mos(layout, PFET, 0.84, 1.005, 2).cell,
        devices.resistor(layout, 0.35, 3.335).cell,
        devices.ring(layout, "ntap", db.Box(0, 0, 3005, 1995)).cell,
    ]
    assert all(on_grid(cell) for cell in cells)


def test_diffusion_out_of_tap_reach_is_refused():
    with pytest.raises(ValueError, match="more than the 14 um that LU.2 allows"):
        devices.mos(new_layout(), PFET, 10, 20, 2)


def test_diffusion_just_within_tap_reach_is_accepted():
    devices.mos(new_layout(), PFET, 2, 12, 2)
    devices.mos(new_layout(), PFET, 0.42, 20, 1)


def test_diffusion_just_past_tap_reach_is_refused():
    with pytest.raises(ValueError, match="14.4 um from its side taps"):
        devices.mos(new_layout(), PFET, 2, 13, 2)
