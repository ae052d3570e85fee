"""Jinja2 rendering of the views. Every environment is strict, so a missing key raises."""

from itertools import groupby
from pathlib import Path

import jinja2

from .geometry import microns

TEMPLATES = Path(__file__).parent / "templates"


def environment(folder=TEMPLATES) -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, autoescape=False)
    env.filters["um"] = lambda value_nm: f"{value_nm / 1000:.4f}".rstrip("0").rstrip(".")
    env.filters["um3"] = microns
    return env


def render(template: str, env: jinja2.Environment | None = None, **values) -> str:
    return (env or environment()).get_template(template).render(**values)


def _split(instances):
    """Devices, and dummies with all four terminals on one net, which every LVS drops."""
    shorted = [i for i in instances if len({i.drain, i.gate, i.source, i.bulk}) == 1]
    return [i for i in instances if i not in shorted], shorted


def spice(array) -> str:
    devices, shorted = _split(array.instances)
    return render("subckt.spice.j2", cell=array.cell, devices=devices, shorted=shorted)


def cdl(array) -> str:
    devices, _ = _split(array.instances)
    return render("subckt.cdl.j2", cell=array.cell, devices=devices)


def composite_spice(cell) -> str:
    return render("composite.spice.j2", cell=cell)


def composite_cdl(cell) -> str:
    return render("composite.cdl.j2", cell=cell)


def magic(array, script: str, gds: str) -> str:
    painted = [(layer, list(rects)) for layer, rects in groupby(array.layout.painted(), key=lambda r: r.layer)]
    return render("layout.tcl.j2", cell=array.cell, painted=painted, labels=array.layout.labels,
                  script=script, gds=gds)
