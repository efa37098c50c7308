"""The bandgap reference."""

import tomllib
from pathlib import Path

HERE = Path(__file__).parent
TABLE = HERE / "block.toml"
TEMPLATES = HERE / "templates"


class TableError(ValueError):
    pass


def table(path=TABLE):
    with open(path, "rb") as stream:
        found = tomllib.load(stream)
    known = variant_numbers(found)
    for device in found["device"]:
        if len(device["nets"]) != len(device["terminals"]):
            raise TableError(f"{path}: {device['name']} has {len(device['nets'])} nets for {len(device['terminals'])} terminals")
        listed = device.get("variants", known)
        if not isinstance(listed, list) or not listed or not set(listed) <= set(known):
            raise TableError(f"{path}: {device['name']} has variants = {listed!r}; the variants are {known}")
    for cell in found["cell"]:
        for number in known:
            names = [device["name"] for device in devices(found, cell, number)]
            if twice := sorted({name for name in names if names.count(name) > 1}):
                raise TableError(f"{path}: variant {number} of {cell} holds {', '.join(twice)} twice")
    return found


def variant_numbers(found):
    """The amplifier variants of the table, as whole numbers."""
    if not found.get("variant"):
        raise TableError("the block table names no [variant]")
    try:
        return sorted(int(key) for key in found["variant"])
    except ValueError:
        raise TableError(f"the variants {sorted(found['variant'])} are not all whole numbers") from None


def devices(found, cell, variant=None):
    """The devices of a cell; a device that lists variants only in those."""
    picked = []
    for device in found["device"]:
        if device["cell"] != cell:
            continue
        if "variants" in device:
            if variant is None:
                raise TableError(f"{device['name']} of {cell} is drawn only in some variants, and no variant was given")
            if variant not in device["variants"]:
                continue
        picked.append(device)
    return picked
