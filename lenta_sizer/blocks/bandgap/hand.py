"""Hand model of the bandgap reference."""

import dataclasses
import math

from ... import models, spec
from ... import sizes as sizing
from . import netlist

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CHARGE = 1.602176634e-19
KELVIN = 273.15
IQ_MARGIN = 0.10          # below the iq row at the hot corner with low-resistance passives
PAIR_SHARE = 0.35         # largest input-pair term against the core terms of sigma(Vref)
SEGMENT_UM = 40           # nominal length of one resistor segment
CC_UNIT_UM = 40           # side of one cap_cmim unit of Cc
CROSSOVER_SHARE = 0.5     # loop crossover against the node b pole
WIRING_B_F = 626e-15      # wiring on node b of the extracted core
LOAD_F = 10e-12           # largest load on vref that the ports allow
RX_SHARE = 0.1            # Rx against R1, which leaves Rx as the trim resistor


# KIT
def thermal(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + KELVIN)


def emission(card, temp):
    """nf(T) = nf (1 + tnf (T - tnom)) of the npn13G2 card."""
    return card["nf"] * (1 + card["tnf"] * (temp - card["tnom"]))


def dvbe(card, temp, ratio):
    """nf(T) VT ln m, the difference of VBE at equal collector currents."""
    return emission(card, temp) * thermal(temp) * math.log(ratio)


def dvbe_slope(card, temp, ratio, step=10.0):
    return (dvbe(card, temp + step, ratio) - dvbe(card, temp - step, ratio)) / (2 * step)


def leakage(card, temp):
    """Collector-to-substrate current of one npn13G2 instance under reverse bias, from the VBIC card."""
    ratio = (temp + KELVIN) / (card["tnom"] + KELVIN)
    vt = thermal(temp)
    ideal = card["ibcip"] * ratio ** (card["xii"] / card["ncip"]) * math.exp(-card["eaic"] * (1 - ratio) / (card["ncip"] * vt))
    other = card["ibcnp"] * ratio ** (card["xin"] / card["ncnp"]) * math.exp(-card["eanc"] * (1 - ratio) / (card["ncnp"] * vt))
    return ideal + other


def saturation(card, temp):
    """IS(T) of the VBIC card, with nf(T)."""
    ratio = (temp + KELVIN) / (card["tnom"] + KELVIN)
    nf = emission(card, temp)
    return card["is"] * ratio ** (card["xis"] / nf) * math.exp(-card["ea"] * (1 - ratio) / (nf * thermal(temp)))


def resistance(length, width, card, temp, segments=1):
    """A chain of rppd segments, each length x width in um, with its contacts."""
    rise = temp - 27
    body = card["rsh"] * length / (width + 0.006 + card["xw"]) * (1 + card["tc1"] * rise + card["tc2"] * rise ** 2)
    contacts = 2 * card["rzspec"] * 1e6 / width * (1 + card["tc1rc"] * rise)
    return segments * (body + contacts)


def segment_sigma(length, width, mismatch):
    """Relative one-sigma mismatch of one rppd segment."""
    return math.sqrt(mismatch["rppd_rsh"] ** 2 / (width * length) + (mismatch["rppd_w"] / width) ** 2 / length
                     + (mismatch["rppd_l"] / length) ** 2 / width)


def dvbe_vt_sigma(t1_instances, t2_instances, area=0.1):
    """Sigma of (VBE1 - VBE2)/VT from the area draw of every instance."""
    return area * math.sqrt(1 / t1_instances + 1 / t2_instances)


# DESIGN
@dataclasses.dataclass(frozen=True)
class Design:
    """The sizes of the shipped circuit as the hand model sees them, at one corner."""
    t1: int
    t2: int
    t1_emitters: int
    t2_emitters: int
    j: int
    n: int
    variant: int
    r1: float
    r2: float
    rx: float
    r1_segment: tuple   # (segments, length, width)
    r2_segment: tuple
    rx_segment: tuple
    cc: float
    temp: float
    hbt: dict
    hbt_t2: dict

    @property
    def ratio(self):
        return self.t2 * self.t2_emitters / (self.t1 * self.t1_emitters)

    @property
    def gain(self):
        """(R1 + 2Rx)/(R2 + R5)."""
        return (self.r1 + 2 * self.rx) / (2 * self.r2)


def width(found_sizes, key):
    """The segment width in um of resistor key (r1 for R1 and R4, r2 for R2 and R5, rx): R2 and R5 have their own."""
    return sizing.value(found_sizes, "resistor.r2_width" if key == "r2" else "resistor.width")


def design(found_sizes, corner=None, temp=None):
    temp = corner.temp if temp is None else temp
    hbt = getattr(corner, "hbt", "typ")
    res = models.rppd(getattr(corner, "res", "typ"))
    widths = {key: width(found_sizes, key) for key in ("r1", "r2", "rx")}
    segments = {key: (sizing.count(found_sizes, f"resistor.{key}_segments"), sizing.value(found_sizes, f"resistor.{key}_length"), widths[key])
                for key in ("r1", "r2", "rx")}
    t2_emitters = sizing.count(found_sizes, "core.t2_emitters", most=10)
    side = sizing.value(found_sizes, "amplifier.cc_side")
    return Design(
        t1=sizing.count(found_sizes, "core.t1_units"), t2=sizing.count(found_sizes, "core.t2_units"),
        t1_emitters=sizing.count(found_sizes, "core.t1_emitters", most=10), t2_emitters=t2_emitters,
        j=sizing.count(found_sizes, "amplifier.j"), n=sizing.count(found_sizes, "amplifier.n", least=2),
        variant=netlist.variant(found_sizes),
        r1=resistance(segments["r1"][1], widths["r1"], res, temp, segments["r1"][0]),
        r2=resistance(segments["r2"][1], widths["r2"], res, temp, segments["r2"][0]),
        rx=resistance(segments["rx"][1], widths["rx"], res, temp, segments["rx"][0]),
        r1_segment=segments["r1"], r2_segment=segments["r2"], rx_segment=segments["rx"],
        cc=sizing.count(found_sizes, "amplifier.cc_units") * side * side * models.cmim(getattr(corner, "cap", "typ")),
        temp=temp, hbt=models.npn13g2(1, hbt), hbt_t2=models.npn13g2(t2_emitters, hbt))


# CORE FIGURES
def core(found_sizes):
    t1 = sizing.count(found_sizes, "core.t1_units")
    t2 = sizing.count(found_sizes, "core.t2_units")
    t1_emitters = sizing.count(found_sizes, "core.t1_emitters", most=10)
    t2_emitters = sizing.count(found_sizes, "core.t2_emitters", most=10)
    ratio = t2 * t2_emitters / (t1 * t1_emitters)
    return {
        "emitter_ratio": ratio,
        "dvbe_vt": math.log(ratio),
        "dvbe_vt_sigma": dvbe_vt_sigma(t1, t2, models.mismatch()["hbt_area"]),
        "leak_b_na_125c": t2 * leakage(models.npn13g2(t2_emitters), 125) * 1e9,
    }


def ptat(one, temp=None):
    """nf(T) VT ln m / (R2 + R5), with the literal ln(m) VT / (R2 + R5) beside it."""
    temp = one.temp if temp is None else temp
    current = dvbe(one.hbt, temp, one.ratio) / (2 * one.r2)
    return current, current / emission(one.hbt, temp)


# FIRST SIZES
def zero_tc_gain(card, ratio, unit_current, resistor, temp=27.0, step=5.0):
    """The gain (R1 + 2Rx)/(R2 + R5) at which dVref/dT is zero at temp.

    The branch current follows nf(T) VT ln m over the rppd resistance, and VBE(T1) is
    taken along it, so the zero uses the slope of nf(T) VT ln m and not of VT ln m."""
    def base(at):
        current = unit_current * dvbe(card, at, ratio) / dvbe(card, temp, ratio) * resistance(1, 1, resistor, temp) / resistance(1, 1, resistor, at)
        return emission(card, at) * thermal(at) * math.log(current / saturation(card, at))

    return -(base(temp + step) - base(temp - step)) / (dvbe(card, temp + step, ratio) - dvbe(card, temp - step, ratio))


def current_ratios(found_sizes, corners):
    """PTAT current at each corner's temperature and passives against the typical corner at 27 C."""
    typical = ptat(design(found_sizes, temp=27.0, corner=None))[0]
    return {one.name: ptat(design(found_sizes, one))[0] / typical for one in corners}


def chain(total, width, resistor, temp=27.0):
    """At least two segments of about SEGMENT_UM that add up to total ohms: (segments, length in um)."""
    per_um = resistance(1, width, resistor, temp) - resistance(0, width, resistor, temp)
    contacts = resistance(0, width, resistor, temp)
    segments = max(2, round((total / per_um) / SEGMENT_UM))
    return segments, round((total / segments - contacts) / per_um, 2)


def first_sizes(rows, found_sizes, corners, hold_j=False):
    """First sizes from the specification rows, at the counts and widths of the sizes, and at their j where hold_j.

    Returns {key of the sizes: (value, reason)} and the figures that led to them."""
    one = design(found_sizes, temp=27.0, corner=None)
    resistor = models.rppd("typ")
    width = one.r1_segment[2]
    iq = spec.named(rows, "iq")
    if iq.unit != "uA" or iq.max is None:
        raise sizing.SizesError(f"the iq row gives no maximum in uA ({iq.max!r} {iq.unit})")
    iq_max = iq.max * 1e-6
    ratios = current_ratios(found_sizes, corners)
    hot = max(ratios, key=ratios.get)
    vt = thermal(27.0)
    area = models.mismatch()["hbt_area"]

    j = one.j
    for _ in range(3):
        # BRANCH CURRENT
        share = j * one.t1_emitters / one.t1
        iq_typical = iq_max / (ratios[hot] * (1 + IQ_MARGIN))
        branch = iq_typical / (2 * (1 + share))
        r2 = dvbe(one.hbt, 27.0, one.ratio) / (2 * branch)

        # ZERO TC
        gain = zero_tc_gain(one.hbt, one.ratio, branch / one.t1, resistor)
        r1 = gain * 2 * r2 / (1 + 2 * RX_SHARE)
        rx = RX_SHARE * r1

        # INPUT PAIR FROM THE MISMATCH SUM
        unit = emission(one.hbt, 27.0) * vt * area
        sense = 1 / (emission(one.hbt, 27.0) * math.log(one.ratio))
        core_mv = 1e3 * math.hypot(unit * (1 + gain + sense) / math.sqrt(one.t1), unit * (gain + sense) / math.sqrt(one.t2))
        pair_gain = (vt / branch + r1 + rx) / r1
        if hold_j:
            continue
        j = 4
        while pair_gain * unit * math.sqrt(2 / j) * 1e3 > PAIR_SHARE * core_mv:
            j += 4

    pair_mv = pair_gain * unit * math.sqrt(2 / j) * 1e3

    # COMPENSATION FROM THE NODE B POLE
    t2_card = models.npn13g2(one.t2_emitters)
    per_unit = (junction(t2_card["cjcp"], t2_card["ps"], t2_card["ms"], 0.6) + junction(t2_card["cjc"], t2_card["pc"], t2_card["mc"], 0.03)
                + junction(t2_card["cjep"], t2_card["pc"], t2_card["mc"], 0.03) + t2_card["cbco"])
    node_b = one.t2 * per_unit + WIRING_B_F
    pole = 1 / (2 * math.pi * node_b_resistance(r1, rx, vt / branch) * node_b)
    gm4 = j * branch / one.t1 / (emission(one.hbt, 27.0) * vt)
    # the follower's gain is taken as 1, which errs toward a larger Cc
    core_gain = r1 / (r1 + vt / branch + rx)
    cc = gm4 * core_gain / (2 * math.pi * CROSSOVER_SHARE * pole)
    unit_cc = CC_UNIT_UM ** 2 * models.cmim("typ")

    r1_chain, r2_chain, rx_chain = chain(r1, width, resistor), chain(r2, one.r2_segment[2], resistor), chain(rx, width, resistor)
    sizes = {
        "resistor.r2_segments": (r2_chain[0], f"R2 = R5 = {r2 / 1e3:.2f} kOhm give {branch * 1e6:.3f} uA a core branch"),
        "resistor.r2_length": (r2_chain[1], "segment of R2 and R5, um"),
        "resistor.r1_segments": (r1_chain[0], f"R1 = R4 = {r1 / 1e3:.2f} kOhm, zero TC at 27 C at a gain (R1 + 2Rx)/(R2 + R5) of {gain:.3f}"),
        "resistor.r1_length": (r1_chain[1], "segment of R1 and R4, um"),
        "resistor.rx_segments": (rx_chain[0], f"Rx = {rx / 1e3:.2f} kOhm, {RX_SHARE:g} of R1, left for trim"),
        "resistor.rx_length": (rx_chain[1], "segment of Rx, um"),
        "amplifier.j": (j, f"input pair of {j} units adds {pair_mv:.2f} mV against {core_mv:.2f} mV of the core (at most {PAIR_SHARE:g} of it)"),
        "amplifier.cc_units": (math.ceil(cc / unit_cc), f"Cc = {cc * 1e12:.1f} pF puts the crossover ({gm4 * 1e6:.1f} uS of T4, {core_gain:.2f} from vref to the input) at {CROSSOVER_SHARE:g} of the node b pole, {pole / 1e3:.0f} kHz"),
        "amplifier.cc_side": (CC_UNIT_UM, f"cap_cmim unit of {unit_cc * 1e12:.2f} pF"),
    }
    figures = {"iq_typical_ua": iq_typical * 1e6, "hot_corner": hot, "hot_ratio": ratios[hot], "branch_ua": branch * 1e6,
               "gain": gain, "core_sigma_mv": core_mv, "pair_sigma_mv": pair_mv, "node_b_pf": node_b * 1e12,
               "pole_b_khz": pole / 1e3, "cc_pf": cc * 1e12}
    return sizes, figures


def node_b_resistance(r1, rx, rho):
    """R4 in series with node n, which Rx feeds from vref against R1 and T1."""
    return r1 + rx * (r1 + rho) / (r1 + rho + rx)


def junction(zero_bias, potential, grading, reverse):
    return zero_bias / (1 + reverse / potential) ** grading


# PREDICTIONS FROM AN OPERATING POINT
def sensitivities(one, op):
    """dVref/d(offset) of the HBT areas and the input pair, and dVref/d(relative change) of each resistor."""
    branch = op["t2"]["ic"] * one.t2
    rho = emission(one.hbt, one.temp) * thermal(one.temp) / branch
    r1, r2, rx = one.r1, one.r2, one.rx
    total = 2 * r2
    pair_d2 = (rho - r2) / (r1 * total)
    found = {
        "t1": 1 + (rho + r1 + 2 * rx) / total,
        "t2": -(rho + r1 + 2 * rx) / total,
        "pair": (rho + r1 + rx) / r1 + pair_d2 * (rho + r1 + 2 * rx),
        "r1": branch * ((r2 - rho) / total * (rho + r1 + 2 * rx) - (rho + rx)),
        "r4": branch * ((rho - r2) / total * (rho + r1 + 2 * rx) + rho + r1 + rx + rx * (rho - r2) / total),
        "r2": -branch * r2 / total * (rho + r1 + 2 * rx),
        "r5": -branch * r2 / total * (rho + r1 + 2 * rx),
        "rx": 2 * branch * rx,
    }
    return found


def root_sum_square(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def sigma_vref_mv(terms):
    """sigma(Vref) in mV, the root of the sum of squares of the terms in V."""
    return 1e3 * root_sum_square(terms)


def sigma_terms(one, op, found_sizes):
    """One-sigma contributions to Vref in V, by source."""
    mismatch = models.mismatch()
    vt = emission(one.hbt, one.temp) * thermal(one.temp)
    unit = vt * mismatch["hbt_area"]
    slopes = sensitivities(one, op)
    segment = {key: segment_sigma(length, width, mismatch) / math.sqrt(count)
               for key, (count, length, width) in (("r1", one.r1_segment), ("r2", one.r2_segment), ("rx", one.rx_segment))}
    pmos_area = sizing.value(found_sizes, "amplifier.pmos_w") * sizing.value(found_sizes, "amplifier.pmos_l")
    mirror = vt * math.sqrt(2 / one.n) * mismatch["pmos_vt"] / math.sqrt(pmos_area) * op["m2"]["gm"] / op["m2"]["ids"]
    return {
        "T1": abs(slopes["t1"]) * unit / math.sqrt(one.t1),
        "T2": abs(slopes["t2"]) * unit / math.sqrt(one.t2),
        "T3 and T4": abs(slopes["pair"]) * unit * math.sqrt(2 / one.j),
        "M2, M3 and M6": abs(slopes["pair"]) * mirror,
        "R1": abs(slopes["r1"]) * segment["r1"],
        "R4": abs(slopes["r4"]) * segment["r1"],
        "R2": abs(slopes["r2"]) * segment["r2"],
        "R5": abs(slopes["r5"]) * segment["r2"],
        "Rx": abs(slopes["rx"]) * segment["rx"],
    }


def noise_terms(one, op):
    """White noise densities at Vref in V/sqrt(Hz), by source.

    The collector shot noise 2qI of each HBT group acts as a noise of its VBE, of density VT sqrt(2q/I), and
    the thermal noise 4kTR of each resistor as a voltage in series with it, which moves Vref as a change of
    the resistor by that voltage over its current. Both are carried by the sensitivities of the mismatch sum."""
    slopes = sensitivities(one, op)
    vt = emission(one.hbt, one.temp) * thermal(one.temp)
    four_kt = 4 * CHARGE * thermal(one.temp)
    currents = {"t1": op["t1"]["ic"] * one.t1, "t2": op["t2"]["ic"] * one.t2, "t3": op["t3"]["ic"] * one.j, "t4": op["t4"]["ic"] * one.j}

    def shot(current):
        return vt * math.sqrt(2 * CHARGE / current)

    def series(resistance, current, slope):
        return math.sqrt(four_kt * resistance) * abs(slope) / (current * resistance)

    return {
        "T1": abs(slopes["t1"]) * shot(currents["t1"]),
        "T2": abs(slopes["t2"]) * shot(currents["t2"]),
        "T3": abs(slopes["pair"]) * shot(currents["t3"]),
        "T4": abs(slopes["pair"]) * shot(currents["t4"]),
        "R1": series(one.r1, currents["t1"], slopes["r1"]),
        "R4": series(one.r1, currents["t2"], slopes["r4"]),
        "R2": series(one.r2, currents["t1"], slopes["r2"]),
        "R5": series(one.r2, currents["t2"], slopes["r5"]),
        "Rx": series(one.rx, currents["t1"] + currents["t2"], slopes["rx"]),
    }


def largest(terms):
    """The name of the greatest term."""
    return max(terms, key=terms.get)


def leakage_shift(one, op, temp=125.0):
    """Shift of Vref from the collector leakage of nodes b and c1 at temp."""
    branch = op["t2"]["ic"] * one.t2
    rho = emission(one.hbt, temp) * thermal(temp) / branch
    from_b = one.t2 * leakage(one.hbt_t2, temp)
    from_c1 = one.t1 * leakage(one.hbt, temp)
    d2 = (rho * (from_b - from_c1) - one.r2 * from_b) / (2 * one.r2)
    return rho * (d2 + from_b - from_c1) + (one.r1 + 2 * one.rx) * (d2 + from_b), from_b, from_c1


def amplifier_gain(variant, n, gm4, ro_m2, ro_t4):
    """A5(0) of an amplifier variant, with ro_m2 the output resistance of all n units of M2.

    Variant 1 is loaded by M2 and T4 (eq. (5)). The self-biased load cancels T4's output
    conductance (eqs. (6) to (8)), and M6 and M7 raise the output resistance n times (eqs. (9) to (12))."""
    if variant == 1:
        return gm4 * ro_m2 * ro_t4 / (ro_m2 + ro_t4)
    if variant == 2:
        return gm4 * ro_m2
    return n * gm4 * ro_m2


def vce_pair(variant, op, vref):
    """VCE of T3 and T4: the plain mirror puts T3 under M3's diode and T4 on the output, the self-biased
    load puts both a VGS of M4 under the output."""
    out = vref + op["m1"]["vgs"]
    if variant == 1:
        return {"vce_t3_v": op["vdd"] - abs(op["m3"]["vgs"]), "vce_t4_v": out}
    return {"vce_t3_v": out - op["m4"]["vgs"], "vce_t4_v": out - op["m4"]["vgs"]}


def predict(one, op, found_sizes, wiring=0.0, load=LOAD_F):
    """Hand figures of the shipped schematic from an operating point at the design's temperature.

    op holds node voltages (vref, a, b, ...) and, per device group, the operating point of one unit,
    as simulate.operating_point reads it."""
    current, literal = ptat(one)
    vt = thermal(one.temp)
    rho = emission(one.hbt, one.temp) * vt / current
    vref = op["t1"]["vbe"] + dvbe(one.hbt, one.temp, one.ratio) * one.gain
    m1 = op["m1"]
    terms = sigma_terms(one, op, found_sizes)

    # GAINS, eqs. (5), (8), (12) and (13), and the paths of eq. (3)
    gm4 = one.j * op["t4"]["gm"]
    ro_m2 = 1 / (one.n * op["m2"]["gds"])
    # The collector-base conductance (weak avalanche) is part of the output conductance. At the
    # 1.5 V collector-base voltage of variant 1 it is ten times go.
    ro_t4 = 1 / (one.j * (abs(op["t4"]["go"]) + op["t4"]["gmu"]))
    a5 = amplifier_gain(one.variant, one.n, gm4, ro_m2, ro_t4)
    if one.variant == 1:
        # the supply reaches the output through M2 and, mirrored, through T3's output conductance
        conductance_t3 = one.j * (abs(op["t3"]["go"]) + op["t3"]["gmu"])
        a1_paper = (1 / ro_m2 + conductance_t3) / (1 / ro_m2 + 1 / ro_t4)
    else:
        a1_paper = ro_t4 / (1 / (one.n * op["m2"]["gm"]) + ro_t4)
    a3 = m1["gm"] / (m1["gm"] + m1["gmb"] + m1["gds"])
    a2 = m1["gds"] / (m1["gm"] + m1["gmb"] + m1["gds"])
    resistance_b = node_b_resistance(one.r1, one.rx, rho)
    a4 = one.r1 / (one.r1 + rho + one.rx)
    # The output swing reaches node b through T4's collector-base conductance, which divides
    # the swing from the supply by 1 + A5 j gmu Rb.
    feedback = 1 + a5 * one.j * op["t4"]["gmu"] * resistance_b
    a1 = a1_paper / feedback
    loop = a3 * a4 * a5 / feedback

    # NODE B POLE AND CROSSOVER
    # the collector of a unit carries cbc and cbep to its base, cbcp to the substrate and the overlap cbco
    collector = op["t2"]["cbc"] + op["t2"]["cbep"] + op["t2"]["cbcp"] + one.hbt_t2["cbco"]
    base = op["t4"]["cbe"] + op["t4"]["cbc"] + op["t4"]["cbep"] + one.hbt["cbco"]
    node_b = one.t2 * collector + one.j * base + wiring
    pole = 1 / (2 * math.pi * resistance_b * node_b)
    crossover = gm4 * a3 * a4 / (2 * math.pi * one.cc)

    # PHASE MARGIN, with the dominant pole at the output, the node b pole and the follower's pole at vref
    pole_vref = (m1["gm"] + m1["gmb"] + m1["gds"]) / (2 * math.pi * load)
    margin = 90 - math.degrees(math.atan(crossover / pole) + math.atan(crossover / pole_vref))
    shift, from_b, from_c1 = leakage_shift(one, op)

    return {
        "vref_v": vref,
        "i_ptat_ua": current * 1e6,
        "i_ptat_literal_ua": literal * 1e6,
        # M2 in weak inversion keeps 63% of its saturated current at a VSD of VT, which the loop makes up
        "vdd_min_v": vref + m1["vgs"] + vt,
        "a5_db": 20 * math.log10(a5),
        "a1": a1,
        "a1_paper": a1_paper,
        "psrr0_db": 20 * math.log10((1 + loop) / (a1 * a3 + a2)),
        "psrr0_paper_db": 20 * math.log10((1 + a5) / a1_paper),
        "vce_t1_v": op["t1"]["vbe"] - current * one.r2,
        "vce_t2_v": op["t1"]["vbe"] - current * one.r2,
        **vce_pair(one.variant, op, vref),
        "sigma_vref_mv": sigma_vref_mv(terms),
        "pole_b_hz": pole,
        "crossover_hz": crossover,
        "pm_deg": margin,
        "leak_shift_125c_mv": shift * 1e3,
        "noise_white_nv": 1e9 * root_sum_square(noise_terms(one, op)),
    }, terms
