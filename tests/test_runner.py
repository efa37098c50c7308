import concurrent.futures
import re

import pytest

from lenta_sizer import runner

from conftest import CASES, ROOT

CONFIG = ROOT / "signoff/bandgap.toml"
DECKS = CASES / "runner"
OPTIONS = "reltol=1e-4 itl1=100 itl2=50 gminsteps=1 srcsteps=10"
INIT = ("optran 1 1 10 0 1u 0", "set dyngmin", "set strict_errorhandling")


def deck(name):
    return (DECKS / f"{name}.sp").read_text()


@pytest.fixture(scope="module")
def tt():
    return runner.corner(CONFIG, "tt")


@pytest.fixture(scope="module")
def hot():
    return runner.corner(CONFIG, "ff_hot_high")


# CORNERS
def test_corners_come_in_file_order_and_default_to_typ():
    found = runner.corners(CONFIG)
    assert list(found) == ["tt", "ss_cold_low", "ff_hot_high", "ff_hot_low", "sf_res_low", "fs_res_high"]
    assert found["tt"] == runner.Corner(name="tt", process="tt", vdd=3.3, temp=27.0, options=OPTIONS, init=INIT)
    assert (found["sf_res_low"].res, found["sf_res_low"].cap, found["sf_res_low"].hbt) == ("bcs", "bcs", "wcs")


def test_an_unknown_corner_fails_naming_the_known_ones():
    with pytest.raises(runner.RunError, match="no corner nothere; its corners are tt, ss_cold_low"):
        runner.corner(CONFIG, "nothere")


# SECTIONS AND HEADER
def test_sections_at_ff_hot_high(hot):
    found = runner.sections(hot)
    assert [(path.name, section) for path, section in found] == [
        ("cornerMOShv.lib", "mos_ff"), ("cornerHBT.lib", "hbt_bcs"), ("cornerRES.lib", "res_bcs"), ("cornerCAP.lib", "cap_bcs")]
    assert all(path.is_absolute() and path.is_file() for path, _ in found)


def test_mismatch_sections_at_tt(tt):
    assert [section for _, section in runner.sections(tt, mismatch=True)] == [
        "mos_tt_mismatch", "hbt_typ_mismatch", "res_typ_mismatch", "cap_typ_mismatch"]


def test_a_section_that_is_not_in_its_file_fails():
    with pytest.raises(runner.RunError, match="cornerMOShv.lib has no .LIB mos_xx line"):
        runner.sections(runner.Corner(name="odd", process="xx", vdd=3.3, temp=27))


def test_header_of_ff_hot_high(hot):
    lines = runner.header(hot, seed=7).splitlines()
    assert lines[-4:] == [".temp 125", ".param vdd=3.6", ".option seed=7", f".option {OPTIONS}"]
    assert lines[0].startswith(".lib /") and lines[0].endswith("/cornerMOShv.lib mos_ff")


def test_the_header_and_the_spiceinit_carry_what_sign_off_applies(tt, tmp_path):
    # the startup transient of the shipped sizes stops with 'Timestep too small' at tt without reltol = 1e-4
    assert runner.header(tt).splitlines()[-1] == f".option {OPTIONS}"
    assert ".option reltol" not in runner.header(runner.Corner(name="tt", process="tt", vdd=3.3, temp=27))
    runner.run(deck("divider"), tt, tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-4:] == ["set num_threads=1", *INIT]


@pytest.mark.parametrize("spice, message", [('options = 1e-4', "options is not a string"),
                                            ('init = "set strict_errorhandling"', "init is not a list of single lines"),
                                            ('init = ["optran 1 55 10 0 1u 0\\nset x"]', "init is not a list of single lines"),
                                            ('init = [""]', "init is not a list of single lines")],
                         ids=["options", "init_text", "init_two_lines", "init_empty"])
def test_a_garbled_spice_section_fails(tmp_path, spice, message):
    (tmp_path / "spice.toml").write_text(f"[spice]\n{spice}\n")
    config = tmp_path / "bandgap.toml"
    config.write_text(CONFIG.read_text().replace('"signoff/spice.toml"', f'"{tmp_path / "spice.toml"}"'))
    with pytest.raises(runner.RunError, match=message):
        runner.corners(config)


@pytest.mark.parametrize("call", [lambda one: runner.sections(one, kit="nokit"),
                                  lambda one: runner.header(one, kit="nokit"),
                                  lambda one: runner.run(deck("divider"), one, "unused", kit="nokit")],
                         ids=["sections", "header", "run"])
def test_a_wrong_kit_fails(tt, call, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(runner.RunError, match="kit 'nokit' is not supported"):
        call(tt)
    assert not (tmp_path / "unused").exists()


def test_a_missing_pdk_root_fails(tt, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(runner.RunError, match="PDK_ROOT is not set"):
        runner.sections(tt)
    with pytest.raises(runner.RunError, match="PDK_ROOT is not set"):
        runner.run(deck("divider"), tt, tmp_path / "run")


def test_a_pdk_root_without_the_kit_fails(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.RunError, match="no such kit folder"):
        runner.header(tt)


def test_a_missing_ngspice_fails(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunError, match="ngspice is not found"):
        runner.run(deck("divider"), tt, tmp_path / "run")


# GOOD RUNS
def test_divider_at_tt(tt, tmp_path):
    result = runner.run(deck("divider"), tt, tmp_path, expect=("vb_mv", "x", "@q.xq1.qnpn13g2[ic]"))
    assert result.value("vb_mv") == pytest.approx(3.3 / 3 * 1e3, rel=1e-6)
    assert result.value("temp_c") == 27
    assert result.value("x") == 1.5
    # 10 uA less a base current of beta about 750
    assert result.device("q.xq1.qnpn13g2", "ic") == pytest.approx(10e-6, rel=0.01)
    assert result.device("Q.XQ1.QNPN13G2", "IC") == result.value("@q.xq1.qnpn13g2[ic]")
    assert (tmp_path / ".spiceinit").is_file()
    assert "Note: Simulation executed from .control section" in result.log


def test_divider_at_ff_hot_high(hot, tmp_path):
    result = runner.run(deck("divider"), hot, tmp_path)
    assert result.value("vb_mv") == pytest.approx(3.6 / 3 * 1e3, rel=1e-6)
    assert result.value("temp_c") == 125
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0] == "divider and diode-connected npn13G2"
    assert lines[1:9] == runner.header(hot).splitlines()
    assert ".temp 125" in lines and ".param vdd=3.6" in lines
    assert {line.split()[-1] for line in lines if line.startswith(".lib ")} == {"mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"}


def test_mismatch_at_ff_hot_high_takes_the_seed(hot, tmp_path):
    first = runner.run(deck("divider"), hot, tmp_path / "first", mismatch=True, seed=1)
    again = runner.run(deck("divider"), hot, tmp_path / "again", mismatch=True, seed=1)
    other = runner.run(deck("divider"), hot, tmp_path / "other", mismatch=True, seed=2)
    nominal = runner.run(deck("divider"), hot, tmp_path / "nominal")
    lines = (tmp_path / "other/run.sp").read_text().splitlines()
    assert {line.split()[-1] for line in lines if line.startswith(".lib ")} == {
        "mos_ff_mismatch", "hbt_bcs_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch"}
    assert ".option seed=2" in lines
    assert first.value("vbe_mv") == again.value("vbe_mv")
    assert len({first.value("vbe_mv"), other.value("vbe_mv"), nominal.value("vbe_mv")}) == 3


# FAILED RUNS
@pytest.mark.parametrize("name, message", [("missing_device", "no such device or model name q.xnothere.qnpn13g2"),
                                           ("missing_parameter", "no such parameter nosuch"),
                                           ("missing_vector", "vector nothere is not available")],
                         ids=["device", "parameter", "vector"])
def test_a_missing_device_parameter_or_vector_fails(tt, tmp_path, name, message):
    with pytest.raises(runner.RunError, match=message) as raised:
        runner.run(deck(name), tt, tmp_path)
    assert str(tmp_path / "run.sp") in str(raised.value)


def test_a_missing_value_fails(tt, tmp_path):
    with pytest.raises(runner.RunError, match="printed no nothere, vref_mv"):
        runner.run(deck("divider"), tt, tmp_path, expect=("vb_mv", "nothere", "vref_mv"))


def test_a_value_that_was_not_printed_fails(tt, tmp_path):
    result = runner.run(deck("divider"), tt, tmp_path)
    with pytest.raises(runner.RunError, match=r"printed no vref_mv"):
        result.value("vref_mv")
    with pytest.raises(runner.RunError, match=r"printed no @q.xq1.qnpn13g2\[gm\]"):
        result.device("q.xq1.qnpn13g2", "gm")


@pytest.mark.parametrize("name, line", [("garbled_text", "vref_mv = 1.0x3"), ("garbled_nan", "vref_mv = nan"),
                                        ("garbled_empty", "vref_mv =")], ids=["text", "nan", "empty"])
def test_a_garbled_value_fails(tt, tmp_path, name, line):
    with pytest.raises(runner.RunError, match="not finite numbers") as raised:
        runner.run(deck(name), tt, tmp_path)
    assert str(raised.value).splitlines()[-1].strip() == line


@pytest.mark.parametrize("name, message", [("unknown_model", "exited with 1:\n.*unknown subckt"),
                                           ("undefined_parameter", "exited with 1:\n.*ERROR: fatal error"),
                                           ("dropped_line", "'r2 b' is not a valid resistor instance line, ignored")],
                         ids=["unknown_model", "undefined_parameter", "dropped_line"])
def test_an_ngspice_error_fails(tt, tmp_path, name, message):
    with pytest.raises(runner.RunError, match=message):
        runner.run(deck(name), tt, tmp_path)


def test_a_time_out_is_a_failure_of_the_tool(tt, tmp_path):
    with pytest.raises(runner.ToolError, match=re.escape(f"ngspice in {tmp_path / 'slow'} did not finish in the 1 s guard")) as raised:
        runner.run(deck("long_transient"), tt, tmp_path / "slow", timeout=1)
    assert not isinstance(raised.value, runner.RunError)


# FOLDERS
def test_two_runs_in_two_folders_share_no_files(tt, hot, tmp_path):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        cold_run = pool.submit(runner.run, deck("writes_data"), tt, tmp_path / "tt")
        hot_run = pool.submit(runner.run, deck("divider"), hot, tmp_path / "hot")
        cold, warm = cold_run.result(), hot_run.result()
    assert cold.value("v(b)") == pytest.approx(1.1) and warm.value("vb_mv") == pytest.approx(1200)
    assert sorted(path.name for path in (tmp_path / "tt").iterdir()) == [".spiceinit", "divider.data", "run.sp"]
    assert sorted(path.name for path in (tmp_path / "hot").iterdir()) == [".spiceinit", "run.sp"]
    assert ".temp 27" in (tmp_path / "tt/run.sp").read_text().splitlines()
    assert ".temp 125" in (tmp_path / "hot/run.sp").read_text().splitlines()


def test_a_second_run_removes_the_files_of_the_first(tt, tmp_path):
    folder = tmp_path / "run"
    beside = tmp_path / "beside.txt"
    beside.write_text("kept")
    runner.run(deck("writes_data"), tt, folder)
    assert (folder / "divider.data").is_file()
    runner.run(deck("divider"), tt, folder)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "run.sp"]
    assert (folder / "run.sp").read_text().startswith("divider and diode-connected npn13G2\n")
    assert beside.read_text() == "kept"


# WHOLE DECKS AND FIGURES PRINTED MORE THAN ONCE
def test_a_whole_deck_runs_with_its_own_models_and_one_thread(tt, tmp_path):
    text = deck("divider").replace("\n", f"\n{runner.header(tt)}", 1)
    result = runner.execute(text, tmp_path)
    assert result.value("vb_mv") == pytest.approx(1100, rel=1e-6)
    assert (tmp_path / "run.sp").read_text() == text
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_every_value_of_a_figure_printed_in_a_loop_in_order(tt, tmp_path):
    result = runner.run(deck("loop_prints"), tt, tmp_path)
    assert result.every("vb_mv") == pytest.approx([1100, 3300 * 4 / 6])
    assert result.every("VB_MV") == result.every("vb_mv")
    assert result.value("vb_mv") == pytest.approx(2200)
    with pytest.raises(runner.RunError, match="printed no vref_mv"):
        result.every("vref_mv")


def test_a_whole_deck_without_models_fails(tmp_path):
    with pytest.raises(runner.RunError, match="exited with 1"):
        runner.execute(deck("divider"), tmp_path)


def test_every_fails_on_a_garbled_value_in_the_log(tmp_path):
    result = runner.Result(tmp_path, {}, "vb_mv = 1100\nvb_mv = nan\n")
    with pytest.raises(runner.RunError, match="printed vb_mv as a value that is not a finite number"):
        result.every("vb_mv")
