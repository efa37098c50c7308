import pytest

from lenta_sizer import sizes
from lenta_sizer.blocks.bandgap import floorplan

from conftest import CASES


def test_centroids_of_t1_and_t2_coincide(shipped):
    plan = floorplan.core(shipped)
    (x1, y1), (x2, y2) = plan.centroid("T1"), plan.centroid("T2")
    assert abs(x1 - x2) <= 1 and abs(y1 - y2) <= 1


def test_array_is_symmetric_in_both_axes(shipped):
    plan = floorplan.core(shipped)
    height = plan.rows[-1]["y"] + plan.rows[0]["y"]
    places = {(unit.device, unit.emitters, *unit.emitter_centre) for unit in plan.units}
    for device, emitters, x, y in places:
        assert (device, emitters, plan.width - x, y) in places
        assert (device, emitters, x, height - y) in places


def test_unit_counts_equal_the_sizes_file(shipped):
    plan = floorplan.core(shipped)
    assert [unit.emitters for unit in plan.of("T1")] == [1] * 112
    assert [unit.emitters for unit in plan.of("T2")] == [4] * 224
    assert plan.ratio == 8


def test_each_ring_cluster_holds_as_many_emitters_as_t1(shipped):
    plan = floorplan.core(shipped)
    centre_x = plan.centroid("T1")[0]
    t1_rows = {unit.row for unit in plan.of("T1")}
    clusters = {}
    for row in {unit.row for unit in plan.of("T2")}:
        units = sorted((unit for unit in plan.of("T2") if unit.row == row), key=lambda unit: unit.x)
        band = 0 if row in t1_rows else -1 if row < min(t1_rows) else 1
        for index, unit in enumerate(units):
            column = (unit.x > centre_x) - (unit.x < centre_x) if band == 0 else index * 3 // len(units) - 1
            clusters[band, column] = clusters.get((band, column), 0) + unit.emitters
    assert (0, 0) not in clusters
    assert sorted(clusters.values()) == [112] * 8


@pytest.mark.parametrize("key, value, words", [
    ("t1_units", 111, "core.t1_units = 111 can't be drawn"),
    ("t1_units", 113, "core.t1_units = 113 can't be drawn"),
    ("t2_units", 220, "need a multiple of 8"),
    ("t2_units", 232, "core.side_cluster [7, 4] holds 28 units and each cluster needs 29"),
    ("side_cluster", [2, 14], "a cluster of 2 rows can't be centred in a band of 7 rows"),
])
def test_a_count_that_cannot_be_drawn_is_refused(shipped, key, value, words):
    shipped["core"][key] = value
    with pytest.raises(floorplan.DrawError, match=words.replace("[", r"\[").replace("]", r"\]")):
        floorplan.core(shipped)


def test_a_centred_cluster_with_dummy_rows_is_drawn(shipped):
    shipped["core"] |= {"t2_units": 112, "t2_emitters": 1, "side_cluster": [7, 2], "end_cluster": [2, 7]}
    plan = floorplan.core(shipped)
    assert plan.ratio == 1
    assert plan.centroid("T1") == plan.centroid("T2")


@pytest.mark.parametrize("emitters, drawn", [(0, False), (1, True), (10, True), (11, False)])
def test_emitters_per_unit_stay_within_the_pcell_range(shipped, emitters, drawn):
    shipped["core"]["t2_emitters"] = emitters
    if drawn:
        floorplan.core(shipped)
    else:
        with pytest.raises(sizes.SizesError, match="core.t2_emitters"):
            floorplan.core(shipped)


def test_a_missing_sizes_file_fails_clearly(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "bandgap.toml")


def test_a_garbled_sizes_file_fails_clearly():
    with pytest.raises(sizes.SizesError, match="not a TOML file"):
        sizes.load(CASES / "garbled_sizes.toml")


def test_a_sizes_file_without_a_count_fails_clearly():
    with pytest.raises(sizes.SizesError, match="core.t2_units is missing"):
        floorplan.core(sizes.load(CASES / "sizes_without_t2.toml"))


def test_a_count_given_as_text_fails_clearly():
    with pytest.raises(sizes.SizesError, match="not a whole number"):
        floorplan.core(sizes.load(CASES / "sizes_text_count.toml"))


@pytest.mark.parametrize("change", [
    {},                                                        # middle band the wider
    {"end_cluster": [2, 14]},                                  # end bands the wider
    {"t1_cluster": [4, 28], "side_cluster": [14, 2]},          # T1 the shorter cluster of its band
    {"t1_cluster": [8, 14], "side_cluster": [4, 7]},           # the side clusters the shorter
])
def test_unequal_bands_and_clusters_stay_centred(shipped, change):
    shipped["core"] |= change
    plan = floorplan.core(shipped)
    assert plan.centroid("T1") == plan.centroid("T2")
    assert all(row["left"] + row["right"] == plan.width for row in plan.rows)
    assert min(row["left"] for row in plan.rows) == 0
