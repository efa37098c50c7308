import concurrent.futures
import copy
import dataclasses
import math
import re

import pytest

from lenta_sizer import runner, sizes, spec
from lenta_sizer.blocks.bandgap import hand, simulate

from conftest import ROOT

CONFIG = ROOT / "signoff/bandgap.toml"
STEP = 1e-3  # offset of a perturbed operating point, V
EQUAL = {"r2_segments": 2, "r5_segments": 2, "rz_segments": 0}  # the split of the plan, without Rz
NO_R5 = {"r2_segments": 4, "r5_segments": 0}  # the PTAT resistance of the shipped sizes in R2 alone
NO_RZ = {"rz_segments": 0}
RZ = {"rz_segments": 4, "rz_length": 93.2}     # about 96 kOhm in series with Cc


@pytest.fixture(scope="module")
def shipped_sizes():
    return sizes.load(ROOT / "sizes/bandgap.toml")


@pytest.fixture(scope="module")
def netlists(shipped_sizes):
    return simulate.rendered(shipped_sizes, "sizes/bandgap.toml")


@pytest.fixture(scope="module")
def at_tt(shipped_sizes, typical, netlists, tmp_path_factory):
    """(design, op, hand figures, sigma terms, simulated figures) at tt, with 40 mismatch samples."""
    one = hand.design(shipped_sizes, typical)
    op, simulated, _ = simulate.figures(netlists, typical, tmp_path_factory.mktemp("tt"), one.t2, samples=40)
    predicted, terms = hand.predict(one, op, shipped_sizes)
    return one, op, predicted, terms, simulated


def split(found_sizes, **resistor):
    changed = copy.deepcopy(found_sizes)
    changed["resistor"].update(resistor)
    return changed


def hand_and_simulated(found_sizes, corner, folder, runs):
    """(sizes, design, op, hand figures, simulated figures) at a corner from the runs named."""
    one = hand.design(found_sizes, corner)
    op, simulated, _ = simulate.figures(simulate.rendered(found_sizes, "sizes of the test"), corner, folder, one.t2, runs=runs)
    return found_sizes, one, op, hand.predict(one, op, found_sizes)[0], simulated


@pytest.fixture(scope="module")
def at_equal(shipped_sizes, typical, tmp_path_factory):
    """The equal split without Rz at tt: the operating points at tt and at 125 C with and without the leakage, and the
    loop bench."""
    return hand_and_simulated(split(shipped_sizes, **EQUAL), typical, tmp_path_factory.mktemp("equal"), ("tian", "hot", "hot_bare"))


@pytest.fixture(scope="module")
def without_r5(shipped_sizes, typical, tmp_path_factory):
    """No R5 and no Rz at tt: the operating points at tt and at 125 C with and without the leakage, and the loop bench."""
    return hand_and_simulated(split(shipped_sizes, **NO_R5, **NO_RZ), typical, tmp_path_factory.mktemp("no_r5"), ("tian", "hot", "hot_bare"))


@pytest.fixture(scope="module")
def without_r5_with_rz(shipped_sizes, typical, tmp_path_factory):
    return hand_and_simulated(split(shipped_sizes, **NO_R5, **RZ), typical, tmp_path_factory.mktemp("no_r5_rz"), ("tian",))


# HAND FIGURES AGAINST THE SIMULATION AT TT
def test_vref_within_1_percent(at_tt):
    assert at_tt[2]["vref_v"] == pytest.approx(at_tt[4]["vref_v"], rel=0.01)


def test_ptat_current_within_2_percent(at_tt):
    assert at_tt[2]["i_ptat_ua"] == pytest.approx(at_tt[4]["i_ptat_ua"], rel=0.02)


def test_vdd_min_within_50_mv(at_tt):
    assert at_tt[2]["vdd_min_v"] == pytest.approx(at_tt[4]["vdd_min_v"], abs=0.05)


@pytest.mark.parametrize("name", ["a5_db", "psrr0_db"])
def test_gain_and_psrr_within_3_db(at_tt, name):
    assert at_tt[2][name] == pytest.approx(at_tt[4][name], abs=3)


@pytest.mark.xfail(strict=False, reason="listed miss: A1(0) by hand reads about 16% under the simulation at tt, "
                   "since it divides by 1 + A5 j gmu Rb with the hand A5 of eq. (12), which is about 2 dB over the simulated A5")
def test_a1_within_10_percent(at_tt):
    assert at_tt[2]["a1"] == pytest.approx(at_tt[4]["a1"], rel=0.1)


@pytest.mark.parametrize("name", ["vce_t1_v", "vce_t2_v", "vce_t3_v", "vce_t4_v"])
def test_vce_of_every_npn13g2_within_10_mv(at_tt, name):
    assert at_tt[2][name] == pytest.approx(at_tt[4][name], abs=0.01)


def test_dr1_sigma_against_40_samples_within_20_percent(at_tt):
    assert at_tt[2]["sigma_vref_mv"] == pytest.approx(at_tt[4]["sigma_vref_mv"], rel=0.2)


def test_dr3_node_b_pole_within_a_factor_of_1_5(at_tt):
    assert 1 / 1.5 <= at_tt[2]["pole_b_hz"] / at_tt[4]["pole_b_hz"] <= 1.5


def test_dr3_phase_margin_at_10_pf_within_5_degrees_of_the_loop_bench(at_tt):
    assert at_tt[2]["pm_deg"] == pytest.approx(at_tt[4]["pm_deg"], abs=5)


@pytest.mark.parametrize("case", ["at_equal", "without_r5", "without_r5_with_rz"])
def test_phase_margin_of_each_split_at_10_pf_within_5_degrees_of_the_loop_bench(request, case):
    # Without R5 node b follows vref about twice as much and its pole falls, which took the bench from 59 to 28
    # degrees at tt, and the zero of Rz with Cc gives it back
    found = request.getfixturevalue(case)
    assert found[3]["pm_deg"] == pytest.approx(found[4]["pm_deg"], abs=5)


def test_white_noise_against_the_noise_bench_at_10_khz_within_25_percent(at_tt):
    # a factor of 2 in noise power is 41% in density
    assert at_tt[2]["noise_white_nv"] == pytest.approx(at_tt[4]["noise_white_nv"], rel=0.25)


def test_the_white_noise_is_the_sum_of_its_terms_and_r2_leads_at_tt(at_tt):
    # the shipped sizes have no R5
    terms = hand.noise_terms(at_tt[0], at_tt[1])
    assert set(terms) == {"T1", "T2", "T3", "T4", "R1", "R2", "R4", "Rx"}
    assert math.sqrt(sum(value ** 2 for value in terms.values())) * 1e9 == pytest.approx(at_tt[2]["noise_white_nv"], rel=1e-12)
    assert hand.largest(terms) == "R2"


@pytest.mark.parametrize("terms, largest", [({"T1": 2.0, "R2": 1.0}, "T1"), ({"R2": 1.0, "T1": 2.0}, "T1"),
                                            ({"T1": 1.0, "R2": 2.0}, "R2"), ({"R2": 2.0, "T1": 1.0}, "R2")])
def test_the_largest_term_in_both_orders(terms, largest):
    assert hand.largest(terms) == largest


def test_the_largest_of_no_terms_fails():
    with pytest.raises(ValueError):
        hand.largest({})


def test_dr8_leakage_shift_at_125c_within_30_percent(at_tt):
    assert at_tt[4]["leak_shift_125c_mv"] > 1
    assert at_tt[2]["leak_shift_125c_mv"] == pytest.approx(at_tt[4]["leak_shift_125c_mv"], rel=0.3)


def test_dr8_leakage_shift_at_the_equal_split_at_125c_within_30_percent(at_equal):
    assert at_equal[4]["leak_shift_125c_mv"] > 1
    assert at_equal[3]["leak_shift_125c_mv"] == pytest.approx(at_equal[4]["leak_shift_125c_mv"], rel=0.3)


def test_dr8_leakage_shift_without_r5_at_125c_within_30_percent(without_r5):
    assert without_r5[4]["leak_shift_125c_mv"] > 1
    assert without_r5[3]["leak_shift_125c_mv"] == pytest.approx(without_r5[4]["leak_shift_125c_mv"], rel=0.3)


def test_dr8_the_leakage_shift_without_r5_is_less_than_half_of_the_equal_split(at_equal, without_r5):
    # Lb weighs (rho + R5)/(R2 + R5), 0.98 at the equal split and 0.48 without R5, and Lc1 weighs -0.48 at both, so
    # the hand shift falls by more than 2 and a hand model off by that factor fails one of the two tests above
    equal, alone = at_equal[3], without_r5[3]
    assert (equal["leak_weight_b"], alone["leak_weight_b"]) == pytest.approx((0.98, 0.48), abs=0.01)
    assert (equal["leak_weight_c1"], alone["leak_weight_c1"]) == pytest.approx((-0.48, -0.48), abs=0.01)
    assert 2 < equal["leak_shift_125c_mv"] / alone["leak_shift_125c_mv"] < 2.6
    assert 2 < at_equal[4]["leak_shift_125c_mv"] / without_r5[4]["leak_shift_125c_mv"] < 2.6


# DR-14
def test_dr14_hand_slope_of_dvbe_within_1_percent(typical, netlists, tmp_path):
    cells = netlists.includes(tmp_path / "cells")
    found = {}
    for temp in (17.0, 37.0):
        result = simulate.run(simulate.bench_deck("core", cells), dataclasses.replace(typical, temp=temp), tmp_path / f"t{temp:g}")
        found[temp] = result.value("dvbe_mv") * 1e-3
    simulated = (found[37.0] - found[17.0]) / 20
    card = hand.design(sizes.load(ROOT / "sizes/bandgap.toml"), typical).hbt
    assert hand.dvbe_slope(card, 27.0, 8) == pytest.approx(simulated, rel=0.01)
    # the literal slope k/q ln 8 is about 6% low, more than the test allows
    assert simulated / (hand.BOLTZMANN_OVER_CHARGE * math.log(8)) > 1.05


# DR-1 SENSITIVITIES AGAINST PERTURBED OPERATING POINTS
def offset(text, device, terminal, net):
    """The core or block netlist with a 1 mV source in series with one terminal of every unit of a device."""
    pattern = re.compile(rf"(?m)^(X{device}_\d+)((?: \S+){{{terminal}}}) {net} ")
    changed, count = pattern.subn(rf"\1\2 {net}_moved ", text)
    assert count
    end = ".ends bandgap_core" if "bandgap_core" in text.split("\n")[0] else ".ends bandgap"
    return changed.replace(end, f"Vmoved {net} {net}_moved {STEP}\n{end}")


def longer(text, device, factor):
    changed, count = re.subn(rf"(?m)^(X{device}_\d+ .* l=)([\d.]+)u$", lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.6g}u", text)
    assert count
    return changed


SENSITIVITIES = ["t1", "t2", "pair", "r1", "r4", "r2", "r5", "rx"]
RESISTORS = {"r1": "R1", "r4": "R4", "r2": "R2", "r5": "R5", "rx": "Rx"}


def perturbed_runs(netlists, corner, folder, names):
    """Vref of the nominal and of each perturbed netlist."""
    factor = 1.01
    cases = {
        "nominal": netlists,
        "t1": dataclasses.replace(netlists, core=offset(netlists.core, "T1", 1, "a")),
        "t2": dataclasses.replace(netlists, core=offset(netlists.core, "T2", 1, "c1")),
        "pair": dataclasses.replace(netlists, block=offset(netlists.block, "T4", 1, "b")),
        **{name: dataclasses.replace(netlists, block=longer(netlists.block, device, factor)) for name, device in RESISTORS.items() if name in names},
    }
    cells = {name: case.includes(folder / f"{name}_cells") for name, case in cases.items()}

    def one(name):
        return name, simulate.run(simulate.op_deck(cells[name]), corner, folder / name)

    with concurrent.futures.ThreadPoolExecutor(simulate.workers()) as pool:
        results = dict(pool.map(one, cases))
    return results, factor, cells["nominal"]


@pytest.fixture(scope="module")
def perturbed(shipped_sizes, typical, tmp_path_factory):
    """Vref of the nominal and of each perturbed netlist at tt, at the equal split and without R5."""
    equal = simulate.rendered(split(shipped_sizes, **EQUAL), "sizes of the test")
    no_r5 = simulate.rendered(split(shipped_sizes, **NO_R5, **NO_RZ), "sizes of the test")
    return {"equal": perturbed_runs(equal, typical, tmp_path_factory.mktemp("perturbed"), SENSITIVITIES),
            "no_r5": perturbed_runs(no_r5, typical, tmp_path_factory.mktemp("perturbed_no_r5"), [name for name in SENSITIVITIES if name != "r5"])}


@pytest.mark.parametrize("at, name", [("equal", name) for name in SENSITIVITIES] + [("no_r5", name) for name in SENSITIVITIES if name != "r5"])
def test_dr1_each_sensitivity_against_a_perturbed_operating_point_within_10_percent(perturbed, shipped_sizes, typical, at, name):
    # the offset in series with T4's base weighs about 1.14 at the equal split and 0.51 without R5 (DR-23)
    results, factor, cells = perturbed[at]
    found = split(shipped_sizes, **EQUAL) if at == "equal" else split(shipped_sizes, **NO_R5, **NO_RZ)
    one = hand.design(found, typical)
    op = simulate.operating_point(results["nominal"], cells)
    shift = results[name].value("v(vref)") - results["nominal"].value("v(vref)")
    if name in ("t1", "t2", "pair"):
        simulated = shift / STEP
    else:
        count, length, width = getattr(one, f"{'r1' if name == 'r4' else name}_segment")
        card = hand.models.rppd("typ")
        relative = hand.resistance(length * factor, width, card, 27.0) / hand.resistance(length, width, card, 27.0) - 1
        simulated = shift / relative
    assert hand.sensitivities(one, op)[name] == pytest.approx(simulated, rel=0.1)


def test_without_r5_r5_has_no_sensitivity_and_no_term(without_r5, shipped_sizes, typical):
    found, one, op = without_r5[:3]
    assert hand.sensitivities(one, op)["r5"] == 0
    assert "R5" not in hand.sigma_terms(one, op, found) and "R5" not in hand.noise_terms(one, op)
    equal = split(shipped_sizes, **EQUAL)
    assert "R5" in hand.sigma_terms(hand.design(equal, typical), op, equal)


def test_the_early_shift_without_r5_against_the_vbe_of_t1_and_t2_at_both_splits_within_20_percent(at_equal, without_r5):
    # At one collector current VBE(T1) rises and VBE(T2) falls by nf VT I (R2 - R5)/(2 vef) against the equal split,
    # about 4 uV each, which the operating points of the two splits show at the same corner
    one, op = without_r5[1], without_r5[2]
    vt = hand.emission(one.hbt, one.temp) * hand.thermal(one.temp)
    moved = {name: op[name]["vbe"] - at_equal[2][name]["vbe"] - vt * math.log(op[name]["ic"] / at_equal[2][name]["ic"]) for name in ("t1", "t2")}
    slopes = hand.sensitivities(one, op)
    simulated = (slopes["t1"] * moved["t1"] + slopes["t2"] * moved["t2"]) * 1e3
    assert at_equal[3]["early_shift_mv"] == 0
    assert without_r5[3]["early_shift_mv"] == pytest.approx(simulated, rel=0.2)


# HAND MODEL OF THE KIT
def test_leakage_per_unit_at_125c_is_the_measured_one():
    # 86 pA and 229 pA were read off the kit's model at 125 C with the collector reverse-biased
    assert hand.leakage(hand.models.npn13g2(1), 125) == pytest.approx(86e-12, rel=0.03)
    assert hand.leakage(hand.models.npn13g2(4), 125) == pytest.approx(229e-12, rel=0.03)


@pytest.mark.parametrize("length, width, temp, ohms", [(20, 1, 27, 5208.34), (40, 1, 27, 10346.68), (80, 1, 27, 20623.36),
                                                        (40, 2, 27, 5203.99), (40, 1, 125, 10550.85)])
def test_rppd_resistance_against_ngspice(length, width, temp, ohms):
    # ohms were simulated on single rppd devices at 50 mV, res_typ
    assert hand.resistance(length, width, hand.models.rppd("typ"), temp) == pytest.approx(ohms, rel=5e-4)


def test_first_sizes_keep_the_hot_corner_under_the_iq_row_with_margin(shipped_sizes):
    corners = list(runner.corners(CONFIG).values())
    rows = spec.load(CONFIG)[1]
    first, figures = hand.first_sizes(rows, shipped_sizes, corners)
    assert figures["hot_corner"] in ("ff_hot_high", "ff_hot_low")
    assert figures["iq_typical_ua"] * figures["hot_ratio"] == pytest.approx(10 / 1.1, rel=1e-9)
    assert first["amplifier.j"][0] % 4 == 0 and figures["pair_sigma_mv"] <= hand.PAIR_SHARE * figures["core_sigma_mv"]


def test_first_sizes_keep_the_segment_counts_and_put_the_zero_of_rz_on_the_node_b_pole(shipped_sizes):
    corners = list(runner.corners(CONFIG).values())
    rows = spec.load(CONFIG)[1]
    found = split(shipped_sizes, **NO_R5, **RZ)
    first, figures = hand.first_sizes(rows, found, corners)
    assert not {"resistor.r2_segments", "resistor.r5_segments", "resistor.rz_segments"} & set(first)
    card = hand.models.rppd("typ")
    ptat = hand.resistance(first["resistor.r2_length"][0], 1.0, card, 27.0, 4)
    assert hand.dvbe(hand.models.npn13g2(), 27.0, 8) / ptat * 1e6 == pytest.approx(figures["branch_ua"], rel=1e-3)
    rz = hand.resistance(first["resistor.rz_length"][0], 1.0, card, 27.0, 4)
    assert 1 / (2 * math.pi * rz * hand.design(found, temp=27.0).cc) / 1e3 == pytest.approx(figures["pole_b_khz"], rel=1e-3)
    assert "resistor.rz_length" not in hand.first_sizes(rows, split(shipped_sizes, **NO_R5, **NO_RZ), corners)[0]


@pytest.mark.parametrize("key, width", [("r1", 1.0), ("r2", 2.0), ("r5", 2.0), ("rx", 1.0), ("rz", 1.0)])
def test_the_width_of_each_resistor(shipped_sizes, key, width):
    assert hand.width(split(shipped_sizes, r2_width=2.0), key) == width


def test_the_width_of_an_unknown_resistor_fails(shipped_sizes):
    with pytest.raises(sizes.SizesError, match="no resistor 'r3'"):
        hand.width(shipped_sizes, "r3")


def test_first_sizes_refuse_an_iq_row_in_other_units(shipped_sizes):
    rows = [dataclasses.replace(row, unit="mA") if row.name == "iq" else row for row in spec.load(CONFIG)[1]]
    with pytest.raises(sizes.SizesError, match="no maximum in uA"):
        hand.first_sizes(rows, shipped_sizes, list(runner.corners(CONFIG).values()))


def test_a_missing_device_in_the_operating_point_fails(at_tt, shipped_sizes):
    one, op = at_tt[0], dict(at_tt[1])
    del op["m2"]
    with pytest.raises(KeyError):
        hand.predict(one, op, shipped_sizes)
