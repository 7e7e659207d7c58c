"""Rendering the opamp schematic netlist from the sizes file."""

from pathlib import Path

import jinja2

from . import sizes

TEMPLATES = Path(__file__).parent / "templates"


def um(value):
    return f"{value:g}u"


def ff(value):
    return f"{value:.4g}f"


LOADERS = {"opamp1": sizes.load, "integrator1": sizes.load_network}


def render(sizes_path, cell="opamp1"):
    table = LOADERS[cell](sizes_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(source=Path(sizes_path).as_posix(), um=um, ff=ff, **table)


def write(sizes_path, out_path, cell="opamp1"):
    text = render(sizes_path, cell)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
