"""Hand model of the bandgap reference."""

import math

from ... import sizes as sizing

AREA_SIGMA = 0.1  # npn13G2 mismatch model, one sigma of each instance's area
LEAKAGE_125C = {1: 86e-12, 4: 229e-12}  # collector to substrate, A per instance at 125 C


def dvbe_vt_sigma(t1_instances, t2_instances):
    """Sigma of (VBE1 - VBE2)/VT from the area draw of every instance."""
    return AREA_SIGMA * math.sqrt(1 / t1_instances + 1 / t2_instances)


def core(found_sizes):
    t1 = sizing.count(found_sizes, "core.t1_units")
    t2 = sizing.count(found_sizes, "core.t2_units")
    t1_emitters = sizing.count(found_sizes, "core.t1_emitters", most=10)
    t2_emitters = sizing.count(found_sizes, "core.t2_emitters", most=10)
    ratio = t2 * t2_emitters / (t1 * t1_emitters)
    if t2_emitters not in LEAKAGE_125C:
        raise sizing.SizesError(f"core.t2_emitters = {t2_emitters}: no leakage figure is known for that unit")
    return {
        "emitter_ratio": ratio,
        "dvbe_vt": math.log(ratio),
        "dvbe_vt_sigma": dvbe_vt_sigma(t1, t2),
        "leak_b_na_125c": t2 * LEAKAGE_125C[t2_emitters] * 1e9,
    }
