from pathlib import Path

import jinja2

from . import circuit as circuits
from .layout.devices import device_diffusion

TEMPLATES = Path(__file__).parent / "templates"


# a cell of kit devices only, without a template of its own
FLAT = "flat.spice.j2"


def render(circuit):
    """A cell's netlist; each finger carries the drain and source area and perimeter that the layout draws."""
    grouped = {name for group in circuit.get("groups", []) for name in group["members"].values()}
    circuit = {**circuit, "devices": [{**device, "diffusion": [
        {"ad": round(ad, 4), "as": round(source, 4), "pd": round(pd, 4), "ps": round(ps, 4)}
        for ad, source, pd, ps in device_diffusion(device, device["name"] in grouped)]}
        for device in circuit["devices"]]}
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    own = f"{circuit['cell']}.spice.j2"
    return environment.get_template(own if (TEMPLATES / own).exists() else FLAT).render(**circuit)


def cells(cell, root="."):
    """The netlists of a cell and of every cell that it instantiates, the instantiated ones first."""
    circuit = circuits.load(cell, root)
    text = ""
    for name in dict.fromkeys(instance["cell"] for instance in circuit.get("instances", [])):
        text += cells(name, root)
    return text + render(circuit)


def write(cell, root="."):
    text = cells(cell, root)
    path = Path(root, "build", "netlists", f"{cell}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
