import klayout.db as db

from gleansize.layout import devices, rules

PAD = 320
SPACE = 140


def new_layout():
    layout = db.Layout()
    layout.dbu = rules.DBU
    return layout


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def extract(cell):
    """Nets of a cell from diffusion up to met1, as KLayout's netlist extractor joins them."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {spec: l2n.make_layer(layout.layer(*spec), str(spec)) for spec in
              (rules.DIFF, rules.TAP, rules.POLY, rules.LICON, rules.LI, rules.MCON, rules.MET1)}
    source_drain = layers[rules.DIFF] - layers[rules.POLY]
    l2n.register(source_drain, "sd")
    chain = (
        (source_drain, layers[rules.LICON]),
        (layers[rules.TAP], layers[rules.LICON]),
        (layers[rules.POLY], layers[rules.LICON]),
        (layers[rules.LICON], layers[rules.LI]),
        (layers[rules.LI], layers[rules.MCON]),
        (layers[rules.MCON], layers[rules.MET1]),
    )
    for lower, upper in chain:
        l2n.connect(lower)
        l2n.connect(upper)
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return {"met1": layers[rules.MET1], "sd": source_drain, "poly": layers[rules.POLY]}, l2n


def pad_spot(pin, others):
    """A via1 pad on a track crossing inside the pin and clear of other nets' met1, or None."""
    half = PAD // 2
    first_x = -(-(pin.left + half) // devices.TRACK) * devices.TRACK
    first_y = -(-(pin.bottom + half) // devices.TRACK) * devices.TRACK
    for x in range(first_x, pin.right - half + 1, devices.TRACK):
        for y in range(first_y, pin.top - half + 1, devices.TRACK):
            pad = db.Box(x - half, y - half, x + half, y + half)
            if (others & db.Region(pad.enlarged(SPACE - 1, SPACE - 1))).is_empty():
                return pad
    return None
