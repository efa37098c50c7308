import re
import time

import pytest

from lenta_sizer import runner, spec

from conftest import CASES, CONFIG

LIMITS = CASES / "limits"


@pytest.fixture(scope="module")
def tt():
    return runner.corner(CONFIG, "tt")


def cubic(start):
    return (LIMITS / "cubic.sp").read_text().replace(".param start=4e16", f".param start={start}")


def iterations(result):
    found = re.findall(r"Total iterations = (\d+)", result.log)
    assert len(found) == 1, result.log
    return int(found[0])


# FIRST TRY
def test_the_configured_limit_passes_a_first_try_of_100_iterations_and_fails_one_of_101(tt, tmp_path):
    assert "itl1=100" in tt.options.split()
    within = runner.run(cubic("4e16"), tt, tmp_path / "within")
    assert iterations(within) == 100 and within.value("v(a)") == pytest.approx(1, rel=1e-4)
    with pytest.raises(runner.NoOperatingPoint, match="no operating point within the iteration and stepping limits"):
        runner.run(cubic("5e16"), tt, tmp_path / "past")


def test_ngspice_raises_a_newton_limit_under_100_to_100(tt, tmp_path):
    # which is why itl2 = 20 in the dc bench caps no gmin step, source step or sweep point at 20 iterations
    text = cubic("1e6").replace(".option gminsteps=0 srcsteps=0", ".option gminsteps=0 srcsteps=0 itl1=30")
    assert iterations(runner.run(text, tt, tmp_path)) == 40


# STEPPING
def test_an_operating_point_that_no_stepping_finds_ends_after_dynamic_gmin_and_ten_source_steps(tt, tmp_path):
    start = time.monotonic()
    with pytest.raises(runner.NoOperatingPoint) as raised:
        runner.run((LIMITS / "floating.sp").read_text(), tt, tmp_path)
    assert time.monotonic() - start < 10
    message = str(raised.value)
    assert "Dynamic gmin stepping failed" in message and "source stepping failed" in message
    deck = (tmp_path / "run.sp").read_text()
    assert "itl2=50" in deck and "srcsteps=10" in deck


def test_the_stepping_after_dynamic_gmin_is_the_source_ladder_alone(tt):
    # true gmin stepping ran 15 minutes on one candidate, and the transient operating point is off
    options = dict(pair.split("=") for pair in tt.options.split())
    assert (options["gminsteps"], options["srcsteps"]) == ("1", "10")
    assert "set dyngmin" in tt.init and "set strict_errorhandling" in tt.init
    optran = next(line.split() for line in tt.init if line.startswith("optran "))
    assert optran[1:4] == ["1", options["gminsteps"], options["srcsteps"]] and float(optran[4]) == 0


def test_every_configuration_of_ours_takes_the_same_spice_section():
    for config in (CONFIG, CASES / "search/one_corner.toml", CASES / "search/two_corners.toml"):
        assert (spec.options(config), spec.init(config)) == (spec.options(CONFIG), spec.init(CONFIG)), config
