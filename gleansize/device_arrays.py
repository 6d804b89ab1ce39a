from pathlib import Path

import numpy as np

from . import array_model, characterise, lookup
from .layout.devices import device_diffusion

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"


class TopologyError(Exception):
    pass


def corners(root="."):
    """Process, temperature and passives of each corner of the specification."""
    return {c["name"]: (c["process"], c["temp"], c.get("res", "typical"))
            for c in characterise.read_corners(Path(root, characterise.CORNERS_FROM))}


def context(root="."):
    """What a prediction from the tables reads: the corners and, once asked for, the tables."""
    return {"root": root, "corners": corners(root), "tables": {}}


def tables(context, corner):
    """The NMOS and PMOS tables of a corner, loaded once into the context."""
    if corner not in context["tables"]:
        context["tables"][corner] = {device: lookup.load(device, corner, context["root"]) for device in (N, P)}
    return context["tables"][corner]


def stack(context):
    """Every corner's tables stacked for the array look-up, with each corner's positions of NMOS and PMOS."""
    if "stack" not in context:
        loaded = [tables(context, corner)[device] for corner in context["corners"] for device in (N, P)]
        context["stack"] = array_model.Stack(loaded).prepare()
        context["positions"] = {corner: (2 * k, 2 * k + 1) for k, corner in enumerate(context["corners"])}
    return context["stack"]


class Devices:
    """The flat devices of one topology for a set of designs: names, nets and, per design, W, L and diffusion."""

    def __init__(self, flats, stack, outside=()):
        first = flats[0]
        self.names = [device["name"] for device in first]
        self.list = first
        for flat in flats[1:]:
            if [(d["name"], d["type"], d["nets"]) for d in flat] != [(d["name"], d["type"], d["nets"]) for d in first]:
                raise TopologyError("the designs of one call differ in topology")
        self.index = {name: k for k, name in enumerate(self.names)}
        self.kind = np.array([0 if device["type"] == N else 1 for device in first])
        self.width = np.array([[device["w"] for device in flat] for flat in flats])
        # a device named in outside lies past the tables' L and is never looked up; it keeps the first L
        lengths = {length: stack.length_index(length)
                   for length in {device["l"] for flat in flats for device in flat if device["name"] not in outside}}
        self.length = np.array([[lengths[device["l"]] if device["name"] not in outside else 0 for device in flat]
                                for flat in flats])
        self.flats = flats

    def diffusion(self, names):
        """Drain area, source area, drain perimeter and source perimeter of each named device in each design."""
        found = np.zeros((len(self.flats), len(names), 4))
        for k, flat in enumerate(self.flats):
            for m, name in enumerate(names):
                device = flat[self.index[name]]
                found[k, m] = [sum(values) for values in zip(*device_diffusion(device, device.get("grouped", False)))]
        return found


class Model:
    """Each device's current at its terminals for every case of a call, from the stacked tables."""

    def __init__(self, stack, table, length, width):
        self.stack, self.table, self.length, self.width = stack, table, length, width

    def __call__(self, vgs, vds, vsb, active=None):
        if active is None:
            table, length, width = self.table, self.length, self.width
        else:
            table, length, width = self.table[active], self.length[active], self.width[active]
        shape = np.broadcast_shapes(vgs.shape, table.shape)
        return self.stack.current(np.broadcast_to(table, shape), np.broadcast_to(length, shape),
                                  width, vgs, vds, vsb)
