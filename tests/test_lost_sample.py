import re

import pytest

from lenta_sizer import runner
from lenta_sizer.blocks.bandgap import simulate

from conftest import CASES, CONFIG

# The netlists of sizes/bandgap.toml at N1 = 112, in which sample 494 of seed 25122026 at ff_hot_high found no operating
# point in the dc bench without the raised Newton limit (signoff sim ... dc --samples 500 --seed 25122026)
LOST = CASES / "lost_sample"
SEED = 220260494
# signoff sim of the repaired bench on these netlists, run folder ff_hot_high_sample_220260494
VREF_MV = 1032.7649378
RAISED_LIMIT = "\n.option itl1=500\n"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    netlists = simulate.Netlists((LOST / "bandgap_core.spice").read_text(), (LOST / "bandgap.spice").read_text())
    return netlists.includes(tmp_path_factory.mktemp("lost") / "cells")


def test_the_bench_raises_the_newton_limit():
    assert RAISED_LIMIT in simulate.bench("dc")


def test_the_repaired_bench_finds_the_lost_sample(cells, tmp_path):
    corner = runner.corner(CONFIG, "ff_hot_high")
    result = simulate.run(simulate.bench_deck("dc", cells), corner, tmp_path / "run", seed=SEED, mismatch=True)
    assert result.value("vref_mv") == pytest.approx(VREF_MV, abs=1e-3)
    assert 2.5 <= result.value("core_ua") <= 12


def test_forty_samples_at_ss_cold_low_read_as_before(cells, tmp_path):
    corner = runner.corner(CONFIG, "ss_cold_low")
    repaired = simulate.bench_deck("dc", cells)
    before = re.sub(r"(?m)^\* Each shorted.*\n(?:\*.*\n)*\.option itl1=500\n", "", repaired)
    assert before != repaired and "itl1" not in before
    jobs = {(name, seed): (deck, corner, tmp_path / f"{name}_{seed}", {"seed": seed, "mismatch": True})
            for name, deck in (("before", before), ("repaired", repaired)) for seed in range(1, 41)}
    results = simulate.run_many(jobs)
    for seed in range(1, 41):
        for name in ("vref_mv", "core_ua", "iq_ua", "vce_max_v"):
            assert results["repaired", seed].value(name) == pytest.approx(results["before", seed].value(name), abs=1e-3 if name == "vref_mv" else 1e-6)
