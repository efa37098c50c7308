import os
import subprocess
import sys

import klayout.db as db
import pytest

from lenta_sizer import kit
from lenta_sizer.blocks.bandgap import core_layout

from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The shipped core, written to GDS and read back."""
    from lenta_sizer import sizes

    layout, _ = core_layout.draw(sizes.load(ROOT / "sizes/bandgap.toml"), "sizes/bandgap.toml")
    path = tmp_path_factory.mktemp("gds") / "bandgap_core.gds"
    layout.write(str(path))
    found = db.Layout()
    found.read(str(path))
    return found


def instances(layout):
    """{device: [(emitter windows as boxes in nm, placed), ...]} of every named npn13G2 in the top cell."""
    windows = layout.layer(*kit.LAYERS["EmWind"])
    found = {}
    for instance in layout.top_cell().each_inst():
        name = instance.property(kit.PROPERTY_DEVICE)
        boxes = [box.transformed(instance.trans) for box in _boxes(instance.cell, windows)]
        found.setdefault(name.split("_")[0], []).append(boxes)
    return found


def _boxes(cell, layer):
    shapes = cell.begin_shapes_rec(layer)
    found = []
    while not shapes.at_end():
        found.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return found


def centroid(units):
    boxes = [box for unit in units for box in unit]
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def test_drawn_centroids_of_t1_and_t2_coincide_within_1_nm(drawn):
    found = instances(drawn)
    (x1, y1), (x2, y2) = centroid(found["T1"]), centroid(found["T2"])
    assert abs(x1 - x2) <= 1 and abs(y1 - y2) <= 1


def test_drawn_units_equal_the_sizes_file(drawn):
    found = instances(drawn)
    assert [len(unit) for unit in found["T1"]] == [1] * 112
    assert [len(unit) for unit in found["T2"]] == [4] * 224
    assert len(found["D"]) == 76


def test_guard_ring_surrounds_the_array(drawn):
    top = drawn.top_cell()
    ties = (db.Region(top.shapes(drawn.layer(*kit.LAYERS["Activ"]))) & db.Region(top.shapes(drawn.layer(*kit.LAYERS["pSD"])))
            & db.Region(top.shapes(drawn.layer(*kit.LAYERS["Metal1"]))))
    contacts = db.Region(top.shapes(drawn.layer(*kit.LAYERS["Cont"])))
    array = db.Box()
    for instance in top.each_inst():
        array += instance.bbox()
    assert ties.count() == 1 and ties.holes().count() == 1
    assert ties.holes().bbox().contains(array.p1) and ties.holes().bbox().contains(array.p2)
    assert (contacts & ties).count() == contacts.count() > 1000


def test_every_port_is_labelled_on_metal4_in_the_top_cell(drawn):
    top = drawn.top_cell()
    texts = [shape.text_string for shape in top.shapes(drawn.layer(*kit.LAYERS["Metal4.text"])).each() if shape.is_text()]
    metal = db.Region(top.shapes(drawn.layer(*kit.LAYERS["Metal4"])))
    points = [shape.text.trans.disp for shape in top.shapes(drawn.layer(*kit.LAYERS["Metal4.text"])).each()]
    assert sorted(texts) == ["a", "b", "c1", "e2", "gnd"]
    assert all(metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() for point in points)


def test_the_command_refuses_an_undrawable_count(tmp_path):
    sizes = tmp_path / "bandgap.toml"
    sizes.write_text((ROOT / "sizes/bandgap.toml").read_text().replace("t1_units = 112", "t1_units = 40"))
    done = subprocess.run([sys.executable, "-m", "lenta_sizer.cli", "layout", "--sizes", str(sizes), "--out", str(tmp_path / "x.gds")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "core.t1_units = 40 can't be drawn" in done.stderr
    assert not (tmp_path / "x.gds").exists()


def test_the_command_refuses_a_garbled_sizes_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lenta_sizer.cli", "layout", "--sizes", str(CASES / "garbled_sizes.toml"),
                           "--out", str(tmp_path / "x.gds")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "not a TOML file" in done.stderr


def test_a_pcell_outline_other_than_the_floorplan_assumes_is_refused():
    layout = kit.new_layout()
    wide = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 4})
    core_layout.check_outline(layout, wide, 4)
    with pytest.raises(kit.KitError, match="pitches do not hold"):
        core_layout.check_outline(layout, wide, 1)


def test_the_command_fails_clearly_without_the_kit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lenta_sizer.cli", "layout", "--out", str(tmp_path / "x.gds")],
                          capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)})
    assert done.returncode == 1 and "SG13_dev PCells are not found" in done.stderr


def guard_rings(layout):
    top = layout.top_cell()
    return (db.Region(top.shapes(layout.layer(*kit.LAYERS["Activ"]))) & db.Region(top.shapes(layout.layer(*kit.LAYERS["pSD"])))).count()


def test_the_guard_ring_follows_the_table(shipped):
    from lenta_sizer.blocks import bandgap

    found = bandgap.table()
    assert guard_rings(core_layout.draw(shipped, "sizes/bandgap.toml", found)[0]) == 1
    without = found | {"device": [device for device in found["device"] if device["type"] != "ptap_ring"]}
    assert guard_rings(core_layout.draw(shipped, "sizes/bandgap.toml", without)[0]) == 0
    elsewhere = found | {"device": [device | {"nets": ["a"]} if device["type"] == "ptap_ring" else device for device in found["device"]]}
    with pytest.raises(core_layout.plans.DrawError, match="must tie to gnd"):
        core_layout.draw(shipped, "sizes/bandgap.toml", elsewhere)


# KIT OUTPUT
def test_only_the_exact_psutil_line_is_held_back(capfd):
    with kit.without_line(kit.PSUTIL_WARNING):
        os.write(1, f"before\n{kit.PSUTIL_WARNING}\n".encode())
        os.write(1, f"{kit.PSUTIL_WARNING} and more\nafter\n".encode())
    print("outside")
    assert capfd.readouterr().out.split("\n") == ["before", f"{kit.PSUTIL_WARNING} and more", "after", "outside", ""]


def test_lines_written_before_a_failure_inside_are_passed_on(capfd):
    with pytest.raises(RuntimeError):
        with kit.without_line(kit.PSUTIL_WARNING):
            os.write(1, f"{kit.PSUTIL_WARNING}\nkept\n".encode())
            raise RuntimeError("inside")
    assert capfd.readouterr().out == "kept\n"
