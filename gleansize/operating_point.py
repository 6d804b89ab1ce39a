import math

import numpy as np

from . import lookup
from .layout.devices import device_diffusion

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
# a device that carries less than this, about 1 % of a bias unit, may sit outside the tables' VDS and VSB, and is
# taken at their edge
OFF_CURRENT = 1e-8


class PointError(Exception):
    pass


def bisect(function, low, high, what, tolerance=1e-7, steps=100):
    """The root of an increasing function between low and high, where the function is left evaluated.

    The bracket narrows by regula falsi with the Illinois step, which halves the weight of an end that
    stays, so that a curved function still closes in a few steps.
    """
    at_low, at_high = function(low), function(high)
    if at_low > 0 or at_high < 0:
        raise PointError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(steps):
        if high - low < tolerance or at_low == at_high:
            break
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        middle = min(max(middle, low + tolerance / 4), high - tolerance / 4)
        value = function(middle)
        if value < 0:
            low, at_low = middle, value
            if side == -1:
                at_high /= 2
            side = -1
        else:
            high, at_high = middle, value
            if side == 1:
                at_low /= 2
            side = 1
    root = (low + high) / 2 if high - low < tolerance else (low if -at_low < at_high else high)
    function(root)
    return root


def flatten(circuit, cells):
    """The devices of a circuit description with those of its instances, named INSTANCE.DEVICE.

    cells maps a cell name to its own description; an instance's inner nets are named INSTANCE.NET.
    """
    grouped = {name for group in circuit.get("groups", []) for name in group["members"].values()}
    found = [{**device, "grouped": device["name"] in grouped} for device in circuit["devices"]]
    for instance in circuit.get("instances", []):
        inner = cells[instance["cell"]]
        ports = dict(zip(inner["ports"], instance["nets"]))
        for device in flatten(inner, cells):
            nets = {key: ports.get(net, f"{instance['name']}.{net}") for key, net in device["nets"].items()}
            found.append({**device, "name": f"{instance['name']}.{device['name']}", "nets": nets})
    return found


class Point:
    """Node voltages of a flat device list, and each device's current and facts from the tables at them."""

    def __init__(self, devices, tables, voltages):
        self.devices = {device["name"]: device for device in devices}
        self.tables = tables
        self.voltages = dict(voltages)
        self.outside = {}
        self._curves = {}

    def terminals(self, name):
        """|VGS|, |VDS| and VSB of a device at the present node voltages."""
        device = self.devices[name]
        v = {key: self.voltages[net] for key, net in device["nets"].items()}
        sign = 1 if device["type"] == N else -1
        return sign * (v["g"] - v["s"]), sign * (v["d"] - v["s"]), sign * (v["s"] - v["b"])

    def _inside(self, name, vds, vsb):
        table = self.tables[self.devices[name]["type"]]
        vds = min(max(vds, table.vds[0]), table.vds[-1])
        vsb = min(max(vsb, table.vsb[0]), table.vsb[-1])
        # curves are kept for rounded biases; a device in deep triode needs the finer step
        return round(vds, 4 if vds >= 0.01 else 6), round(vsb, 4)

    def _curve(self, kind, length, vds, vsb):
        key = (kind, length, vds, vsb)
        if key not in self._curves:
            grid, current = self.tables[kind].current_curve(length, vds, vsb)
            self._curves[key] = grid, np.maximum.accumulate(np.log(np.maximum(current, lookup.FLOOR)))
        return self._curves[key]

    def _logarithm(self, name, vgs, vds, vsb):
        device = self.devices[name]
        grid, logarithm = self._curve(device["type"], device["l"], *self._inside(name, vds, vsb))
        if vgs < grid[0]:
            # below the table's first VGS the current falls on with the slope of its first step
            slope = (logarithm[1] - logarithm[0]) / (grid[1] - grid[0])
            return logarithm[0] + slope * (vgs - grid[0])
        return float(np.interp(vgs, grid, logarithm))

    def _note(self, name, vds, vsb, current):
        table = self.tables[self.devices[name]["type"]]
        # under the least VDS the current is taken in proportion to VDS, so only VDS past the top is outside
        if not (-1e-9 <= vds <= table.vds[-1] + 1e-9 and table.vsb[0] - 1e-9 <= vsb <= table.vsb[-1] + 1e-9):
            self.outside[name] = (vds, vsb, current)
        else:
            self.outside.pop(name, None)

    def current(self, name, vgs=None, vds=None, vsb=None):
        """Drain current (A) at the present node voltages, or at the terminal voltages given."""
        present = self.terminals(name)
        vgs, vds, vsb = (value if value is not None else default for value, default in zip((vgs, vds, vsb), present))
        current = math.exp(self._logarithm(name, vgs, vds, vsb)) * self.devices[name]["w"]
        least = self.tables[self.devices[name]["type"]].vds[0]
        if 0 <= vds < least:
            # in deep triode, under the table's least VDS, the current falls in proportion to VDS
            current *= vds / least
        self._note(name, vds, vsb, current)
        return current

    def vgs(self, name, current, vds, vsb=0.0):
        """|VGS| that gives the current (A) at |VDS| and VSB; vds None is a diode, VDS = VGS."""
        device = self.devices[name]
        target = math.log(max(current / device["w"], lookup.FLOOR))
        if vds is None:
            excess = lambda x: self._logarithm(name, x, x, vsb) - target
            # a diode that carries less than its leakage at zero bias stays at zero
            found = 0.0 if excess(0.0) >= 0 else bisect(excess, 0.0, 1.5, f"{name} as a diode")
        else:
            grid, logarithm = self._curve(device["type"], device["l"], *self._inside(name, vds, vsb))
            if target < logarithm[0]:
                slope = (logarithm[1] - logarithm[0]) / (grid[1] - grid[0])
                found = grid[0] + (target - logarithm[0]) / slope
            else:
                found = float(np.interp(target, logarithm, grid))
        self._note(name, found if vds is None else vds, vsb, current)
        return found

    def vds(self, name, current, largest):
        """|VDS| up to largest at which the device carries the current at its present VGS and VSB, or None.

        Under the table's least VDS the current is taken to fall in proportion to VDS, as in deep triode.
        """
        points = self.tables[self.devices[name]["type"]].vds
        least = points[0]
        if self.current(name, vds=largest) < current:
            return None
        at_least = self.current(name, vds=least)
        if at_least >= current:
            return least * current / at_least
        # the current rises with VDS, so it is inverted between the table's own VDS points below largest
        grid = [x for x in points if x < largest] + [largest]
        logarithm = np.maximum.accumulate([math.log(self.current(name, vds=x)) for x in grid])
        found = float(np.interp(math.log(current), logarithm, grid))
        self.current(name, vds=found)
        return found

    def diode(self, name, current, source_voltage, vsb=0.0):
        """The gate of a diode-connected device whose source sits at source_voltage."""
        sign = 1 if self.devices[name]["type"] == N else -1
        return source_voltage + sign * self.vgs(name, current, None, vsb)

    def facts(self, name):
        """Current, small-signal facts in S and F and the region of a device at the present node voltages.

        cdb and csb hold only what the model gives a finger without drain and source geometry;
        cdb_diffusion and csb_diffusion add the junctions of each finger's drawn diffusion.
        """
        device = self.devices[name]
        vgs, vds, vsb = self.terminals(name)
        current = self.current(name)
        table = self.tables[device["type"]]
        inside = self._inside(name, vds, vsb)
        found = lookup.at_vgs(table, device["l"], inside[0], inside[1], min(max(vgs, table.vgs[0]), table.vgs[-1]))
        tabled = found["density"] / device["l"] * device["w"]
        if vds < table.vds[0]:
            # in deep triode the channel is a conductance of ID over VDS, and gm falls with the current
            found = {**found, "gm": found["gm"] * current / tabled, "gds": current / max(vds, 1e-6) / device["w"]}
        elif vgs < table.vgs[0]:
            # below the table's VGS the conductances follow the current, as gm/ID and gds/ID hold there
            found = {**found, "gm": found["gm"] * current / tabled, "gds": found["gds"] * current / tabled}
        width = device["w"]
        junction = lookup.junction(table, *inside)
        drain_area, source_area, drain_perimeter, source_perimeter = (
            sum(values) for values in zip(*device_diffusion(device, device.get("grouped", False))))
        return {"current": current, "vgs": vgs, "vds": vds, "vsb": vsb,
                "gm": found["gm"] * width, "gds": found["gds"] * width, "gmb": found["gmb_gm"] * found["gm"] * width,
                "cgg": found["cgg"] * width, "cgs": found["cgs"] * width, "cgd": found["cgd"] * width,
                "cgb": found["cgb"] * width,
                "cdb": found["cdb"] * width, "csb": found["csb"] * width,
                "cdb_diffusion": (junction["junction_area_drain"] * drain_area
                                  + junction["junction_perimeter_drain"] * (drain_perimeter - width)),
                "csb_diffusion": (junction["junction_area_source"] * source_area
                                  + junction["junction_perimeter_source"] * (source_perimeter - width)),
                "vdsat": found["vdsat"], "region": "saturation" if vds >= found["vdsat"] else "triode"}

    def refuse_outside(self, where):
        """Refuse a conducting device that was last looked up outside the tables."""
        for name, (vds, vsb, current) in self.outside.items():
            if current > OFF_CURRENT:
                raise PointError(f"{name} at {where} carries {current * 1e6:.3g} uA at |VDS| {vds:.3f} V and VSB "
                                 f"{vsb:.3f} V, outside the tables")
