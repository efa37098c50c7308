import pytest

from lenta_sizer import models
from lenta_sizer.blocks.bandgap import hand, resistors, study


def judged(rows, values=()):
    return study.Judged(rows, list(values), "signoff sim (test)")


def attempt(name, tc, **rows):
    return study.Attempt(name, {}, judged({"iq": True, "pm": True, "tc": tc < 50} | rows), {"tc_worst": tc}, [])


# THE PICK
@pytest.mark.parametrize("order", [1, -1])
def test_the_least_worst_corner_tc_is_picked_in_both_orders(order):
    attempts = [attempt("none", 36.2), attempt("half", 45.1)][::order]
    assert study.pick(attempts, ["iq", "pm", "tc"]).name == "none"


def test_an_attempt_that_misses_another_row_is_never_picked():
    attempts = [attempt("none", 30.0, pm=False), attempt("quarter", 38.8), attempt("half", 45.1)]
    assert study.pick(attempts, ["iq", "pm", "tc"]).name == "quarter"
    assert study.pick(attempts[::-1], ["iq", "pm", "tc"]).name == "quarter"


def test_a_row_that_an_attempt_did_not_print_counts_as_missed():
    one = attempt("none", 30.0)
    del one.judged.rows["pm"]
    assert study.pick([one, attempt("half", 45.1)], ["iq", "pm"]).name == "half"


def test_no_attempt_that_meets_the_rows_fails_with_what_each_misses():
    with pytest.raises(study.StudyError, match="none misses pm; half misses iq"):
        study.pick([attempt("none", 30.0, pm=False), attempt("half", 45.1, iq=False)], ["iq", "pm", "tc"])


def test_a_tc_just_past_its_row_still_picks_on_tc_alone():
    # tc is the row the attempts trade, so its verdict does not exclude an attempt
    assert study.pick([attempt("none", 50.01), attempt("half", 50.02)], ["iq", "pm", "tc"]).name == "none"


# THE PRINTOUT OF SIGNOFF SIM
PRINTOUT = """tempco tt: tc_ppm=17.298, vref_mv=1034.5
row iq, met on the schematic: 8.673013 uA (at most 10) at ff_hot_high vdd=3.3; 6 values from 4.1404 to 8.673
row core_dvbe_vt_hot, missed: 2.156483 (at least 2.0171, at most 2.1418) at ff_hot_high
Not a sign-off. Schematic of bandgap; runs in somewhere
"""


def test_the_rows_and_values_are_read(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\niq,tt vdd=3.3,5.87,uA,schematic\n"
                                         "iq,ff_hot_high vdd=3.3,8.67,uA,schematic\npm,tt cload=0p,84.7,deg,schematic\n"
                                         "pm,tt cload=10p,72.6,deg,schematic\n")
    found = study.read_judged(PRINTOUT, tmp_path / "values.csv", "signoff sim (test)")
    assert found.rows == {"iq": True, "core_dvbe_vt_hot": False}
    assert found.worst("iq", max) == (8.67, "ff_hot_high vdd=3.3")
    assert found.worst("iq", min) == (5.87, "tt vdd=3.3")
    assert found.worst("pm", min, "cload=10p") == (72.6, "tt cload=10p")
    with pytest.raises(study.StudyError, match="printed no value of settle_1us"):
        found.worst("settle_1us", max)


@pytest.mark.parametrize("first, second", [(5.87, 8.67), (8.67, 5.87)])
def test_the_worst_value_in_both_orders(first, second):
    found = judged({}, [("iq", "a", first), ("iq", "b", second)])
    assert found.worst("iq", max)[0] == 8.67 and found.worst("iq", min)[0] == 5.87


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\niq,tt vdd=3.3,nan-ish,uA,schematic\n")
    with pytest.raises(study.StudyError, match="holds no row, place and number"):
        study.read_judged(PRINTOUT, tmp_path / "values.csv", "test")
    with pytest.raises(study.StudyError, match="can't be read"):
        study.read_judged(PRINTOUT, tmp_path / "none.csv", "test")


def test_a_printout_without_rows_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(study.StudyError, match="printed no row"):
        study.read_judged("Not a sign-off.\n", tmp_path / "values.csv", "test")


# THE SIZES OF AN ATTEMPT
def ptat_ohms(found_sizes):
    resistor = found_sizes["resistor"]
    return hand.resistance(resistor["r2_length"], resistor["r2_width"], models.rppd("typ"), 27.0, resistor["r2_segments"] + resistor["r5_segments"])


@pytest.mark.parametrize("r2, r5", [(4, 0), (6, 2), (2, 2)])
def test_a_split_keeps_the_ptat_resistance(shipped, r2, r5):
    changed = study.with_split(shipped, r2, r5)
    assert (changed["resistor"]["r2_segments"], changed["resistor"]["r5_segments"]) == (r2, r5)
    assert ptat_ohms(changed) == pytest.approx(ptat_ohms(shipped), rel=2e-3)


def test_a_split_that_the_row_refuses_is_not_tried(shipped):
    with pytest.raises(resistors.RowError, match="both odd"):
        study.with_split(shipped, 3, 1)


@pytest.mark.parametrize("kohm", [24, 96, 192])
def test_rz_is_sized_for_its_resistance(shipped, kohm):
    assert study.rz_kohm(study.with_rz(shipped, kohm)) == pytest.approx(kohm, rel=2e-3)
    assert study.rz_kohm(study.with_rz(shipped, 0)) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_the_rz_of_greatest_worst_margin_is_chosen_in_both_orders(shipped, monkeypatch, tmp_path, order):
    margins = {0: {("tt", "0p"): 60.0, ("tt", "10p"): 24.5}, 48: {("tt", "0p"): 70.0, ("tt", "10p"): 53.6},
               96: {("tt", "0p"): 80.0, ("tt", "10p"): 68.0}, 144: {("tt", "0p"): 90.0, ("tt", "10p"): None}}
    monkeypatch.setattr(study, "margins", lambda sizes, corners, folder: margins[round(study.rz_kohm(sizes))])
    chosen, lines = study.sized_rz(shipped, [], tmp_path, choices=(0, 48, 96, 144)[::order])
    assert round(study.rz_kohm(chosen)) == 96
    assert any("Rz 144 kOhm" in line and "failed" in line for line in lines)


def test_no_rz_with_a_margin_everywhere_fails(shipped, monkeypatch, tmp_path):
    monkeypatch.setattr(study, "margins", lambda sizes, corners, folder: {("tt", "10p"): None})
    with pytest.raises(study.StudyError, match="no Rz of 0, 96 kOhm gave a phase margin"):
        study.sized_rz(shipped, [], tmp_path, choices=(0, 96))


@pytest.mark.parametrize("values, least, greatest", [([1.0, 2.0], 1.0, 2.0), ([2.0, 1.0], 1.0, 2.0), ([1.0, None], None, None), ([], None, None)])
def test_least_and_greatest_fail_on_a_missing_value(values, least, greatest):
    assert study.least(values) == least and study.greatest(values) == greatest


@pytest.mark.parametrize("steps", [6, 12])
def test_the_golden_section_finds_the_least_of_one_minimum(steps):
    seen = []

    def evaluate(x):
        seen.append(x)
        return (x - 42.48) ** 2

    study.golden(evaluate, 40.0, 44.0, steps)
    assert len(seen) == steps + 2
    assert min(seen, key=lambda x: (x - 42.48) ** 2) == pytest.approx(42.48, abs=4.0 * study.GOLDEN ** steps)
