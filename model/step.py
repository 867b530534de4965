"""Top-plate step of one challenge across SWAP, from charge conservation on TA and TB."""
import numpy as np


def challenge_masks(g_word, v_word, twins=64):
    """Boolean masks of the G and V groups, bit i of each word being twin i."""
    g = np.array([(int(g_word) >> bit) & 1 for bit in range(twins)], dtype=bool)
    v = np.array([(int(v_word) >> bit) & 1 for bit in range(twins)], dtype=bool)
    return g, v


def plate_step(g, v, c_units, c_parasitic, vdd):
    """Step of one top plate in volts.

    At SWAP the G bottoms rise from VSS to VDDA and the V bottoms fall from VDDA to VSS,
    while the unselected bottoms float. The selected units and C_P (the floating units in
    series with their bottom nodes, the switches, the stage-1 input and the wiring) share
    the charge that the steps inject:

        dV = VDD * (sum_G C_i - sum_V C_i) / (sum_G+V C_i + C_P)
    """
    g = np.asarray(g, dtype=bool)
    v = np.asarray(v, dtype=bool)
    c_units = np.asarray(c_units, dtype=float)
    injected = c_units[g].sum() - c_units[v].sum()
    loading = c_units[g | v].sum() + c_parasitic
    return vdd * injected / loading


def top_plate_step(g, v, c_a, c_b, c_p_a, c_p_b, vdd):
    """Differential step V(TA) - V(TB) in volts, twin i of both arrays driven alike."""
    return plate_step(g, v, c_a, c_p_a, vdd) - plate_step(g, v, c_b, c_p_b, vdd)
