import concurrent.futures
import dataclasses
import math
import re

import pytest
from scipy import optimize

from lenta_sizer import models, sizes, spec
from lenta_sizer.blocks.bandgap import hand, simulate

from conftest import CASES, CONFIG, ROOT

BOLTZMANN = 1.380649e-23
STEP_V = 0.01          # step of the line bench's sweeps
GUARDED = ("line", "noise", "psrr")
FIGURES = {"line": ("line_reg_mv_per_v", "vdd_min_v"),
           "noise": ("noise_100hz_nv", "noise_10khz_nv", "noise_10hz_100khz_uv", "noise_0p1hz_10hz_uv"),
           "psrr": ("psrr_1hz_db", "psrr_100hz_db", "psrr_10khz_db")}


def stand_in_deck(bench, core_ua=5.0, vref=1.03, slope=2e-4, knee=2.2, fall=0.2, resistance=1e6):
    """A bench on a stand-in whose vref, its line, its collapse, its noise and its core current are given."""
    resistor = sizes.load(ROOT / "sizes/bandgap.toml")["resistor"]
    segment = hand.resistance(resistor["rx_length"], resistor["width"], models.rppd("typ"), 27.0)
    lines = (f".include {CASES / 'line_stand_in.spice'}\n.param stand_vref={vref} stand_slope={slope} stand_knee={knee} "
             f"stand_fall={fall} stand_r={resistance} core_drop={core_ua * 1e-6 * resistor['rx_segments'] * segment}\n")
    return simulate.bench_deck(bench, simulate.Cells(lines, frozenset({"n"}), {}))


def printed(result, bench):
    return [name for name in FIGURES[bench] if name in result.values]


# LINE BENCH ON A STAND-IN
def collapse(vref, slope, knee, fall):
    """The supply below 3.3 V at which the stand-in's vref first leaves 1% of its value at 3.3 V."""
    def error(vdd):
        shift = slope * (vdd - 3.3) - fall * max(0.0, knee - vdd)
        return abs(shift) - 0.01 * vref
    return optimize.brentq(error, 1.8, 3.3 - 1e-9)


@pytest.mark.parametrize("slope", [2e-4, -2e-4, 5e-4])
def test_line_regulation_is_the_magnitude_of_the_slope_in_either_sense(tmp_path, typical, slope):
    result = simulate.run(stand_in_deck("line", slope=slope), typical, tmp_path)
    assert result.value("line_reg_mv_per_v") == pytest.approx(abs(slope) * 1e3, rel=1e-6)


@pytest.mark.parametrize("knee, fall", [(2.2, 0.2), (2.45, 0.05), (2.0, 1.0)])
def test_vdd_min_of_a_collapse_at_a_known_supply_within_one_step(tmp_path, typical, knee, fall):
    result = simulate.run(stand_in_deck("line", knee=knee, fall=fall), typical, tmp_path)
    assert result.value("vdd_min_v") == pytest.approx(collapse(1.03, 2e-4, knee, fall), abs=STEP_V)


def test_a_vref_within_1_percent_down_to_the_end_of_the_sweep_prints_1_8_v(tmp_path, typical):
    result = simulate.run(stand_in_deck("line", knee=1.5), typical, tmp_path)
    assert result.value("vdd_min_v") == pytest.approx(1.8, abs=1e-9)
    assert "Vref stays within 1% down to 1.8 V" in result.log


@pytest.mark.parametrize("sweep, shortened", [("dc vsupply 3.3 1.8 -0.01", "dc vsupply 3.3 2.0 -0.01"),
                                              ("dc vsupply 3.3 3.6 0.01", "dc vsupply 3.3 3.5 0.01")])
def test_a_sweep_that_stops_early_fails_both_figures(tmp_path, typical, sweep, shortened):
    deck = stand_in_deck("line")
    assert sweep in deck
    result = simulate.run(deck.replace(sweep, shortened), typical, tmp_path)
    assert printed(result, "line") == [] and "stopped early" in result.log


# CORE-CURRENT WINDOW, DR-20
@pytest.fixture(scope="module")
def window_runs(typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("window")
    cases = [(bench, core_ua) for bench in GUARDED for core_ua in (2.47, 2.53, 11.9, 12.1)]
    with concurrent.futures.ThreadPoolExecutor(simulate.workers()) as pool:
        futures = {case: pool.submit(simulate.run, stand_in_deck(case[0], core_ua=case[1]), typical, folder / f"{case[0]}_{case[1]}")
                   for case in cases}
        return {case: future.result() for case, future in futures.items()}


@pytest.mark.parametrize("bench", GUARDED)
@pytest.mark.parametrize("core_ua, inside", [(2.47, False), (2.53, True), (11.9, True), (12.1, False)])
def test_dr20_figures_only_inside_the_core_ua_window(window_runs, bench, core_ua, inside):
    result = window_runs[(bench, core_ua)]
    assert result.value("core_ua") == pytest.approx(core_ua, rel=1e-3)
    assert printed(result, bench) == (list(FIGURES[bench]) if inside else [])
    assert ("outside the core_ua window" in result.log) is not inside


@pytest.mark.xfail(strict=False, reason="at the sizes without R5 and with Rz, ngspice at its default stepping finds no "
                                        "operating point with the output held at 0 V (timestep too small at the first point of "
                                        "the sweep), so the bench prints no figure at all, which fails the row too")
@pytest.mark.parametrize("bench", GUARDED)
def test_dr20_a_block_held_in_the_zero_current_state_fails_its_figures(netlists, typical, tmp_path, bench):
    # the amplifier output is held at 0 V, as in the dc bench's test of DR-9, at ngspice's default stepping and reltol
    deck = simulate.bench_deck(bench, netlists.includes(tmp_path / "cells"))
    deck = re.sub(r"(?ms)^\.nodeset.*?(?=^\.control)", "Vheld xdut.out 0 0\n", deck)
    result = simulate.run(deck, dataclasses.replace(typical, options="", init=()), tmp_path / "run")
    assert result.value("core_ua") < 0.01
    assert printed(result, bench) == [] and "outside the core_ua window" in result.log


@pytest.mark.parametrize("bench", GUARDED + ("startup",))
def test_the_window_of_each_bench_is_the_core_ua_row(bench):
    row = spec.named(spec.load(CONFIG)[1], "core_ua")
    text = (ROOT / f"benches/{bench}.sp").read_text()
    assert re.findall(r"(?m)^\s*set core_low_ua = (\S+)$", text) == [f"{row.min:g}"]
    assert re.findall(r"(?m)^\s*set core_high_ua = (\S+)$", text) == [f"{row.max:g}"]


# NOISE BENCH ON A STAND-IN
@pytest.fixture(scope="module")
def resistor_noise(typical, tmp_path_factory):
    return simulate.run(stand_in_deck("noise", resistance=1e6), typical, tmp_path_factory.mktemp("noise"))


def test_spot_noise_of_a_resistor_is_4ktr_within_2_percent(resistor_noise, typical):
    density = math.sqrt(4 * BOLTZMANN * (typical.temp + hand.KELVIN) * 1e6)
    for name in ("noise_100hz_nv", "noise_10khz_nv"):
        assert resistor_noise.value(name) == pytest.approx(density * 1e9, rel=0.02)


@pytest.mark.parametrize("name, low, high", [("noise_0p1hz_10hz_uv", 0.1, 10), ("noise_10hz_100khz_uv", 10, 100e3)])
def test_integrated_noise_of_a_resistor_is_4ktr_times_the_band_within_2_percent(resistor_noise, typical, name, low, high):
    power = 4 * BOLTZMANN * (typical.temp + hand.KELVIN) * 1e6 * (high - low)
    assert resistor_noise.value(name) == pytest.approx(math.sqrt(power) * 1e6, rel=0.02)


def test_a_grid_without_10_khz_fails_the_noise_figures(tmp_path, typical):
    deck = stand_in_deck("noise")
    assert "noise v(vref) vsupply dec 20 10 100k" in deck
    result = simulate.run(deck.replace("noise v(vref) vsupply dec 20 10 100k", "noise v(vref) vsupply dec 20 11 110k"), typical, tmp_path)
    assert printed(result, "noise") == [] and "misses 100 Hz or 10 kHz" in result.log


# SHIPPED BLOCK
@pytest.fixture(scope="module")
def shipped_runs(netlists, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("shipped")
    cells = netlists.includes(folder / "cells")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {bench: pool.submit(simulate.run, simulate.bench_deck(bench, cells), typical, folder / bench) for bench in ("line", "psrr")}
        return {bench: future.result() for bench, future in futures.items()}


def test_line_regulation_within_2_db_of_the_rejection_at_1_hz(shipped_runs):
    line = 20 * math.log10(shipped_runs["line"].value("line_reg_mv_per_v") * 1e-3)
    assert line == pytest.approx(-shipped_runs["psrr"].value("psrr_1hz_db"), abs=2)


def test_the_line_bench_reads_the_core_current_of_the_psrr_bench_at_tt(shipped_runs):
    row = spec.named(spec.load(CONFIG)[1], "core_ua")
    assert row.within(shipped_runs["line"].value("core_ua"))
    assert shipped_runs["line"].value("core_ua") == pytest.approx(shipped_runs["psrr"].value("core_ua"), rel=1e-6)
