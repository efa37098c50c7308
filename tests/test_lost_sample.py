import dataclasses
import re

import pytest

from lenta_sizer import runner
from lenta_sizer.blocks.bandgap import simulate

from conftest import CASES, CONFIG

# The netlists of sizes/bandgap.toml at N1 = 112, in which sample 494 of seed 25122026 at ff_hot_high found no operating
# point in the dc bench at ngspice's default limits (signoff sim ... dc --samples 500 --seed 25122026)
LOST = CASES / "lost_sample"
SEED = 220260494
# signoff sim of the bench with 500 Newton steps and true gmin stepping on these netlists, run folder
# ff_hot_high_sample_220260494, before the limits by count
VREF_MV = 1032.7649378
LIMIT = "\n.option itl2=20\n"
# the dc bench and the options before the limits by count
BEFORE_LIMIT = "\n.option itl1=500\n"
BEFORE_OPTIONS = "reltol=1e-4"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    netlists = simulate.Netlists((LOST / "bandgap_core.spice").read_text(), (LOST / "bandgap.spice").read_text())
    return netlists.includes(tmp_path_factory.mktemp("lost") / "cells")


# THE CAUSE
def tied_unit(emitters):
    return (f"one npn13G2 with every terminal on gnd\nX1 0 0 0 0 npn13G2 Nx={emitters}\nV1 a 0 1\nR1 a 0 1k\n"
            ".control\nop\nprint v(a)\n.endc\n.end\n")


@pytest.mark.parametrize("corner, emitters, temp, stepped", [
    ("tt", 1, 27.0, True), ("ff_hot_high", 1, 20.0, True), ("ff_hot_high", 1, 125.0, True),
    ("tt", 1, 0.0, False), ("ff_hot_high", 1, 0.0, False), ("ss_cold_low", 1, 0.0, False), ("tt", 4, 27.0, False)])
def test_a_tied_one_emitter_unit_fails_the_first_try_from_20_c(tmp_path, corner, emitters, temp, stepped):
    # The dummies of the core. VBIC starts every junction at its critical voltage, and from there the Newton iterates of
    # a one-emitter unit with its terminals tied do not settle from 20 C up in the HBT's bcs section (25 C in typ).
    at = dataclasses.replace(runner.corner(CONFIG, corner), temp=temp)
    result = simulate.run(tied_unit(emitters), at, tmp_path)
    assert result.value("v(a)") == pytest.approx(1)
    assert ("Starting dynamic gmin stepping" in result.log) == stepped


def test_the_bench_sets_its_own_gmin_step_threshold():
    assert LIMIT in simulate.bench("dc")


def test_the_bench_finds_the_lost_sample_without_gmin_stepping(cells, tmp_path):
    corner = runner.corner(CONFIG, "ff_hot_high")
    result = simulate.run(simulate.bench_deck("dc", cells), corner, tmp_path / "run", seed=SEED, mismatch=True)
    assert result.value("vref_mv") == pytest.approx(VREF_MV, abs=1e-3)
    assert 2.5 <= result.value("core_ua") <= 12
    assert "gmin stepping" not in result.log


def started_at_27_c(deck):
    """A copy of the bench that takes its first operating point at 27 C, where the one-emitter dummies fail the first
    try and dynamic gmin stepping follows, as a failed point of the sweep does."""
    copy = deck.replace("\nlet start = 0\n", "\nlet start = 27\n")
    assert copy != deck
    return copy


@pytest.mark.xfail(strict=False, reason="since the benches gained Re2 on e2 and the nodesets of c1 and e2 that fit every split "
                                        "of R2 and R5 (2026-12-26), the copy started at 27 C finds sample 494 without itl2 = 20 too")
def test_started_at_27_c_the_bench_needs_its_threshold_and_finds_the_sample_with_it(cells, tmp_path):
    corner = runner.corner(CONFIG, "ff_hot_high")
    deck = started_at_27_c(simulate.bench_deck("dc", cells))
    result = simulate.run(deck, corner, tmp_path / "with", seed=SEED, mismatch=True)
    assert result.value("vref_mv") == pytest.approx(VREF_MV, abs=1e-3)
    assert "Dynamic gmin stepping completed" in result.log
    with pytest.raises(simulate.SimulationError, match="no operating point"):
        simulate.run(deck.replace(LIMIT, "\n"), corner, tmp_path / "without", seed=SEED, mismatch=True, timeout=120)


# The control section of the dc bench before the start at 0 C: the sweep from 27 C in eight steps
BEFORE_THE_REMEDY = """.control
set numdgt=10
let corner = $temp
let start = 27
let step = (corner - 27) / 8
if abs(step) < 0.01
  let start = corner - 0.1
  let step = 0.1
end
dc temp $&start $&corner $&step
let last = length(v(vref)) - 1
let vref_mv = v(vref)[last] * 1e3
let iq_ua = -i(vsupply)[last] * 1e6
let core_ua = i(vsense)[last] * 1e6
compose vce values v(xdut.c1)[last] v(xdut.b)[last]-v(xdut.e2)[last] v(xdut.y)[last] v(xdut.x)[last]
let vce_max_v = vecmax(vce)
print vref_mv iq_ua vce_max_v core_ua
.endc
"""


def test_forty_samples_at_ff_hot_high_read_as_before_the_start_at_0_c(cells, tmp_path):
    corner = runner.corner(CONFIG, "ff_hot_high")
    now = simulate.bench_deck("dc", cells)
    before = re.sub(r"(?s)\.control\n.*?\.endc\n", lambda match: BEFORE_THE_REMEDY, now)
    assert before != now and "let start = 27" in before and "let start = 0" not in before
    jobs = {(name, seed): (deck, corner, tmp_path / f"{name}_{seed}", {"seed": seed, "mismatch": True})
            for name, deck in (("before", before), ("now", now)) for seed in range(1, 41)}
    results = simulate.run_many(jobs)
    for seed in range(1, 41):
        assert "gmin stepping" in results["before", seed].log and "gmin stepping" not in results["now", seed].log
        assert results["now", seed].value("vref_mv") == pytest.approx(results["before", seed].value("vref_mv"), abs=1e-3)
        for name in ("core_ua", "iq_ua", "vce_max_v"):
            assert results["now", seed].value(name) == pytest.approx(results["before", seed].value(name), rel=1e-5)


def test_forty_samples_at_ss_cold_low_read_as_before_the_limits_by_count(cells, tmp_path):
    corner = runner.corner(CONFIG, "ss_cold_low")
    now = simulate.bench_deck("dc", cells)
    before = now.replace(re.search(r"\n\* Dynamic gmin stepping lost.*?\.option itl2=20\n", now, re.S).group(0), BEFORE_LIMIT)
    assert before != now and "itl2" not in before
    old = dataclasses.replace(corner, options=BEFORE_OPTIONS, init=())
    jobs = {(name, seed): (deck, at, tmp_path / f"{name}_{seed}", {"seed": seed, "mismatch": True})
            for name, deck, at in (("before", before, old), ("now", now, corner)) for seed in range(1, 41)}
    results = simulate.run_many(jobs)
    for seed in range(1, 41):
        for name in ("vref_mv", "core_ua", "iq_ua", "vce_max_v"):
            assert results["now", seed].value(name) == pytest.approx(results["before", seed].value(name), abs=1e-3 if name == "vref_mv" else 1e-6)
