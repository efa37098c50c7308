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


def test_the_bench_sets_its_own_gmin_step_threshold():
    assert LIMIT in simulate.bench("dc")


def test_the_bench_finds_the_lost_sample(cells, tmp_path):
    corner = runner.corner(CONFIG, "ff_hot_high")
    result = simulate.run(simulate.bench_deck("dc", cells), corner, tmp_path / "run", seed=SEED, mismatch=True)
    assert result.value("vref_mv") == pytest.approx(VREF_MV, abs=1e-3)
    assert 2.5 <= result.value("core_ua") <= 12


def test_without_its_threshold_the_bench_loses_the_sample_in_seconds(cells, tmp_path):
    corner = runner.corner(CONFIG, "ff_hot_high")
    deck = simulate.bench_deck("dc", cells).replace(LIMIT, "\n")
    with pytest.raises(simulate.SimulationError, match="no operating point"):
        simulate.run(deck, corner, tmp_path / "run", seed=SEED, mismatch=True, timeout=120)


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
