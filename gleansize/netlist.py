from pathlib import Path

import jinja2

from . import circuit as circuits

TEMPLATES = Path(__file__).parent / "templates"


def render(circuit):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(f"{circuit['cell']}.spice.j2").render(**circuit)


def write(cell, root="."):
    circuit = circuits.load(cell, root)
    path = Path(root, "build", "netlists", f"{cell}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(circuit))
    return path
