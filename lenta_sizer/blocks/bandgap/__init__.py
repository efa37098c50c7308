"""The bandgap reference."""

import tomllib
from pathlib import Path

HERE = Path(__file__).parent
TABLE = HERE / "block.toml"
TEMPLATES = HERE / "templates"


def table(path=TABLE):
    with open(path, "rb") as stream:
        found = tomllib.load(stream)
    for device in found["device"]:
        if len(device["nets"]) != len(device["terminals"]):
            raise ValueError(f"{path}: {device['name']} has {len(device['nets'])} nets for {len(device['terminals'])} terminals")
    return found


def devices(found, cell):
    return [device for device in found["device"] if device["cell"] == cell]
