from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import circuit as circuits
from .. import floorplans
from . import devices, place, route, rules

# spaces between items, between rows and around the block, in dbu
GAP = 3000
CHANNEL = 8000
MARGIN = 4000

# every capacitor of a block lies in one mim array of this name
MIM_ARRAY = "mim"

ROUTED = {"met1": rules.MET1, "met2": rules.MET2}


@dataclass
class Item:
    """A drawn cell and its pins as (net, layer, box). A block drawn as an instance also brings its metal as
    obstacles (net or None, layer, box), and its cell is left out of the scan for device metal."""
    cell: db.Cell
    pins: list = field(default_factory=list)
    obstacles: list | None = None


@dataclass
class Drawn:
    """A block's top cell, and the piece of each port that its router ran to the cell edge, as (layer, box)."""
    cell: db.Cell
    ports: dict


def _on_nets(pins, nets, layer="met1"):
    return [(nets[terminal], layer, box) for terminal, boxes in pins.items() for box in boxes]


def _device_item(layout, device):
    drawn = devices.mos(layout, device["type"], device["w"], device["l"], device["fingers"], tap=True)
    return Item(drawn.cell, _on_nets(drawn.pins, device["nets"]))


def _resistor_item(layout, resistor):
    # magic reports the body plus both head overlaps as l, so the body is drawn that much shorter
    drawn = devices.resistor(layout, resistor["w"], round(resistor["l"] - devices.RES_EXTRACTED_EXTRA, 3))
    return Item(drawn.cell, _on_nets(drawn.pins, resistor["nets"]))


def _mim_item(layout, capacitors):
    """One array of every capacitor's units, interleaved, on the bottom plate that the capacitors share."""
    first = capacitors[0]
    for capacitor in capacitors:
        if (capacitor["w"], capacitor["l"]) != (first["w"], first["l"]):
            raise ValueError(f"capacitor {capacitor['name']}: units of {capacitor['w']:g} x {capacitor['l']:g} um "
                             f"in an array of {first['w']:g} x {first['l']:g} um")
        if capacitor["nets"]["p"] != first["nets"]["p"]:
            raise ValueError(f"capacitor {capacitor['name']}: bottom plate on {capacitor['nets']['p']}, but the "
                             f"array shares one bottom plate on {first['nets']['p']}")
    letters = {chr(ord("A") + index): capacitor for index, capacitor in enumerate(capacitors)}
    drawn = place.mim_array(layout, first["w"], first["l"],
                            {letter: capacitor["units"] for letter, capacitor in letters.items()})
    nets = {letter: capacitor["nets"]["n"] for letter, capacitor in letters.items()}
    nets["p"] = first["nets"]["p"]
    return Item(drawn.cell, _on_nets(drawn.pins, nets, "met2"))


def _group_item(layout, group, by_name):
    nets = {letter: by_name[name]["nets"] for letter, name in group["members"].items()}
    drawn = place.row(layout, group["type"], group["w"], group["l"], 1, group["order"], group["rail"],
                      name=group["name"], nets=nets)
    pins = [(group["rail"], "met1", box) for box in drawn.ring]
    pins += [(net, "met1", box) for net, box in drawn.straps]
    for letter, unit in drawn.units:
        if letter == place.DUMMY:
            pins += [(group["rail"], "met1", box) for boxes in unit.values() for box in boxes]
        else:
            pins += _on_nets(unit, nets[letter])
    return Item(drawn.cell, pins)


def _block_obstacles(layout, cell, pieces):
    """Every met1 and met2 shape of a drawn block, on no net but for the port pieces, which keep theirs."""
    metal = []
    for layer, spec in ROUTED.items():
        own = [(net, box) for net, on, box in pieces if on == layer]
        rest = db.Region(cell.begin_shapes_rec(layout.layer(*spec))) - db.Region([box for _, box in own])
        metal += [(None, layer, part.bbox()) for part in rest.merged().decompose_trapezoids_to_region().each()]
        metal += [(net, layer, box) for net, box in own]
    return metal


def _instance_item(layout, instance, root, drawn):
    """The block that an instance names, drawn once into the layout, with its port pieces on the instance's nets
    in the order of the block's ports."""
    name, cell = instance["name"], instance["cell"]
    if cell not in drawn:
        try:
            described = circuits.load(cell, root)
        except circuits.CircuitError as error:
            raise ValueError(f"instance {name}: {error}") from None
        drawn[cell] = (described["ports"], draw_into(layout, described, root=root, drawn=drawn))
    ports, child = drawn[cell]
    if len(instance["nets"]) != len(ports):
        raise ValueError(f"instance {name}: {len(instance['nets'])} nets for the {len(ports)} ports of {cell} "
                         f"({' '.join(ports)})")
    missing = [port for port in ports if port not in child.ports]
    if missing:
        raise ValueError(f"instance {name}: {cell} leaves no piece at its edge for {', '.join(missing)}")
    pieces = [(net, *child.ports[port]) for port, net in zip(ports, instance["nets"])]
    return Item(child.cell, pieces, _block_obstacles(layout, child.cell, pieces))


def _items(layout, described, root=".", drawn=None):
    by_name = {device["name"]: device for device in described["devices"]}
    grouped = {name for group in described.get("groups", []) for name in group["members"].values()}
    items = {group["name"]: _group_item(layout, group, by_name) for group in described.get("groups", [])}
    for device in described["devices"]:
        if device["name"] not in grouped:
            items[device["name"]] = _device_item(layout, device)
    for resistor in described.get("resistors", []):
        items[resistor["name"]] = _resistor_item(layout, resistor)
    if described.get("capacitors"):
        items[MIM_ARRAY] = _mim_item(layout, described["capacitors"])
    drawn = {} if drawn is None else drawn
    for instance in described.get("instances", []):
        items[instance["name"]] = _instance_item(layout, instance, root, drawn)
    return items


def _place(top, items, rows):
    """Rows of items, left-aligned, with a routing channel between rows. Returns each item's placement.

    Every item moves by whole tracks, so that its pins stay on the router's grid.
    """
    unknown = {name for names in rows for name in names} - set(items)
    if unknown:
        raise ValueError(f"floorplan names {', '.join(sorted(unknown))}, which the circuit description lacks")
    placed = {}
    y = 0
    for names in rows:
        x = 0
        height = 0
        bottom = min(items[name].cell.bbox().bottom for name in names)
        for name in names:
            box = items[name].cell.bbox()
            shift = db.Trans(devices.track_above(x - box.left), devices.track_above(y - bottom))
            top.insert(db.CellInstArray(items[name].cell.cell_index(), shift))
            placed[name] = shift
            x = box.right + shift.disp.x + GAP
            height = max(height, box.top + shift.disp.y - y)
        y += height + CHANNEL
    missing = set(items) - set(placed)
    if missing:
        raise ValueError(f"floorplan leaves out {', '.join(sorted(missing))}")
    return placed


# 10 um, in dbu
SQUARE = 10000


def _squares(box):
    return [(i, j) for i in range(box.left // SQUARE, box.right // SQUARE + 1)
            for j in range(box.bottom // SQUARE, box.top // SQUARE + 1)]


def _obstacles(layout, top, pins, layer="met1", apart=()):
    """Every shape of the placed devices on a layer, with the net of the pin that it overlaps, or none. The cells
    in `apart`, drawn blocks, are left out."""
    found = []
    shapes = top.begin_shapes_rec(layout.layer(*ROUTED[layer]))
    if apart:
        shapes.unselect_cells([cell.cell_index() for cell in apart])
    region = db.Region(shapes).merged()
    # pins by the squares of a coarse grid that their boxes touch, so that each shape tests only its neighbours
    squares = {}
    for net, pin in pins:
        for key in _squares(pin.bbox()):
            squares.setdefault(key, []).append((net, pin))
    for polygon in region.each():
        shape = db.Region(polygon)
        near = {id(pin): (net, pin) for key in _squares(polygon.bbox()) for net, pin in squares.get(key, ())}
        nets = {net for net, pin in near.values() if not (shape & db.Region(pin)).is_empty()}
        if len(nets) > 1:
            raise ValueError(f"{layer} at {polygon.bbox()} joins nets {', '.join(sorted(nets))} inside the devices")
        for part in shape.decompose_trapezoids_to_region().each():
            found.append((next(iter(nets), None), part.bbox()))
    return found


def _label(layout, top, net, layer, box):
    pin, label = (rules.MET2_PIN, rules.MET2_LABEL) if layer == "met2" else (rules.MET1_PIN, rules.MET1_LABEL)
    top.shapes(layout.layer(*pin)).insert(box)
    top.shapes(layout.layer(*label)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


def _on_tracks(router, name, pins):
    # a drawn block's tracks lie on whole pitches of its origin, and _place moves it by whole tracks
    for net, layer, box in pins:
        centre = box.center()
        if (centre.x not in router.grid.xs) if layer == "met2" else (centre.y not in router.grid.ys):
            raise ValueError(f"{name}: port piece of {net} at {box} lies off the tracks")


def draw_into(layout, described, plan=None, root=".", drawn=None):
    """Draw a block as a new cell of `layout`, with every instance of another block as a child cell."""
    cell = described["cell"]
    plan = plan or floorplans.load(cell)
    if layout.has_cell(cell):
        raise ValueError(f"the layout already holds a cell named {cell}")
    top = layout.create_cell(cell)

    items = _items(layout, described, root, drawn)
    placed = _place(top, items, plan.rows)
    pins = [(net, layer, box.transformed(placed[name]))
            for name, item in items.items() for net, layer, box in item.pins]
    blocks = {name: item for name, item in items.items() if item.obstacles is not None}

    # the router's tracks lie half a pitch inside its area
    outline = top.bbox().enlarged(MARGIN, MARGIN)
    half = devices.TRACK // 2
    left = devices.track_above(outline.left - half) - devices.TRACK - half
    bottom = devices.track_above(outline.bottom - half) - devices.TRACK - half
    area = db.Box(left, bottom, outline.right, outline.top)
    router = route.Router(area, pitch=devices.TRACK)
    for name, item in blocks.items():
        _on_tracks(router, name, [(net, layer, box.transformed(placed[name])) for net, layer, box in item.pins])
        for net, layer, box in item.obstacles:
            router.block(layer, box.transformed(placed[name]), net)
    apart = [item.cell for item in blocks.values()]
    for layer in ROUTED:
        device_pins = [(net, box.transformed(placed[name])) for name, item in items.items() if name not in blocks
                       for net, on, box in item.pins if on == layer]
        for net, box in _obstacles(layout, top, device_pins, layer, apart):
            router.block(layer, box, net)
    for net in sorted({net for net, _, _ in pins} | set(plan.ports)):
        router.add_net(net, [(layer, box) for name, layer, box in pins if name == net], port=plan.ports.get(net))
    routed = router.route()
    router.draw(layout, top, routed)
    ports = router.ports()
    for net, (layer, box) in sorted(ports.items()):
        _label(layout, top, net, layer, box)
    # every inner net is named in the top cell too, on one of its wires, so that an extraction that cannot be
    # matched to the schematic (a layout fault) still names the nets that the benches probe
    for net, shapes in sorted(routed.items()):
        wires = [(layer, box) for layer, box in shapes if layer in ("met1", "met2")]
        if net not in ports and wires:
            layer, box = wires[0]
            label = rules.MET2_LABEL if layer == "met2" else rules.MET1_LABEL
            top.shapes(layout.layer(*label)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
    return Drawn(top, ports)


def draw(described, plan=None, root="."):
    layout = db.Layout()
    layout.dbu = rules.DBU
    draw_into(layout, described, plan, root)
    return layout


def write(cell, root="."):
    layout = draw(circuits.load(cell, root), root=root)
    path = Path(root, "build", "gds", f"{cell}.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
