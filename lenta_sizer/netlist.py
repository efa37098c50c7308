"""Netlists rendered from a device table and a floorplan."""

import jinja2

from .blocks import bandgap
from .blocks.bandgap import floorplan as plans


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(bandgap.TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def bandgap_core(found_sizes, sizes_path, found_table=None):
    found_table = found_table or bandgap.table()
    plan = plans.core(found_sizes, found_table, str(sizes_path))
    found = bandgap.devices(found_table, "bandgap_core")
    groups = [device | {"units": plan.of(device["name"])} for device in found if device["type"] == "npn13G2"]
    drawn_only = [device for device in found if device["type"] != "npn13G2"]
    cell = found_table["cell"]["bandgap_core"]
    return environment().get_template("bandgap_core.spice.j2").render(
        cell="bandgap_core", about=cell["about"], ports=cell["ports"], groups=groups, drawn_only=drawn_only, ratio=plan.ratio, sizes_path=sizes_path)
