import functools
import math

import numpy as np

from . import lookup
from .layout.devices import diffusion

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
# a device that carries less than this may sit outside the tables' VDS and VSB, and is taken at their edge
OFF_CURRENT = 1e-9


class PointError(Exception):
    pass


def bisect(function, low, high, what, steps=50):
    """The root of an increasing function between low and high, where the function is left evaluated."""
    if function(low) > 0 or function(high) < 0:
        raise PointError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    root = (low + high) / 2
    function(root)
    return root


def flatten(circuit, cells):
    """The devices of a circuit description with those of its instances, named INSTANCE.DEVICE.

    cells maps a cell name to its own description; an instance's inner nets are named INSTANCE.NET.
    """
    found = [dict(device) for device in circuit["devices"]]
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

    def terminals(self, name):
        """|VGS|, |VDS| and VSB of a device at the present node voltages."""
        device = self.devices[name]
        v = {key: self.voltages[net] for key, net in device["nets"].items()}
        sign = 1 if device["type"] == N else -1
        return sign * (v["g"] - v["s"]), sign * (v["d"] - v["s"]), sign * (v["s"] - v["b"])

    def _inside(self, name, vds, vsb):
        table = self.tables[self.devices[name]["type"]]
        inside = (min(max(vds, table.vds[0]), table.vds[-1]), min(max(vsb, table.vsb[0]), table.vsb[-1]))
        return round(inside[0], 4), round(inside[1], 4)

    @functools.lru_cache(maxsize=None)
    def _curve(self, kind, length, vds, vsb):
        grid, current = self.tables[kind].current_curve(length, vds, vsb)
        return grid, np.maximum.accumulate(np.log(np.maximum(current, lookup.FLOOR)))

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
        if not (table.vds[0] - 1e-9 <= vds <= table.vds[-1] + 1e-9 and table.vsb[0] - 1e-9 <= vsb
                <= table.vsb[-1] + 1e-9):
            self.outside[name] = (vds, vsb, current)
        else:
            self.outside.pop(name, None)

    def current(self, name, vgs=None, vds=None, vsb=None):
        """Drain current (A) at the present node voltages, or at the terminal voltages given."""
        present = self.terminals(name)
        vgs, vds, vsb = (value if value is not None else default for value, default in zip((vgs, vds, vsb), present))
        current = math.exp(self._logarithm(name, vgs, vds, vsb)) * self.devices[name]["w"]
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
        least = self.tables[self.devices[name]["type"]].vds[0]
        if self.current(name, vds=largest) < current:
            return None
        at_least = self.current(name, vds=least)
        if at_least >= current:
            return least * current / at_least
        return bisect(lambda x: self.current(name, vds=x) - current, least, largest, f"{name} drain voltage")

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
        width = device["w"]
        junction = lookup.junction(table, *inside)
        drain_area, source_area, drain_perimeter, source_perimeter = (
            sum(values) for values in zip(*diffusion(width, device["l"], device["fingers"])))
        return {"current": current, "vgs": vgs, "vds": vds, "vsb": vsb,
                "gm": found["gm"] * width, "gds": found["gds"] * width, "gmb": found["gmb_gm"] * found["gm"] * width,
                "cgs": found["cgs"] * width, "cgd": found["cgd"] * width, "cgb": found["cgb"] * width,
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
