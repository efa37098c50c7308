"""Hand model of the bandgap reference."""

import cmath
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
# segment width of each resistor, by key of the sizes: R5 takes R2's, Rz that of R1, R4 and Rx
WIDTHS = {"r1": "resistor.width", "r2": "resistor.r2_width", "r5": "resistor.r2_width", "rx": "resistor.width", "rz": "resistor.width"}
# (count, length) of each resistor chain
CHAINS = {"r1": ("resistor.r1_segments", "resistor.r1_length"), "r2": ("resistor.r2_segments", "resistor.r2_length"),
          "r5": ("resistor.r5_segments", "resistor.r2_length"), "rx": ("resistor.rx_segments", "resistor.rx_length"),
          "rz": ("resistor.rz_segments", "resistor.rz_length")}
OPTIONAL = ("r5", "rz")   # chains that may have no segment


@dataclasses.dataclass(frozen=True)
class Design:
    """The sizes of the shipped circuit as the hand model sees them, at one corner. R5 and Rz are 0 where they have
    no segment."""
    t1: int
    t2: int
    t1_emitters: int
    t2_emitters: int
    j: int
    n: int
    variant: int
    r1: float
    r2: float
    r5: float
    rx: float
    rz: float
    r1_segment: tuple   # (segments, length, width)
    r2_segment: tuple
    r5_segment: tuple
    rx_segment: tuple
    rz_segment: tuple
    cc: float
    temp: float
    hbt: dict
    hbt_t2: dict
    rppd: dict

    @property
    def ratio(self):
        return self.t2 * self.t2_emitters / (self.t1 * self.t1_emitters)

    @property
    def ptat(self):
        """R2 + R5."""
        return self.r2 + self.r5

    @property
    def gain(self):
        """(R1 + 2Rx)/(R2 + R5)."""
        return (self.r1 + 2 * self.rx) / self.ptat

    def ohms(self, key, temp):
        """A resistor of the design at another temperature."""
        count, length, width = getattr(self, f"{key}_segment")
        return resistance(length, width, self.rppd, temp, count)


def width(found_sizes, key):
    """The segment width in um of resistor key (r1 for R1 and R4, r2, r5, rx or rz)."""
    if key not in WIDTHS:
        raise sizing.SizesError(f"no resistor {key!r}; the resistors are {', '.join(WIDTHS)}")
    return sizing.value(found_sizes, WIDTHS[key])


def segments_of(found_sizes, key):
    """(segments, length, width) of a resistor chain of the sizes."""
    count, length = CHAINS[key]
    return sizing.count(found_sizes, count, least=0 if key in OPTIONAL else 1), sizing.value(found_sizes, length), width(found_sizes, key)


def design(found_sizes, corner=None, temp=None):
    temp = corner.temp if temp is None else temp
    hbt = getattr(corner, "hbt", "typ")
    res = models.rppd(getattr(corner, "res", "typ"))
    segments = {key: segments_of(found_sizes, key) for key in CHAINS}
    ohms = {key: resistance(length, width, res, temp, count) for key, (count, length, width) in segments.items()}
    t2_emitters = sizing.count(found_sizes, "core.t2_emitters", most=10)
    side = sizing.value(found_sizes, "amplifier.cc_side")
    return Design(
        t1=sizing.count(found_sizes, "core.t1_units"), t2=sizing.count(found_sizes, "core.t2_units"),
        t1_emitters=sizing.count(found_sizes, "core.t1_emitters", most=10), t2_emitters=t2_emitters,
        j=sizing.count(found_sizes, "amplifier.j"), n=sizing.count(found_sizes, "amplifier.n", least=2),
        variant=netlist.variant(found_sizes),
        **ohms, **{f"{key}_segment": value for key, value in segments.items()},
        cc=sizing.count(found_sizes, "amplifier.cc_units") * side * side * models.cmim(getattr(corner, "cap", "typ")),
        temp=temp, hbt=models.npn13g2(1, hbt), hbt_t2=models.npn13g2(t2_emitters, hbt), rppd=res)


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
    current = dvbe(one.hbt, temp, one.ratio) / one.ptat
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


def length(total, segments, width, resistor, temp=27.0):
    """Segment length in um of a chain of segments that adds up to total ohms."""
    per_um = resistance(1, width, resistor, temp) - resistance(0, width, resistor, temp)
    return round((total / segments - resistance(0, width, resistor, temp)) / per_um, 2)


def chain(total, width, resistor, temp=27.0):
    """At least two segments of about SEGMENT_UM that add up to total ohms: (segments, length in um)."""
    per_um = resistance(1, width, resistor, temp) - resistance(0, width, resistor, temp)
    segments = max(2, round((total / per_um) / SEGMENT_UM))
    return segments, length(total, segments, width, resistor, temp)


def first_sizes(rows, found_sizes, corners, hold_j=False):
    """First sizes from the specification rows, at the counts and widths of the sizes, and at their j where hold_j.
    The segment counts of R2, R5 and Rz stay those of the sizes: R2's segment length gives their R2 + R5, and Rz's
    is given where Rz has segments.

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
    nf = emission(one.hbt, 27.0)
    area = models.mismatch()["hbt_area"]
    r2_count, r5_count = one.r2_segment[0], one.r5_segment[0]
    share_r5 = r5_count / (r2_count + r5_count)

    j = one.j
    for _ in range(3):
        # BRANCH CURRENT
        share = j * one.t1_emitters / one.t1
        iq_typical = iq_max / (ratios[hot] * (1 + IQ_MARGIN))
        branch = iq_typical / (2 * (1 + share))
        ptat_ohms = dvbe(one.hbt, 27.0, one.ratio) / branch
        r2, r5 = (1 - share_r5) * ptat_ohms, share_r5 * ptat_ohms
        rho = nf * vt / branch

        # ZERO TC
        gain = zero_tc_gain(one.hbt, one.ratio, branch / one.t1, resistor)
        r1 = gain * ptat_ohms / (1 + 2 * RX_SHARE)
        rx = RX_SHARE * r1

        # INPUT PAIR FROM THE MISMATCH SUM
        unit = nf * vt * area
        sense = 1 / (nf * math.log(one.ratio))
        core_mv = 1e3 * math.hypot(unit * (1 + gain + sense) / math.sqrt(one.t1), unit * (gain + sense) / math.sqrt(one.t2))
        pair_gain = offset_gain(r1, r2, r5, rx, rho)
        if hold_j:
            continue
        j = 4
        while pair_gain * unit * math.sqrt(2 / j) * 1e3 > PAIR_SHARE * core_mv:
            j += 4

    pair_mv = pair_gain * unit * math.sqrt(2 / j) * 1e3

    # COMPENSATION FROM THE NODE B POLE
    # T2's collector sits R2 I under its base and 0.6 V over the substrate
    t2_card = models.npn13g2(one.t2_emitters)
    bridge = one.t2 * (junction(t2_card["cjc"], t2_card["pc"], t2_card["mc"], r2 * branch)
                       + junction(t2_card["cjep"], t2_card["pc"], t2_card["mc"], r2 * branch) + t2_card["cbco"])
    ground = one.t2 * junction(t2_card["cjcp"], t2_card["ps"], t2_card["ms"], 0.6) + WIRING_B_F
    pole, _ = node_b(r1, r2, r5, rx, rho, ground, bridge)
    gm4 = j * branch / one.t1 / (nf * vt)
    # the follower's gain is taken as 1, which errs toward a larger Cc
    input_gain = core_gain(r1, r2, r5, rx, rho)
    cc = gm4 * input_gain / (2 * math.pi * CROSSOVER_SHARE * pole)
    unit_cc = CC_UNIT_UM ** 2 * models.cmim("typ")

    r1_chain, rx_chain = chain(r1, width, resistor), chain(rx, width, resistor)
    total = r2_count + r5_count
    sizes = {
        "resistor.r2_length": (length(ptat_ohms, total, one.r2_segment[2], resistor),
                               f"segment of R2 and R5: R2 + R5 = {ptat_ohms / 1e3:.2f} kOhm in {r2_count} + {r5_count} segments "
                               f"give {branch * 1e6:.3f} uA a core branch"),
        "resistor.r1_segments": (r1_chain[0], f"R1 = R4 = {r1 / 1e3:.2f} kOhm, zero TC at 27 C at a gain (R1 + 2Rx)/(R2 + R5) of {gain:.3f}"),
        "resistor.r1_length": (r1_chain[1], "segment of R1 and R4, um"),
        "resistor.rx_segments": (rx_chain[0], f"Rx = {rx / 1e3:.2f} kOhm, {RX_SHARE:g} of R1, left for trim"),
        "resistor.rx_length": (rx_chain[1], "segment of Rx, um"),
        "amplifier.j": (j, f"input pair of {j} units adds {pair_mv:.2f} mV against {core_mv:.2f} mV of the core (at most {PAIR_SHARE:g} of it)"),
        "amplifier.cc_units": (math.ceil(cc / unit_cc), f"Cc = {cc * 1e12:.1f} pF puts the crossover ({gm4 * 1e6:.1f} uS of T4, {input_gain:.2f} from vref to the input) at {CROSSOVER_SHARE:g} of the node b pole, {pole / 1e3:.0f} kHz"),
        "amplifier.cc_side": (CC_UNIT_UM, f"cap_cmim unit of {unit_cc * 1e12:.2f} pF"),
    }
    figures = {"iq_typical_ua": iq_typical * 1e6, "hot_corner": hot, "hot_ratio": ratios[hot], "branch_ua": branch * 1e6,
               "gain": gain, "core_sigma_mv": core_mv, "pair_sigma_mv": pair_mv, "pair_gain": pair_gain,
               "node_b_pf": (ground + bridge) * 1e12, "pole_b_khz": pole / 1e3, "cc_pf": cc * 1e12}

    # SERIES RESISTOR WITH CC
    rz_count = one.rz_segment[0]
    if rz_count:
        rz = 1 / (2 * math.pi * pole * one.cc)
        sizes["resistor.rz_length"] = (length(rz, rz_count, one.rz_segment[2], resistor),
                                       f"segment of Rz: Rz = {rz / 1e3:.1f} kOhm in {rz_count} segments puts the zero of Rz with "
                                       f"the {one.cc * 1e12:.1f} pF of Cc on the node b pole, {pole / 1e3:.0f} kHz")
        figures["rz_kohm"] = rz / 1e3
    return sizes, figures


# SMALL-SIGNAL CORE
# T1 is a diode through R2 (base a, collector c1), T2 turns the voltage of c1 over R5 into the current of node b,
# and the amplifier holds V(b) at V(a). rho = nf VT / I is 1/gm of T1 and of T2 at the branch current I.
def offset_gain(r1, r2, r5, rx, rho):
    """dVref/dVos of an offset in series with T4's base. The loop forces it across R4, which moves Vos/R1 from
    T2's branch to T1's as the leakage of node b does."""
    return ((rho + r1 + 2 * rx) * (rho + r5) / (r2 + r5) - rx) / r1


def core_gain(r1, r2, r5, rx, rho):
    """A4, from vref to the amplifier input V(b) - V(a) with the loop open. Node b follows node n through R4, and T2
    adds -R1 (rho - R2)/((R1 + rho)(rho + R5)) times node n through T1 and R2, near nothing at the equal split,
    where R2 is near rho, and about as much again without R5."""
    return r1 * (r2 + r5) / ((r1 + rho) * (rho + r5) + rx * (2 * rho + r5 - r2))


def core_admittance(r1, r2, r5, rx, rho):
    """(DC, above the node b pole) conductance of the core at vref. Without R5 the current of R4 falls as node n
    rises, which leaves the DC conductance near nothing. Above the pole node b is held by its capacitance."""
    node = (2 * rho + r5 - r2) / ((r1 + rho) * (rho + r5))
    return node / (1 + rx * node), 1 / (rx + r1 * (r1 + rho) / (2 * r1 + rho))


def node_b_resistance(r1, r2, r5, rx, rho):
    """R4 to node n, which Rx holds against R1 and T1, while T2 takes from node b the current that node n sets
    through T1 and R2."""
    follow = (rho - r2) / ((r1 + rho) * (rho + r5))
    node = rx * (r1 + rho) / (rx + r1 + rho)
    return r1 + node * (1 - follow * r1) / (1 + follow * node)


def node_b(r1, r2, r5, rx, rho, ground, bridge):
    """(pole, right-half-plane zero) in Hz of A4, with ground the capacitance of node b to ground and bridge the
    collector-base capacitance of T2 from node b to c1.

    T2 turns the swing that the bridge puts on c1 (about rho into T1 and R2) into a current of node b, which
    multiplies the bridge by 1 + Zc1/(rho + R5), about 1.5 at the equal split and 2 without R5. The swing of
    node b also reaches node a through the bridge and R2, against the amplifier input, which gives the zero."""
    resistance = node_b_resistance(r1, r2, r5, rx, rho)
    c1 = rho * (r1 + r2) / (r1 + rho)
    bridged = resistance * (1 + c1 / (rho + r5)) + c1
    pole = 1 / (2 * math.pi * (resistance * ground + bridged * bridge))
    zero = (r2 + r5) / (2 * math.pi * (ground * rho * (rho + r5) + bridge * r2 * (r5 + 2 * rho)))
    return pole, zero


def junction(zero_bias, potential, grading, reverse):
    return zero_bias / (1 + reverse / potential) ** grading


@dataclasses.dataclass(frozen=True)
class Loop:
    """The loop opened at M1's gate near its crossover: M1 follows into vref, which the core and the load hold, the
    core gives A4 with the node b pole and zero, and the pair drives Cc through Rz."""
    transconductance: float   # gm of the j units of T4
    follower: tuple           # gm of M1, and gm + gmb + gds of M1
    admittance: tuple         # core_admittance
    core: float               # A4 at DC
    pole: float
    zero: float
    cc: float
    rz: float
    load: float

    def factors(self, frequency):
        s = 2j * math.pi * frequency
        low, high = self.admittance
        rising = 1j * frequency / self.pole
        gm, conductance = self.follower
        return (self.transconductance, gm / (conductance + low + (high - low) * rising / (1 + rising) + s * self.load),
                self.core * (1 - 1j * frequency / self.zero) / (1 + rising), self.rz + 1 / (s * self.cc))

    def gain(self, frequency):
        return abs(math.prod(self.factors(frequency)))

    def phase(self, frequency):
        """In degrees, summed over the factors so that it does not wrap."""
        return sum(math.degrees(cmath.phase(one)) for one in self.factors(frequency))

    def crossover(self, highest=1e12):
        """The first frequency at which the gain falls to 1, or infinity where it stays above 1 up to highest."""
        low = 1.0
        while self.gain(low * 10) > 1:
            low *= 10
            if low >= highest:
                return math.inf
        high = low * 10
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self.gain(middle) > 1 else (low, middle)
        return math.sqrt(low * high)

    def margin(self):
        crossover = self.crossover()
        return 180 + self.phase(crossover) if math.isfinite(crossover) else math.nan


# PREDICTIONS FROM AN OPERATING POINT
def sensitivities(one, op):
    """dVref/d(offset) of the HBT areas and the input pair, and dVref/d(relative change) of each resistor, from the
    small-signal core. The loop holds R1 I1 = R4 I2 + Vos, the core R2 I1 + R5 I2 = nf VT ln(m I1/I2) + v1 - v2 with v1
    and v2 in series with the bases of T1 and T2, and Vref = V(a) + R1 I1 + Rx (I1 + I2). K is rho + R1 + 2Rx. R5 has
    no sensitivity where it has no segment."""
    branch = op["t2"]["ic"] * one.t2
    rho = emission(one.hbt, one.temp) * thermal(one.temp) / branch
    r1, r2, r5, rx = one.r1, one.r2, one.r5, one.rx
    total = r2 + r5
    k = rho + r1 + 2 * rx
    shared = k * (rho + r5) / total   # moved from T2's branch to T1's, per ampere
    return {
        "t1": 1 + k / total,
        "t2": -k / total,
        "pair": offset_gain(r1, r2, r5, rx, rho),
        "r1": branch * (r1 + rx - shared),
        "r4": branch * (shared - rx),
        "r2": -branch * r2 * k / total,
        "r5": -branch * r5 * k / total,
        "rx": 2 * branch * rx,
    }


def root_sum_square(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def sigma_vref_mv(terms):
    """sigma(Vref) in mV, the root of the sum of squares of the terms in V."""
    return 1e3 * root_sum_square(terms)


def sigma_terms(one, op, found_sizes):
    """One-sigma contributions to Vref in V, by source. Rz carries no DC current, so its draw moves nothing."""
    mismatch = models.mismatch()
    vt = emission(one.hbt, one.temp) * thermal(one.temp)
    unit = vt * mismatch["hbt_area"]
    slopes = sensitivities(one, op)
    segment = {key: segment_sigma(length, width, mismatch) / math.sqrt(count)
               for key, (count, length, width) in (("r1", one.r1_segment), ("r2", one.r2_segment), ("r5", one.r5_segment),
                                                   ("rx", one.rx_segment)) if count}
    pmos_area = sizing.value(found_sizes, "amplifier.pmos_w") * sizing.value(found_sizes, "amplifier.pmos_l")
    mirror = vt * math.sqrt(2 / one.n) * mismatch["pmos_vt"] / math.sqrt(pmos_area) * op["m2"]["gm"] / op["m2"]["ids"]
    terms = {
        "T1": abs(slopes["t1"]) * unit / math.sqrt(one.t1),
        "T2": abs(slopes["t2"]) * unit / math.sqrt(one.t2),
        "T3 and T4": abs(slopes["pair"]) * unit * math.sqrt(2 / one.j),
        "M2, M3 and M6": abs(slopes["pair"]) * mirror,
        "R1": abs(slopes["r1"]) * segment["r1"],
        "R4": abs(slopes["r4"]) * segment["r1"],
        "R2": abs(slopes["r2"]) * segment["r2"],
        "R5": abs(slopes["r5"]) * segment["r5"] if "r5" in segment else None,
        "Rx": abs(slopes["rx"]) * segment["rx"],
    }
    return {name: value for name, value in terms.items() if value is not None}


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

    # Rz carries no DC current, and below the crossover the loop holds the output against the small current that
    # its noise drives through Cc, so it is left out
    terms = {
        "T1": abs(slopes["t1"]) * shot(currents["t1"]),
        "T2": abs(slopes["t2"]) * shot(currents["t2"]),
        "T3": abs(slopes["pair"]) * shot(currents["t3"]),
        "T4": abs(slopes["pair"]) * shot(currents["t4"]),
        "R1": series(one.r1, currents["t1"], slopes["r1"]),
        "R4": series(one.r1, currents["t2"], slopes["r4"]),
        "R2": series(one.r2, currents["t1"], slopes["r2"]),
        "R5": series(one.r5, currents["t2"], slopes["r5"]) if one.r5_segment[0] else None,
        "Rx": series(one.rx, currents["t1"] + currents["t2"], slopes["rx"]),
    }
    return {name: value for name, value in terms.items() if value is not None}


def largest(terms):
    """The name of the greatest term."""
    return max(terms, key=terms.get)


def leakage_weights(one, temp=125.0):
    """(weight of Lb, weight of Lc1) in the rise of the branch current, which the loop keeps equal in R1 and R4:
    (rho + R5)/(R2 + R5) and -rho/(R2 + R5), where rho = nf VT / I is (R2 + R5)/ln m at the PTAT current."""
    total = one.ohms("r2", temp) + one.ohms("r5", temp)
    rho = total / math.log(one.ratio)
    return (rho + one.ohms("r5", temp)) / total, -rho / total


def leakage_shift(one, op, temp=125.0):
    """(shift of Vref, Lb, Lc1) from the collector leakage of nodes b and c1 at temp. The branch current rises by
    dI = (rho (Lb - Lc1) + R5 Lb)/(R2 + R5), and Vref by (R1 + 2Rx) dI and by rho (dI - Lc1) through VBE(T1)."""
    scale = dvbe(one.hbt, temp, one.ratio) / dvbe(one.hbt, one.temp, one.ratio) * one.ptat / (one.ohms("r2", temp) + one.ohms("r5", temp))
    rho = emission(one.hbt, temp) * thermal(temp) / (op["t2"]["ic"] * one.t2 * scale)
    from_b = one.t2 * leakage(one.hbt_t2, temp)
    from_c1 = one.t1 * leakage(one.hbt, temp)
    weight_b, weight_c1 = leakage_weights(one, temp)
    rise = weight_b * from_b + weight_c1 * from_c1
    return rho * (rise - from_c1) + (one.ohms("r1", temp) + 2 * one.ohms("rx", temp)) * rise, from_b, from_c1


def early_shift(one, op):
    """Shift of Vref from the forward Early effect (vef of the card) against the equal split.

    T1's collector sits R2 I under its base and T2's R2 I over it, and VBIC moves VBE by nf VT VBC / vef at one
    collector current, so against R2 = R5 an unequal split moves VBE(T1) up and VBE(T2) down by about
    nf VT I (R2 - R5)/(2 vef). VCE(T2) - VCE(T1) is then I (R2 - R5)."""
    branch = op["t2"]["ic"] * one.t2
    step = emission(one.hbt, one.temp) * thermal(one.temp) * branch * (one.r2 - one.r5) / 2
    slopes = sensitivities(one, op)
    return slopes["t1"] * step / one.hbt["vef"] - slopes["t2"] * step / one.hbt_t2["vef"]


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


def local_resistance(one, op, rho):
    """The resistance through which the output swing reaches the amplifier input V(b) - V(a) by the collector-base
    conductance gmu of the pair, per unit of gmu. T4's collector follows the output through M4 into node b, and in
    the self-biased loads T3's follows it through M5 into node a, which T1, R2 and T2 carry to node b with a gain of
    -Rb (rho - R2)/(rho (rho + R5)), about 0.3 at the equal split and 19 without R5."""
    resistance_b = node_b_resistance(one.r1, one.r2, one.r5, one.rx, rho)
    if one.variant == 1:
        return resistance_b
    node_a = rho * one.r1 / (one.r1 + rho)
    onward = -resistance_b * (rho - one.r2) / (rho * (rho + one.r5))
    return resistance_b + op["t3"]["gmu"] / op["t4"]["gmu"] * node_a * (onward - 1)


def predict(one, op, found_sizes, wiring=0.0, load=LOAD_F):
    """Hand figures of the shipped schematic from an operating point at the design's temperature.

    op holds node voltages (vref, a, b, ...) and, per device group, the operating point of one unit,
    as simulate.operating_point reads it."""
    current, literal = ptat(one)
    vt = thermal(one.temp)
    rho = emission(one.hbt, one.temp) * vt / current
    r1, r2, r5, rx = one.r1, one.r2, one.r5, one.rx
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
    # M1 with its body effect, loaded by the core at vref
    admittance = core_admittance(r1, r2, r5, rx, rho)
    follower = m1["gm"] + m1["gmb"] + m1["gds"]
    a3 = m1["gm"] / (follower + admittance[0])
    a2 = m1["gds"] / (follower + admittance[0])
    a4 = core_gain(r1, r2, r5, rx, rho)
    # The output swing reaches the amplifier input through the pair's collector-base conductance,
    # which divides the swing from the supply by 1 + A5 j gmu Rb.
    feedback = 1 + a5 * one.j * op["t4"]["gmu"] * local_resistance(one, op, rho)
    a1 = a1_paper / feedback
    loop = a3 * a4 * a5 / feedback

    # NODE B POLE, CROSSOVER AND PHASE MARGIN
    # the collector of a T2 unit carries cbc, cbep and the overlap cbco to its base and cbcp to the substrate
    collector = op["t2"]["cbc"] + op["t2"]["cbep"] + one.hbt_t2["cbco"]
    base = op["t4"]["cbe"] + op["t4"]["cbc"] + op["t4"]["cbep"] + one.hbt["cbco"]
    pole, zero = node_b(r1, r2, r5, rx, rho, one.t2 * op["t2"]["cbcp"] + one.j * base + wiring, one.t2 * collector)
    # the opened-loop deck has no load on vref, the loop bench has the load
    opened = Loop(gm4, (m1["gm"], follower), admittance, a4, pole, zero, one.cc, one.rz, 0.0)
    loaded = dataclasses.replace(opened, load=load)
    shift, from_b, from_c1 = leakage_shift(one, op)
    weight_b, weight_c1 = leakage_weights(one)

    return {
        "vref_v": vref,
        "i_ptat_ua": current * 1e6,
        "i_ptat_literal_ua": literal * 1e6,
        # M2 in weak inversion keeps 63% of its saturated current at a VSD of VT, which the loop makes up
        "vdd_min_v": vref + m1["vgs"] + vt,
        "a5_db": 20 * math.log10(a5),
        "a1": a1,
        "a1_paper": a1_paper,
        "a3": a3,
        "a4": a4,
        "psrr0_db": 20 * math.log10((1 + loop) / (a1 * a3 + a2)),
        "psrr0_paper_db": 20 * math.log10((1 + a5) / a1_paper),
        "vce_t1_v": op["t1"]["vbe"] - current * r2,
        "vce_t2_v": op["t1"]["vbe"] - current * r5,
        **vce_pair(one.variant, op, vref),
        "sigma_vref_mv": sigma_vref_mv(terms),
        "offset_gain": offset_gain(r1, r2, r5, rx, rho),
        "pole_b_hz": pole,
        "zero_b_hz": zero,
        "zero_rz_hz": 1 / (2 * math.pi * one.rz * one.cc) if one.rz else math.inf,
        "crossover_hz": opened.crossover(),
        "pm_deg": loaded.margin(),
        "leak_shift_125c_mv": shift * 1e3,
        "leak_weight_b": weight_b,
        "leak_weight_c1": weight_c1,
        "early_shift_mv": early_shift(one, op) * 1e3,
        "noise_white_nv": 1e9 * root_sum_square(noise_terms(one, op)),
    }, terms
