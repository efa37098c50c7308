import dataclasses
import re

import pytest

from lenta_sizer import runner, sizes, spec
from lenta_sizer.blocks.bandgap import simulate

from conftest import CONFIG, ROOT


# DR-15
def test_dr15_the_unopened_netlist_gives_the_dc_bench_vref(netlists, typical, tmp_path):
    cells = netlists.includes(tmp_path / "cells")
    opened = simulate.Netlists(netlists.core, simulate.opened(netlists.block)).includes(tmp_path / "opened")
    bench = simulate.run(simulate.bench_deck("dc", cells), typical, tmp_path / "dc")
    own = simulate.run(simulate.op_deck(cells), typical, tmp_path / "op")
    loop = simulate.run(simulate.open_loop_deck(opened, supply=False).replace("ac dec 20 1 1e8", "op\nprint v(vref)\nac dec 20 1 1e8"),
                        typical, tmp_path / "loop")
    assert own.value("v(vref)") * 1e3 == pytest.approx(bench.value("vref_mv"), abs=1e-3)
    assert loop.value("v(vref)") * 1e3 == pytest.approx(bench.value("vref_mv"), abs=0.01)


# DR-9
@pytest.fixture(scope="module")
def core_ua_row():
    return spec.named(spec.load(CONFIG)[1], "core_ua")


def test_dr9_core_ua_passes_at_the_shipped_sizes(netlists, typical, tmp_path, core_ua_row):
    result = simulate.run(simulate.bench_deck("dc", netlists.includes(tmp_path / "cells")), typical, tmp_path / "run")
    assert core_ua_row.within(result.value("core_ua"))


@pytest.mark.xfail(strict=False, reason="at the sizes without R5 and with Rz, ngspice at its default stepping finds no "
                                        "operating point with the output held at 0 V (timestep too small at the first point of "
                                        "the sweep), so the bench prints no figure at all, which fails the row too")
def test_dr9_core_ua_fails_in_the_zero_current_state(netlists, typical, tmp_path, core_ua_row):
    # the amplifier output is held at 0 V, which leaves M1 and the core without current. ngspice finds that dead
    # state without nodesets at its default stepping and reltol: with nodesets of 0 V, or with the configuration's
    # reltol = 1e-4, it stops with 'timestep too small' at the first point of the dc bench's sweep
    deck = simulate.bench_deck("dc", netlists.includes(tmp_path / "cells"))
    deck = re.sub(r"(?ms)^\.nodeset.*?(?=^\.control)", "Vheld xdut.out 0 0\n", deck)
    result = simulate.run(deck, dataclasses.replace(typical, options="", init=()), tmp_path / "run")
    assert result.value("core_ua") < 0.01
    assert not core_ua_row.within(result.value("core_ua"))


@pytest.mark.parametrize("value, met", [(2.49, False), (2.5, True), (12, True), (12.01, False)])
def test_core_ua_row_just_past_each_limit(core_ua_row, value, met):
    assert core_ua_row.within(value) is met


@pytest.mark.parametrize("bench", ["dc", "startup", "psrr", "line", "noise"])
def test_the_core_current_copy_of_rx_has_the_geometry_of_the_sizes(bench):
    found = sizes.load(ROOT / "sizes/bandgap.toml")["resistor"]
    text = (ROOT / f"benches/{bench}.sp").read_text()
    assert f".param rx_segments = {found['rx_segments']}\n" in text
    assert f".param rx_length = {found['rx_length']:g}u\n" in text
    assert f".param rx_width = {found['width']:g}u\n" in text


def test_the_core_current_is_the_current_of_rx(netlists, typical, tmp_path):
    result = simulate.run(simulate.op_deck(netlists.includes(tmp_path / "cells")).replace(
        "print iq_ua", "print iq_ua\nprint @n.xdut.xrx_1.nr1[ibody]"), typical, tmp_path / "op")
    bench = simulate.run(simulate.bench_deck("dc", netlists.includes(tmp_path / "cells")), typical, tmp_path / "dc")
    assert bench.value("core_ua") == pytest.approx(abs(result.device("n.xdut.xrx_1.nr1", "ibody")) * 1e6, rel=0.01)


# WORST OF SEVERAL, IN BOTH ORDERS
def bench_lines(name, prefixes):
    return [line.strip() for line in (ROOT / f"benches/{name}.sp").read_text().split("\n") if line.strip().startswith(prefixes)]


def scalars(tmp_path, typical, lines, names):
    deck = "scalar check\nR1 a 0 1\nV1 a 0 1\n.control\nset numdgt=10\nop\n" + "\n".join(lines) + f"\nprint {' '.join(names)}\n.endc\n.end\n"
    return simulate.run(deck, typical, tmp_path)


@pytest.mark.parametrize("hot, cold", [((1.030, 1.020), (1.025, 1.010)), ((1.025, 1.010), (1.030, 1.020)),
                                       ((1.030, 1.005), (1.025, 1.010)), ((1.025, 1.010), (1.030, 1.005))])
def test_the_box_picks_the_greatest_and_least_of_both_halves(tmp_path, typical, hot, cold):
    given = [f"let hot_max = {hot[0]}", f"let hot_min = {hot[1]}", f"let cold_max = {cold[0]}", f"let cold_min = {cold[1]}"]
    result = scalars(tmp_path, typical, given + bench_lines("tempco", ("let vmax", "let vmin")), ["vmax", "vmin"])
    assert result.value("vmax") == pytest.approx(max(hot[0], cold[0])) and result.value("vmin") == pytest.approx(min(hot[1], cold[1]))


@pytest.mark.parametrize("order", [(0.5, 1.2, 0.9, 1.1), (1.2, 0.5, 1.1, 0.9), (0.9, 1.1, 1.2, 0.5), (1.1, 0.9, 0.5, 1.2)])
def test_vce_max_picks_the_greatest_in_any_position(tmp_path, typical, order):
    sources = "\n".join(f"V{index} n{index} 0 {value}" for index, value in enumerate(order))
    deck = (f"vce check\n{sources}\n.control\nset numdgt=10\nop\nlet last = 0\n"
            f"compose vce values v(n0) v(n1)-0 v(n2) v(n3)\n" + "\n".join(bench_lines("dc", ("let vce_max_v",))) + "\nprint vce_max_v\n.endc\n.end\n")
    assert simulate.run(deck, typical, tmp_path).value("vce_max_v") == pytest.approx(max(order))


# TEMPCO BENCH
@pytest.mark.parametrize("name", ["fs_res_high", "sf_res_low"])
def test_the_box_tc_holds_whichever_half_has_the_extremes(netlists, tmp_path, name):
    # fs_res_high peaks at -40 C and dips near 97 C, sf_res_low peaks at 125 C and dips at -40 C
    result = simulate.run(simulate.bench_deck("tempco", netlists.includes(tmp_path / "cells")), runner.corner(CONFIG, name), tmp_path / name)
    points = [(float(temp), float(volts)) for temp, volts in re.findall(r"(?m)^\d+\t(\S+)\t(\S+)\t$", result.log)]
    temps = sorted(temp for temp, _ in points)
    assert len(points) == 26 and temps[0] == pytest.approx(-40) and temps[-1] == pytest.approx(125)
    peak, dip = max(points, key=lambda point: point[1]), min(points, key=lambda point: point[1])
    assert (peak[0] < 27 < dip[0]) if name == "fs_res_high" else (dip[0] < 27 < peak[0])
    at_27 = [volts for temp, volts in points if temp == pytest.approx(27)][0]
    assert result.value("tc_ppm") == pytest.approx((peak[1] - dip[1]) / (at_27 * 165) * 1e6, rel=1e-6)


def test_the_tool_starts_from_the_nodesets_of_the_dc_bench():
    nodeset = simulate.bench_nodesets()
    assert nodeset.startswith(".param node_vref=1.03 ") and "\n.nodeset v(vref)={node_vref} " in nodeset and "v(xdut.q)={node_q}" in nodeset
    assert nodeset.endswith("\n.nodeset v(xdut.x)=1.1 v(xdut.y)=1.1 v(xdut.w)=2.0\n")
    assert set(nodeset.splitlines()) <= set((ROOT / "benches/dc.sp").read_text().splitlines())
    for bench in ("tempco", "psrr", "startup", "loop"):
        assert simulate.bench_nodesets(bench) == nodeset, bench
