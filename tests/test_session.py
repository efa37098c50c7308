import pytest

from lenta_sizer import runner, session

from conftest import CASES

DECKS = CASES / "session"


def deck(name):
    return (DECKS / f"{name}.sp").read_text()


@pytest.fixture(scope="module")
def tt(typical):
    return typical


def divider(tt, folder, timeout=60):
    return session.Session(deck("divider"), tt, folder, params={"rtop": "2k", "unused": 1},
                           probes={"rtop": "@r1[resistance]", "unused": "@r2[resistance]"}, timeout=timeout)


# DECKS
def test_a_bench_splits_into_its_deck_and_its_control_section():
    deck_text, body = session.split(deck("tran_bench"), "tran_bench")
    assert ".control" not in deck_text and deck_text.rstrip().endswith(".end") and "Cload b 0 {1n}" in deck_text
    assert body.split("\n") == ["tran 10n 2u", "let vb_end_mv = v(b)[length(v(b)) - 1] * 1e3", "print vb_end_mv"]


@pytest.mark.parametrize("text", ["t\nR1 a 0 1\n.end\n", "t\n.control\nop\n.endc\n.control\nop\n.endc\n", "t\n.endc\nop\n.control\n"],
                         ids=["none", "two", "reversed"])
def test_a_deck_without_one_control_section_fails(text):
    with pytest.raises(session.SessionError, match="has not one .control section"):
        session.split(text, "here")


def test_the_parameters_of_a_bench():
    assert session.params(deck("tran_bench"), "tran_bench") == {"rtop": "2k", "ramp": "1u"}
    text = "t\n.param a=1 b={a-0.7}\n+ c=2u\n.control\n.param d=3\n.endc\n"
    assert session.params(text, "t") == {"a": "1", "b": "{a-0.7}", "c": "2u"}


@pytest.mark.parametrize("line", [".param", ".param a", ".param a=1 b", ".param a={1"])
def test_a_garbled_parameter_line_fails(line):
    with pytest.raises(session.SessionError, match="can't read the line"):
        session.params(f"t\n{line}\n", "t")


# SESSION
@pytest.mark.parametrize("name, figure, value", [("dc", "vb_mv", 1100), ("ac", "gain", 1 / 3), ("tran", "vb_end_mv", None)])
def test_a_bench_runs_in_a_session_as_in_a_batch_deck(tt, tmp_path, name, figure, value):
    deck_text, body = session.split(deck(f"{name}_bench"), name)
    with session.Session(deck_text, tt, tmp_path / "session", params={"rtop": "2k"}, probes={"rtop": "@r1[resistance]"}) as one:
        found = one.run(name, body, ["reset"]).value(figure)
    alone = runner.run(deck(f"{name}_bench"), tt, tmp_path / "alone").value(figure)
    # a batch deck prints seven digits, the session ten
    assert found == pytest.approx(alone, rel=1e-6)
    if value is not None:
        assert found == pytest.approx(value, rel=1e-9)


def test_a_changed_parameter_is_read_back_from_its_device(tt, tmp_path):
    with divider(tt, tmp_path) as one:
        assert one.readback == {"rtop": 2000, "unused": 1000}
        assert one.change({"rtop": "3k"}) == {"rtop": 3000, "unused": 1000}
        result = one.run("op", "op\nprint v(b)")
        assert result.value("v(b)") == pytest.approx(3.3 / 4)
        assert one.change({"rtop": 3000.0, "unused": 1})["rtop"] == 3000


def test_dr10_a_parameter_that_reaches_no_device_fails_the_candidate(tt, tmp_path):
    with divider(tt, tmp_path) as one:
        with pytest.raises(session.SessionError, match=r"alterparam of unused moved no device value \(@r2\[resistance\]\)"):
            one.change({"unused": 5})


def test_a_parameter_without_a_probe_fails(tt, tmp_path):
    with divider(tt, tmp_path) as one:
        with pytest.raises(session.SessionError, match="nothere has no probed device"):
            one.change({"nothere": 1})
    with pytest.raises(session.SessionError, match="differ"):
        session.Session(deck("divider"), tt, tmp_path, params={"rtop": "2k"}, probes={})


@pytest.mark.parametrize("body, message", [("op\nprint nothere", "vector nothere is not available"),
                                           ("dc vsupply 0 3.3 0.1\nmeas dc vb_at_5v find v(b) at=5", "vb_at_5v.*out of interval"),
                                           ("op\nprint @nothere[resistance]", "no such device")],
                         ids=["vector", "measure", "device"])
def test_an_ngspice_error_fails_the_candidate(tt, tmp_path, body, message):
    with divider(tt, tmp_path) as one:
        with pytest.raises(session.SessionError, match=message):
            one.run("broken", body)
        assert one.run("again", "op\nprint v(b)").value("v(b)") == pytest.approx(1.1)


def test_a_missing_figure_is_never_read_as_zero(tt, tmp_path):
    with divider(tt, tmp_path) as one:
        result = one.run("op", "op\nlet vb_mv = v(b) * 1e3\nprint vb_mv")
    with pytest.raises(runner.RunError, match="printed no vref_mv"):
        result.value("vref_mv")
    with pytest.raises(runner.RunError, match="printed no vref_mv"):
        result.every("vref_mv")


@pytest.mark.parametrize("printed", ["nan", "1.0x3", ""])
def test_a_garbled_figure_fails(tt, tmp_path, printed):
    with divider(tt, tmp_path) as one:
        with pytest.raises(runner.RunError, match="not finite numbers"):
            one.run("garbled", f'echo "vb_mv = {printed}"')


def test_a_time_out_fails_and_the_next_candidate_starts_a_new_process(tt, tmp_path):
    with divider(tt, tmp_path, timeout=1) as one:
        with pytest.raises(runner.ToolError, match="did not finish running slow in the 1 s guard"):
            one.run("slow", "tran 1p 10m")
        assert one.process is None
        assert one.change({"rtop": "4k"}) == {"rtop": 4000, "unused": 1000}
        assert one.run("op", "op\nprint v(b)").value("v(b)") == pytest.approx(3.3 / 5)


def test_a_failed_operating_point_ends_the_process_and_the_next_candidate_starts_a_new_one(tt, tmp_path):
    with session.Session(deck("cubic"), tt, tmp_path, params={"start": "5e16"}, probes={"start": "@rstart[resistance]"}) as one:
        with pytest.raises(runner.NoOperatingPoint, match="while running op: ngspice found no operating point"):
            one.run("op", "op\nprint v(a)")
        assert one.process is None
        assert one.change({"start": "1e6"}) == {"start": 1e6}
        assert one.run("op", "op\nprint v(a)").value("v(a)") == pytest.approx(1, rel=1e-4)


def test_a_process_that_stops_fails(tt, tmp_path):
    with divider(tt, tmp_path) as one:
        with pytest.raises(session.SessionError, match="stopped while running quit"):
            one.run("quit", "quit")
        with pytest.raises(session.SessionError, match="is not running"):
            one.run("op", "op")


def test_a_missing_ngspice_fails(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(session.SessionError, match="ngspice is not found"):
        divider(tt, tmp_path / "run").start()


def test_a_deck_that_does_not_load_fails(tt, tmp_path):
    text = deck("divider").replace("R2 b 0 1k", "R2 b 0 1k\nXnothere b 0 nosubcircuit")
    with pytest.raises(session.SessionError, match="loading the deck"):
        session.Session(text, tt, tmp_path, params={"rtop": "2k", "unused": 1},
                        probes={"rtop": "@r1[resistance]", "unused": "@r2[resistance]"}).start()


@pytest.mark.parametrize("text, value", [("40.05u", 40.05e-6), ("2k", 2000), ("1meg", 1e6), ("3", 3), ("1.5e-3m", 1.5e-6), (7, 7)])
def test_parameter_values_with_a_scale(text, value):
    assert session.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["40.05x", "k", "", None, True])
def test_a_garbled_parameter_value_fails(text):
    with pytest.raises(session.SessionError, match="not a parameter value"):
        session.number(text)


def test_a_restart_keeps_the_log_of_the_process_before(tt, tmp_path):
    with divider(tt, tmp_path, timeout=1) as one:
        with pytest.raises(runner.ToolError, match="did not finish"):
            one.run("slow", "tran 1p 10m")
        one.change({"rtop": "4k"})
    log = (tmp_path / "session.log").read_text()
    assert log.count("source session.sp") == 2 and "tran 1p 10m" in log
