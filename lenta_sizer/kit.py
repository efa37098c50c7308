"""IHP SG13G2 in klayout.db."""

import contextlib
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "EmWind": (33, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
VIA = 190
PROPERTY_DEVICE = 1  # GDS keeps integer property names only
# printed by the PCell library on import, once for each module with an #ifdef
PSUTIL_WARNING = "Warning: Python package 'psutil' not found!"


class KitError(RuntimeError):
    pass


def load_pcells():
    """Register the kit's SG13_dev library, once."""
    if db.Library.library_by_name("SG13_dev"):
        return
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "", "ihp-sg13g2/libs.tech/klayout/python")
    if not root or not (folder / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"the SG13_dev PCells are not found: PDK_ROOT={root!r} has no ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [str(folder), str(folder / "pycell4klayout-api/source/python")]
    # Without psutil the library looks for its one #ifdef name, KLAYOUT, in the environment only and not in the
    # names of the calling processes, which under make and python do not hold it. Its warning is held back.
    with without_line(PSUTIL_WARNING):
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if not db.Library.library_by_name("SG13_dev"):
        raise KitError("importing sg13g2_pycell_lib registered no SG13_dev library")


@contextlib.contextmanager
def without_line(line):
    """Hold back one exact line that the code inside writes to standard output, which KLayout's logger writes
    to below Python, and pass every other line on."""
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            caught.seek(0)
            text = caught.read().decode("utf-8", "replace")
            sys.stdout.write("".join(one for one in text.splitlines(keepends=True) if one.rstrip("\r\n") != line))
            sys.stdout.flush()


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Drawing:
    """A top cell with boxes in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def via(self, name, x, y):
        half = VIA // 2
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, text, left, bottom, right, top):
        self.box("Metal4.pin", left, bottom, right, top)
        self.top.shapes(self.layer("Metal4.text")).insert(db.Text(text, db.Trans(db.Vector((left + right) // 2, (bottom + top) // 2))))

    def place(self, cell, x, y, name):
        instance = self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))
        instance.set_property(PROPERTY_DEVICE, name)
        return instance
