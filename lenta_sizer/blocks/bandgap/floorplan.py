"""Floorplan of the core's 3x3 HBT array, in nm."""

import dataclasses

from ... import sizes as sizing
from . import devices, table

# npn13G2 PCell outline about its first emitter, checked against the kit by the layout generator.
# Units in a row share their substrate rings, so the pitch is the outline less one ring.
RING = 500
LEFT = 3150
RIGHT = 3150
BELOW = 3130
ABOVE = 3580
EMITTER_PITCH = 1850
ROW_PITCH = BELOW + ABOVE - RING
GRID = 5


class DrawError(ValueError):
    pass


def slot(emitters):
    return LEFT + RIGHT + EMITTER_PITCH * (emitters - 1)


def pitch(emitters):
    return slot(emitters) - RING


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    device: str
    emitters: int
    row: int
    x: int
    y: int

    @property
    def emitter_centre(self):
        return self.x + EMITTER_PITCH * (self.emitters - 1) // 2, self.y


@dataclasses.dataclass
class Floorplan:
    units: list
    rows: list
    width: int
    height: int
    ratio: float

    def of(self, device):
        return [unit for unit in self.units if unit.device == device]

    def centroid(self, device):
        """Mean emitter position, each emitter counted once."""
        points = [(unit.emitter_centre, unit.emitters) for unit in self.of(device)]
        total = sum(weight for _, weight in points)
        return (sum(x * weight for (x, _), weight in points) / total,
                sum(y * weight for (_, y), weight in points) / total)


@dataclasses.dataclass
class Cluster:
    device: str
    emitters: int
    rows: int
    columns: int

    def padded(self, rows, dummy, where):
        """Rows of (device, emitters), centred in a band of this many rows with dummies."""
        spare = rows - self.rows
        if spare % 2:
            raise DrawError(f"{where}: a cluster of {self.rows} rows can't be centred in a band of {rows} rows")
        filler = [[(dummy, self.emitters)] * self.columns] * (spare // 2)
        return filler + [[(self.device, self.emitters)] * self.columns] * self.rows + filler


def core(found_sizes, found_table=None, where="sizes"):
    found_table = found_table or table()
    roles = {device["cluster"]: device for device in devices(found_table, "bandgap_core")}
    centre, ring, dummy = roles["centre"], roles["ring"], roles["dummy"]

    # COUNTS
    centre_units = sizing.count(found_sizes, centre["units"], where)
    ring_units = sizing.count(found_sizes, ring["units"], where)
    centre_emitters = sizing.count(found_sizes, centre["emitters"], where, most=10)
    ring_emitters = sizing.count(found_sizes, ring["emitters"], where, most=10)
    centre_shape = sizing.shape(found_sizes, "core.t1_cluster", where)
    side_shape = sizing.shape(found_sizes, "core.side_cluster", where)
    end_shape = sizing.shape(found_sizes, "core.end_cluster", where)

    if centre_shape[0] * centre_shape[1] != centre_units:
        raise DrawError(f"{where}: {centre['units']} = {centre_units} can't be drawn, "
                        f"since core.t1_cluster {list(centre_shape)} holds {centre_shape[0] * centre_shape[1]} units")
    if ring_units % 8:
        raise DrawError(f"{where}: {ring['units']} = {ring_units} can't be drawn, "
                        "since the eight clusters around T1 need a multiple of 8")
    each = ring_units // 8
    for key, found in (("core.side_cluster", side_shape), ("core.end_cluster", end_shape)):
        if found[0] * found[1] != each:
            raise DrawError(f"{where}: {ring['units']} = {ring_units} can't be drawn, "
                            f"since {key} {list(found)} holds {found[0] * found[1]} units and each cluster needs {each}")

    # ROWS
    middle = [Cluster(ring["name"], ring_emitters, *side_shape), Cluster(centre["name"], centre_emitters, *centre_shape),
              Cluster(ring["name"], ring_emitters, *side_shape)]
    outer = [Cluster(ring["name"], ring_emitters, *end_shape)] * 3
    rows = []
    for band, name in ((outer, "end band"), (middle, "middle band"), (outer, "end band")):
        height = max(cluster.rows for cluster in band)
        columns = [cluster.padded(height, dummy["name"], f"{where}: {name}") for cluster in band]
        for index in range(height):
            rows.append([(dummy["name"], 1)] + [slot for part in columns for slot in part[index]] + [(dummy["name"], 1)])
    rows = [[(dummy["name"], emitters) for _, emitters in rows[0]]] + rows + [[(dummy["name"], emitters) for _, emitters in rows[-1]]]

    # PLACEMENT
    # Every row is centred, which keeps the array symmetric in both axes
    widths = [sum(pitch(emitters) for _, emitters in row) + RING for row in rows]
    width = max(widths)
    units, numbers, placed = [], {}, []
    for index, (row, row_width) in enumerate(zip(rows, widths)):
        edge = (width - row_width) // 2
        if (width - row_width) % (2 * GRID):
            raise DrawError(f"{where}: row {index} can't be centred on the {GRID} nm grid")
        y = index * ROW_PITCH + BELOW
        placed.append({"index": index, "y": y, "left": edge, "right": edge + row_width, "devices": sorted({device for device, _ in row})})
        for device, emitters in row:
            numbers[device] = numbers.get(device, 0) + 1
            units.append(Unit(f"{device}_{numbers[device]}", device, emitters, index, edge + LEFT, y))
            edge += pitch(emitters)
    ratio = ring_units * ring_emitters / (centre_units * centre_emitters)
    return Floorplan(units, placed, width, len(rows) * ROW_PITCH + RING, ratio)
