import klayout.db as db
import pytest

from lenta_sizer import kit
from lenta_sizer.blocks.bandgap import cc_probe

from conftest import ROOT

TOP_LAYERS = {cc_probe.LAYERS[name] for name in ("Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1")}


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """The probe at the shipped sizes, written to GDS and read back, and its grid."""
    from lenta_sizer import sizes

    layout, grid = cc_probe.draw(sizes.load(ROOT / "sizes/bandgap.toml"), "sizes/bandgap.toml")
    path = tmp_path_factory.mktemp("gds") / f"{cc_probe.NAME}.gds"
    layout.write(str(path))
    found = db.Layout()
    found.read(str(path))
    return found, grid


def region(layout, cell, name, recursive=False):
    index = layout.layer(*cc_probe.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if recursive else db.Region(cell.shapes(index))


def drawn_layers(layout, cell):
    return {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
            if not cell.bbox_per_layer(index).empty()}


def test_the_core_draws_nothing_above_metal4(probe):
    layout, _ = probe
    core = layout.cell("bandgap_core")
    assert not drawn_layers(layout, core) & TOP_LAYERS
    assert kit.LAYERS["Metal4"] in drawn_layers(layout, core)


def test_every_unit_and_plate_lies_inside_the_core_on_the_top_metals(probe):
    layout, grid = probe
    top, core = layout.cell(cc_probe.NAME), layout.cell("bandgap_core")
    outline = core.bbox()
    units = [instance for instance in top.each_inst() if instance.cell.name != "bandgap_core"]
    assert len(units) == len(grid.units) == 6 and (grid.columns, grid.rows) == (6, 1)
    assert all(instance.cell.basic_name() == "cmim" and instance.property(kit.PROPERTY_DEVICE).startswith("Cc_") for instance in units)
    assert all(outline.contains(instance.bbox().p1) and outline.contains(instance.bbox().p2) for instance in units)
    assert all(drawn_layers(layout, instance.cell) <= TOP_LAYERS for instance in units)
    assert {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
            if not top.shapes(index).is_empty()} <= TOP_LAYERS
    mims = region(layout, top, "MIM", recursive=True)
    assert mims.count() == 6 and mims.area() == 6 * 35000 ** 2
    assert mims.space_check(600).is_empty()
    for name in ("Metal5", "TopMetal1"):
        plate = region(layout, top, name, recursive=True).merged()
        assert plate.count() == 1 and outline.contains(plate.bbox().p1) and outline.contains(plate.bbox().p2)


def test_the_minus_plates_reach_the_core_gnd_through_via4(probe):
    layout, _ = probe
    top, core = layout.cell(cc_probe.NAME), layout.cell("bandgap_core")
    vias = region(layout, top, "Via4")
    bus = db.Region(cc_probe.gnd_bus(layout, core))
    metal5 = region(layout, top, "Metal5", recursive=True)
    assert vias.count() > 1
    assert (vias - bus).is_empty() and (vias - metal5).is_empty()
    assert (vias & region(layout, top, "MIM", recursive=True)).is_empty()


def test_a_count_past_the_fit_is_refused_and_the_fit_is_drawn(shipped):
    shipped["amplifier"]["cc_units"] = 22
    with pytest.raises(cc_probe.CoverError, match=r"amplifier.cc_units = 22 can't be drawn over bandgap_core: 21 units of 35 um fit \(7 x 3\)"):
        cc_probe.draw(shipped, "sizes/bandgap.toml")
    shipped["amplifier"]["cc_units"] = 21
    layout, grid = cc_probe.draw(shipped, "sizes/bandgap.toml")
    assert (len(grid.units), grid.columns, grid.rows, grid.fit) == (21, 7, 3, 21)
    outline = layout.cell("bandgap_core").bbox()
    plate = region(layout, layout.cell(cc_probe.NAME), "Metal5", recursive=True).merged()
    assert plate.count() == 1 and outline.contains(plate.bbox().p1) and outline.contains(plate.bbox().p2)


# DRC
def test_the_kit_deck_finds_cc_over_the_core_clean(shipped, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cc_probe.check(shipped, "sizes/bandgap.toml", tmp_path) == {}


def test_the_deck_sees_the_top_plates_of_units_at_the_mim_spacing_alone(shipped, tmp_path, monkeypatch):
    """The PCell draws its top plate 0.49 um inside a MIM of 35 um, so 0.6 um between MIMs leaves 1.58 um between the plates."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cc_probe, "TOP_METAL_SPACE", 0)
    failed = cc_probe.check(shipped, "sizes/bandgap.toml", tmp_path)
    assert list(failed) == [f"{cc_probe.NAME}/TM1.b"]
    assert failed[f"{cc_probe.NAME}/TM1.b"].startswith("KLayout: 10 of '5.22. TM1.b: Min. TopMetal1 space or notch: 1.64")
