"""Cc over bandgap_core, drawn for the kit's DRC."""

import dataclasses
import json
import subprocess
from pathlib import Path

import klayout.db as db

from ... import kit
from ... import sizes as sizing
from . import core_layout
from . import floorplan as plans

NAME = "bandgap_cc_probe"
LAYERS = {"Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
MIM_SPACE = 600  # MIM.b
TOP_METAL_SPACE = 1640  # TM1.b
STRAP_WIDTH = 5000
TIE_WIDTH = 2000
VIA_OFFSET = 250
VIA_PITCH = 410  # V4.b
VIA_ENCLOSURE = 50  # M5.c1 and V4.c1
CONFIG = Path("signoff/bandgap.toml")


class CoverError(plans.DrawError):
    pass


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Grid:
    units: list  # MIM boxes in nm
    columns: int
    rows: int
    fit: int


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def draw(found_sizes, sizes_path, found_table=None):
    """bandgap_core under a grid of Cc units, their plates joined and the Metal5 plates tied to gnd."""
    where = str(sizes_path)
    count = sizing.count(found_sizes, "amplifier.cc_units", where)
    side = sizing.value(found_sizes, "amplifier.cc_side", where)
    if isinstance(side, bool) or not isinstance(side, (int, float)) or side <= 0:
        raise sizing.SizesError(f"{where}: amplifier.cc_side = {side!r} must be a length in um above 0")
    layout, _ = core_layout.draw(found_sizes, sizes_path, found_table)
    core = layout.top_cell()
    outline = core.bbox()
    unit = unit_cell(layout, round(side * 1000))
    grid = placed(unit, outline, count)
    drawing = kit.Drawing(layout, NAME)
    drawing.top.insert(db.CellInstArray(core.cell_index(), db.Trans()))

    # UNITS
    footprint = unit.bbox()
    for index, box in enumerate(grid.units):
        drawing.place(unit, box.left, box.bottom, f"Cc_{index + 1}")
    rows = [[box for box in grid.units if box.bottom == bottom] for bottom in sorted({box.bottom for box in grid.units})]

    # MINUS PLATES
    plates = db.Region()
    for row in rows:
        plates.insert(db.Box(row[0].left + footprint.left, row[0].bottom + footprint.bottom, row[-1].left + footprint.right, row[0].bottom + footprint.top))
    for below, above in zip(rows, rows[1:]):
        width = min(len(below), len(above))
        plates.insert(db.Box(below[0].left, below[0].top, below[width - 1].right, above[0].bottom))
    plates.merge()
    gnd = gnd_bus(layout, core)
    if (plates & db.Region(gnd)).is_empty():
        sheet, y = plates.bbox(), rows[0][0].center().y
        near = sheet.left if gnd.right < sheet.left else sheet.right
        plates.insert(db.Box(min(gnd.left, near), y - TIE_WIDTH // 2, max(gnd.right, near), y + TIE_WIDTH // 2))
        plates.merge()
    drawing.top.shapes(layer(layout, "Metal5")).insert(plates)
    tie(drawing, gnd, plates, db.Region(grid.units))

    # PLUS PLATES
    straps = db.Region()
    for row in rows:
        if len(row) > 1:
            y = row[0].center().y
            straps.insert(db.Box(row[0].center().x, y - STRAP_WIDTH // 2, row[-1].center().x, y + STRAP_WIDTH // 2))
    if len(rows) > 1:
        x = rows[0][0].center().x
        straps.insert(db.Box(x - STRAP_WIDTH // 2, rows[0][0].center().y, x + STRAP_WIDTH // 2, rows[-1][0].center().y))
    drawing.top.shapes(layer(layout, "TopMetal1")).insert(straps.merged())
    return layout, grid


def unit_cell(layout, side):
    """The kit's cmim of side nm, checked for the outline that the grid assumes."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side / 1000:g}u", "l": f"{side / 1000:g}u"})
    if cell is None:
        raise kit.KitError("the SG13_dev library has no cmim PCell")
    mim = cell.bbox_per_layer(layer(layout, "MIM"))
    if (mim.left, mim.bottom, mim.right, mim.top) != (0, 0, side, side):
        raise kit.KitError(f"cmim of {side / 1000:g} um draws its MIM at {mim}, not at (0,0;{side},{side})")
    return cell


def spacing(unit):
    """The gap between MIMs that keeps MIM.b and, between the top plates, TM1.b."""
    layout = unit.layout()
    mim, top = unit.bbox_per_layer(layer(layout, "MIM")), unit.bbox_per_layer(layer(layout, "TopMetal1"))
    insets = min(top.left - mim.left + mim.right - top.right, top.bottom - mim.bottom + mim.top - top.top)
    return plans.GRID * -(-max(MIM_SPACE, TOP_METAL_SPACE - insets) // plans.GRID)


def placed(unit, outline, count):
    """The MIM boxes of count units in rows from the bottom left, the grid centred in outline."""
    footprint, gap = unit.bbox(), spacing(unit)
    side = unit.bbox_per_layer(layer(unit.layout(), "MIM")).width()
    pitch = side + gap
    across = max(0, (outline.width() - footprint.width()) // pitch + 1)
    up = max(0, (outline.height() - footprint.height()) // pitch + 1)
    if count > across * up:
        raise CoverError(f"amplifier.cc_units = {count} can't be drawn over bandgap_core: {across * up} units of {side / 1000:g} um fit "
                         f"({across} x {up}) in its outline of {outline.width() / 1000:g} x {outline.height() / 1000:g} um, "
                         f"{gap / 1000:g} um apart")
    rows = -(-count // across)
    columns = -(-count // rows)
    width, height = (columns - 1) * pitch + footprint.width(), (rows - 1) * pitch + footprint.height()
    left = outline.left + (outline.width() - width) // 2 // plans.GRID * plans.GRID - footprint.left
    bottom = outline.bottom + (outline.height() - height) // 2 // plans.GRID * plans.GRID - footprint.bottom
    units = []
    for index in range(count):
        row, column = divmod(index, columns)
        units.append(db.Box(left + column * pitch, bottom + row * pitch, left + column * pitch + side, bottom + row * pitch + side))
    return Grid(units, columns, rows, across * up)


def gnd_bus(layout, core):
    """The Metal4 shape under the core's gnd label."""
    metal = db.Region(core.shapes(layout.layer(*kit.LAYERS["Metal4"])))
    for shape in core.shapes(layout.layer(*kit.LAYERS["Metal4.text"])).each():
        if shape.is_text() and shape.text_string == "gnd":
            point = shape.text.trans.disp
            found = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if found.count() == 1:
                return found.bbox()
    raise plans.DrawError("bandgap_core has no Metal4 shape under its gnd label")


def tie(drawing, bus, plates, mims):
    """Via4 pairs across the gnd bus wherever Metal5 covers it away from every MIM."""
    x = bus.center().x
    room = ((db.Region(bus) & plates) - mims).sized(-(kit.VIA // 2 + VIA_ENCLOSURE))
    pairs = room & room.moved(-2 * VIA_OFFSET, 0) & db.Region(db.Box(x - VIA_OFFSET - 1, bus.bottom, x - VIA_OFFSET + 1, bus.top))
    vias = 0
    for piece in pairs.each_merged():
        box = piece.bbox()
        first = -(-box.bottom // plans.GRID) * plans.GRID
        for y in range(first, box.top + 1, VIA_PITCH):
            for dx in (-VIA_OFFSET, VIA_OFFSET):
                drawing.top.shapes(layer(drawing.layout, "Via4")).insert(db.Box(x + dx, y, x + dx, y).enlarged(kit.VIA // 2, kit.VIA // 2))
                vias += 1
    if not vias:
        raise plans.DrawError("the Metal5 plates leave no room for a Via4 on the gnd bus")


# DRC
def check(found_sizes, sizes_path, folder, config=CONFIG, cores=2):
    """signoff's drc of the probe and of the core alone, from a copy of the configuration that adds the probe as one
    more cell, run in the project's folder: {item: text} of every item that failed, empty when both are clean."""
    folder = Path(folder).resolve()
    layout, _ = draw(found_sizes, sizes_path)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    for name in ("bandgap_core", NAME):
        options = db.SaveLayoutOptions()
        options.select_cell(layout.cell(name).cell_index())
        layout.write(str(folder / "gds" / f"{name}.gds"), options)
    copy = folder / f"{NAME}.toml"
    copy.write_text(Path(config).read_text() + f'\n[[cell]]\nname = "{NAME}"\n')
    out = folder / "signoff"
    report = out / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(copy), "--only", "drc", "-D", f"build={folder}", "-j", str(cores), "--out", str(out)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not found on PATH") from None
    if done.returncode not in (0, 1) or not report.is_file():
        raise CheckError(f"{' '.join(command)} ended with status {done.returncode} and no report:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    drc = json.loads(report.read_text())["checks"].get("drc", {})
    if drc.get("status") not in ("pass", "fail"):
        raise CheckError(f"signoff's drc did not run to its end ({drc.get('status')}), see {report}")
    judged = {item["name"].split("/")[0] for item in drc["items"]}
    if judged != {"bandgap_core", NAME}:
        raise CheckError(f"signoff's drc judged {sorted(judged)}, not bandgap_core and {NAME}, see {report}")
    return {item["name"]: item["text"] for item in drc["items"] if item["status"] != "pass"}
