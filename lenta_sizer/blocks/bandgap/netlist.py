"""Netlists of the bandgap, rendered from the device table, the sizes and the floorplan."""

import dataclasses
import re

import jinja2

from ... import sizes as sizing
from . import TEMPLATES, TableError, devices, table, variant_numbers
from . import floorplan as plans
from . import resistors

CELLS = ("bandgap_core", "bandgap")


@dataclasses.dataclass(frozen=True)
class Instance:
    device: str
    name: str
    nets: tuple
    type: str
    parameters: tuple  # (name, text) pairs

    def line(self):
        return " ".join([f"X{self.name}", *self.nets, self.type, *(f"{key}={value}" for key, value in self.parameters)])


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(cell, found_sizes, sizes_path, found_table=None):
    if cell == "bandgap_core":
        return bandgap_core(found_sizes, sizes_path, found_table)
    if cell == "bandgap":
        return bandgap(found_sizes, sizes_path, found_table)
    raise TableError(f"there is no cell {cell!r}; the cells are {', '.join(CELLS)}")


def bandgap_core(found_sizes, sizes_path, found_table=None):
    found_table = found_table or table()
    plan = plans.core(found_sizes, found_table, str(sizes_path))
    found = devices(found_table, "bandgap_core")
    groups = [device | {"units": plan.of(device["name"])} for device in found if device["type"] == "npn13G2"]
    drawn_only = [device for device in found if device["type"] != "npn13G2"]
    cell = found_table["cell"]["bandgap_core"]
    return environment().get_template("bandgap_core.spice.j2").render(
        cell="bandgap_core", about=cell["about"], ports=cell["ports"], groups=groups, drawn_only=drawn_only, ratio=plan.ratio, sizes_path=sizes_path)


def variant(found_sizes, found_table=None, where="sizes"):
    """The amplifier variant that the sizes name."""
    known = variant_numbers(found_table or table())
    return sizing.count(found_sizes, "amplifier.variant", where, least=known[0], most=known[-1])


def units(device, found_sizes, where):
    """The unit count of a device: a number, a key of the sizes or a key less a whole number. Only a device that
    names its absent nets may have none."""
    found = device["units"]
    least = 0 if device.get("absent") else 1
    if isinstance(found, int) and not isinstance(found, bool):
        count = found
    elif isinstance(found, str) and (match := re.fullmatch(r"\s*([\w.]+)\s*(?:-\s*(\d+))?\s*", found)):
        count = sizing.count(found_sizes, match.group(1), where, least=0) - int(match.group(2) or 0)
    else:
        raise TableError(f"block table: {device['name']} has units = {found!r}, which is no count")
    if count < least:
        raise TableError(f"{where}: {device['name']} would have {count} units")
    return count


def absent_nets(found_sizes, found_table, number, where):
    """{net: (the net that it is tied to, the device that has no unit)} of the bandgap, such as e2 on gnd with no
    segment of R5."""
    tied = {}
    for device in devices(found_table, "bandgap", number):
        if units(device, found_sizes, where) == 0:
            tied.update({net: (other, device["name"]) for net, other in device["absent"].items()})
    return tied


def length(value, found_sizes, where):
    """A size in um, given as a number or a key of the sizes."""
    if isinstance(value, str):
        value = sizing.value(found_sizes, value, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise sizing.SizesError(f"{where}: a size of {value!r} is not a length above 0")
    return value


def symbol(key):
    """The .param name under which a size of the sizes file is rendered, for a netlist whose sizes change by alterparam."""
    return "size_" + key.replace(".", "_")


def instances(found_sizes, found_table=None, where="sizes", symbols=()):
    """Every instance of the cell bandgap in the variant of the sizes, unit by unit, in table order. A size whose key
    is in symbols is rendered as its .param, {size_...}."""
    found_table = found_table or table()
    number = variant(found_sizes, found_table, where)
    resistors.split(found_sizes, where)
    tied = absent_nets(found_sizes, found_table, number, where)
    found = []
    for device in devices(found_table, "bandgap", number):
        count = units(device, found_sizes, where)
        parameters = []
        for key, value in device.get("size", {}).items():
            if key == "Nx":
                parameters.append((key, f"{value:d}"))
            elif value in symbols:
                parameters.append((key, f"{{{symbol(value)}}}"))
            else:
                parameters.append((key, f"{length(value, found_sizes, where):.6g}u"))
        for index in range(count):
            nets = list(device["nets"])
            if device.get("series"):
                inner = device["name"].lower()
                nets[0] = nets[0] if index == 0 else f"{inner}_{index}"
                nets[1] = nets[1] if index == count - 1 else f"{inner}_{index + 1}"
            name = device["name"] if count == 1 and isinstance(device["units"], int) else f"{device['name']}_{index + 1}"
            found.append(Instance(device["name"], name, tuple(tied.get(net, (net,))[0] for net in nets), device["type"], tuple(parameters)))
    return found


def bandgap(found_sizes, sizes_path, found_table=None, symbols=()):
    found_table = found_table or table()
    cell = found_table["cell"]["bandgap"]
    number = variant(found_sizes, found_table, str(sizes_path))
    listed = instances(found_sizes, found_table, str(sizes_path), symbols)
    groups = []
    tied = absent_nets(found_sizes, found_table, number, str(sizes_path))
    for device in devices(found_table, "bandgap", number):
        mine = [one for one in listed if one.device == device["name"]]
        if mine:
            groups.append({"device": device, "nets": [tied.get(net, (net,))[0] for net in device["nets"]], "instances": mine})
    about = f"{cell['about']}, variant {number} ({found_table['variant'][str(number)]})"
    return environment().get_template("bandgap.spice.j2").render(
        cell="bandgap", about=about, ports=cell["ports"], groups=groups, tied=tied, sizes_path=sizes_path)
