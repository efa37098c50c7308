"""Layout of bandgap_core."""

import klayout.db as db

from ... import kit
from . import devices, table
from . import floorplan as plans

# TRACKS
# Collectors reach up and bases down through Metal2 stubs, emitters take a via in their pad.
# (terminal, net): Metal3 track offset from the emitter row
TRACKS = {
    ("c", "c1"): 1500, ("c", "b"): 2500,
    ("e", "gnd"): -400, ("e", "e2"): 400,
    ("b", "a"): -1500, ("b", "c1"): -2500,
}
TRACK_WIDTH = 400
STUB_WIDTH = 300
ENCLOSURE = 50

# PCell pins on Metal1, relative to the first emitter
COLLECTOR_BOTTOM = (1010, 1020)  # Nx = 1, Nx > 1
BASE_BOTTOM = -1260
COLLECTOR_VIA_INSET = 40  # keeps the collector stub 0.23 um from the emitter pad
BASE_VIA_INSET = 10

# BUSES
BUS_ORDER = ["e2", "b", "c1", "a", "gnd"]
BUS_WIDTH = 1000
BUS_PITCH = 2000
BUS_GAP = 2000

# GUARD RING
RING_GAP = 2000
RING_WIDTH = 800
RING_PSD = 100
CONTACT = 160
CONTACT_PITCH = 360


def check_outline(layout, cell, emitters):
    """The floorplan's pitches hold only for the PCell outline that it assumes."""
    drawn = cell.bbox_per_layer(layout.layer(*kit.LAYERS["Activ"]))
    wanted = (-plans.LEFT, -plans.BELOW, plans.RIGHT + plans.EMITTER_PITCH * (emitters - 1), plans.ABOVE)
    if (drawn.left, drawn.bottom, drawn.right, drawn.top) != wanted:
        raise kit.KitError(f"npn13G2 with Nx={emitters} has its substrate ring at {drawn}, not at {wanted}: the floorplan's pitches do not hold")


def draw(found_sizes, sizes_path, found_table=None):
    """The layout of bandgap_core and its floorplan."""
    found_table = found_table or table()
    plan = plans.core(found_sizes, found_table, str(sizes_path))
    nets = {device["name"]: dict(zip(device["terminals"], device["nets"])) for device in devices(found_table, "bandgap_core")}
    layout = kit.new_layout()
    drawing = kit.Drawing(layout, "bandgap_core")

    # UNITS
    pcells = {}
    for emitters in sorted({unit.emitters for unit in plan.units}):
        pcells[emitters] = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
        if pcells[emitters] is None:
            raise kit.KitError("the SG13_dev library has no npn13G2 PCell")
        check_outline(layout, pcells[emitters], emitters)
    used = {}
    for unit in plan.units:
        drawing.place(pcells[unit.emitters], unit.x, unit.y, unit.name)
        terminals = nets[unit.device]
        if len(set(terminals[name] for name in "cbe")) == 1:
            used.setdefault(unit.row, set()).add(("e", terminals["e"]))
            tie_dummy(drawing, unit)
            continue
        for terminal in "cbe":
            key = (terminal, terminals[terminal])
            if key not in TRACKS:
                raise plans.DrawError(f"{unit.device} has {terminal} on {key[1]}, which has no track in the core layout")
            used.setdefault(unit.row, set()).add(key)
            connect(drawing, unit, terminal, TRACKS[key])

    # BUSES
    left = [-BUS_GAP - BUS_WIDTH // 2 - index * BUS_PITCH for index in range(len(BUS_ORDER))]
    reach = (left[-1] - BUS_WIDTH // 2, plan.width)
    ends = []
    for row in plan.rows:
        for terminal, net in sorted(used.get(row["index"], ())):
            if net not in BUS_ORDER:
                raise plans.DrawError(f"net {net} has no bus in the core layout")
            y = row["y"] + TRACKS[(terminal, net)]
            drawing.box("Metal3", reach[0], y - TRACK_WIDTH // 2, reach[1], y + TRACK_WIDTH // 2)
            drawing.via("Via3", left[BUS_ORDER.index(net)], y)
            ends.append(y)
    low, high = min(ends), max(ends)

    margin = RING_GAP + RING_WIDTH
    ring = (reach[0] - margin, min(0, low - TRACK_WIDTH) - margin, reach[1] + margin, max(plan.height, high + TRACK_WIDTH) + margin)
    for index, net in enumerate(BUS_ORDER):
        bottom, top = low - TRACK_WIDTH, high + TRACK_WIDTH
        if net == "gnd":
            bottom, top = ring[1], ring[3]
        drawing.box("Metal4", left[index] - BUS_WIDTH // 2, bottom, left[index] + BUS_WIDTH // 2, top)
        middle = (low + high) // 2
        drawing.label(net, left[index] - BUS_WIDTH // 2, middle - BUS_WIDTH // 2, left[index] + BUS_WIDTH // 2, middle + BUS_WIDTH // 2)

    # GUARD RING
    for device in devices(found_table, "bandgap_core"):
        if device["type"] != "ptap_ring":
            continue
        if device["nets"] != ["gnd"]:
            raise plans.DrawError(f"the guard ring {device['name']} must tie to gnd, not {device['nets']}")
        guard_ring(drawing, *ring)
        for y in (ring[1] + RING_WIDTH // 2, ring[3] - RING_WIDTH // 2):
            stack(drawing, left[BUS_ORDER.index("gnd")], y)
    return layout, plan


def collector_via(unit):
    """Lower edge of the Via1 on the collector strip."""
    return unit.y + COLLECTOR_BOTTOM[unit.emitters > 1] + COLLECTOR_VIA_INSET


def base_via(unit):
    return unit.y + BASE_BOTTOM + BASE_VIA_INSET


def connect(drawing, unit, terminal, offset):
    centre = unit.emitter_centre[0]
    track = unit.y + offset
    half = STUB_WIDTH // 2
    if terminal == "e":
        drawing.via("Via2", centre, track)
        return
    if terminal == "c":
        bottom = collector_via(unit)
        via = bottom + kit.VIA // 2
        drawing.box("Metal2", centre - half, bottom - ENCLOSURE, centre + half, track + kit.VIA // 2 + ENCLOSURE)
    else:
        top = base_via(unit) + kit.VIA
        via = top - kit.VIA // 2
        drawing.box("Metal2", centre - half, track - kit.VIA // 2 - ENCLOSURE, centre + half, top + ENCLOSURE)
    drawing.via("Via1", centre, via)
    drawing.via("Via2", centre, track)


def tie_dummy(drawing, unit):
    """Collector, base and emitter of a dummy on one Metal2 strap, with a via to the gnd track."""
    centre = unit.emitter_centre[0]
    half = STUB_WIDTH // 2
    collector, base = collector_via(unit), base_via(unit)
    drawing.box("Metal2", centre - half, base - ENCLOSURE, centre + half, collector + kit.VIA + ENCLOSURE)
    drawing.via("Via1", centre, collector + kit.VIA // 2)
    drawing.via("Via1", centre, base + kit.VIA // 2)
    drawing.via("Via2", centre, unit.y + TRACKS[("e", "gnd")])


def guard_ring(drawing, left, bottom, right, top):
    outer, inner = db.Box(left, bottom, right, top), db.Box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH)
    for name, grow in (("Activ", 0), ("Metal1", 0), ("pSD", RING_PSD)):
        ring = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
        drawing.top.shapes(drawing.layer(name)).insert(ring)
    half, middle = CONTACT // 2, RING_WIDTH // 2
    for start, end, fixed, across in ((left, right, bottom + middle, False), (left, right, top - middle, False),
                                      (bottom + RING_WIDTH, top - RING_WIDTH, left + middle, True),
                                      (bottom + RING_WIDTH, top - RING_WIDTH, right - middle, True)):
        first = start + RING_WIDTH if not across else start + CONTACT_PITCH // 2
        last = end - RING_WIDTH if not across else end - CONTACT_PITCH // 2
        count = (last - first) // CONTACT_PITCH + 1
        offset = first + (last - first - (count - 1) * CONTACT_PITCH) // 2
        for index in range(count):
            along = offset + index * CONTACT_PITCH
            x, y = (fixed, along) if across else (along, fixed)
            drawing.box("Cont", x - half, y - half, x + half, y + half)


def stack(drawing, x, y):
    """Metal1 to Metal4 at one point, two vias on each level."""
    for metal in ("Metal2", "Metal3"):
        drawing.box(metal, x - 400, y - 250, x + 400, y + 250)
    for via in ("Via1", "Via2", "Via3"):
        for dx in (-250, 250):
            drawing.via(via, x + dx, y)
