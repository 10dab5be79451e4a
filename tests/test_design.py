# ============================================================================
# test_design.py : sizing equations against known answers
# ============================================================================

import math

import pytest

from scpa import design
from scpa.design import (DesignError, branch_from_drain, drain_impedance, l_section, mim_capacitance, mim_side,
                         network_drain, series_winding, start_values, tank_capacitance, tank_impedance,
                         tank_reactance, trap, turns_ratio)

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
R = 125.0


# ----------------------------------------------------------------------------
# Published design sets
# ----------------------------------------------------------------------------

# Acar, Annema and Nauta, Analytical Design Equations for Class-E Power
# Amplifiers with Finite DC-Feed Inductance and Switch On-Resistance
ACAR_POWER = 1.365
ACAR_SHUNT = 0.685
ACAR_FEED  = 0.732
ACAR_Q     = 1.412

# Raab, Idealized Operation of the Class E Tuned Power Amplifier
RAAB_SHUNT     = 0.1836
RAAB_REACTANCE = 1.1525
RAAB_POWER     = 0.5768
RAAB_PEAK      = 3.562


def test_acar_design_set():
    assert design.ACAR_POWER == pytest.approx(ACAR_POWER, rel=1e-3)
    assert design.ACAR_SHUNT == pytest.approx(ACAR_SHUNT, rel=1e-3)
    assert design.ACAR_FEED == pytest.approx(ACAR_FEED, rel=1e-3)
    assert design.acar_q() == pytest.approx(ACAR_Q, rel=1e-3)

    sized = design.acar(50.0, 1.8)
    assert sized["c_sh"] * OMEGA * 50 == pytest.approx(ACAR_SHUNT, rel=1e-9)
    assert sized["l1"] * OMEGA / 50 == pytest.approx(ACAR_FEED, rel=1e-9)
    assert sized["p_dc"] == pytest.approx(ACAR_POWER * 1.8 ** 2 / 50, rel=1e-9)


def test_raab_design_set():
    sized = design.raab(50.0, 1.8)
    assert sized["c_sh"] * OMEGA * 50 == pytest.approx(RAAB_SHUNT, rel=1e-3)
    assert sized["x"] / 50 == pytest.approx(RAAB_REACTANCE, rel=1e-3)
    assert sized["p"] * 50 / 1.8 ** 2 == pytest.approx(RAAB_POWER, rel=1e-3)
    assert sized["peak"] / 1.8 == pytest.approx(RAAB_PEAK, rel=1e-3)


def test_feed_inductance_at_125_ohm():
    assert design.feed_inductance(R) == pytest.approx(6.07e-9, rel=1e-3)
    assert start_values(R, 1.8)["l1_nh"] == pytest.approx(6.07, rel=1e-3)


# ----------------------------------------------------------------------------
# Drain readings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("harmonic, expected", [(1, 0.683 + 0.465j), (2, -1.46j), (3, -0.63j)])
def test_exact_design_readings(harmonic, expected):
    """Zero series reactance, the branch open at the harmonics."""
    c_sh, l1 = ACAR_SHUNT / (OMEGA * R), ACAR_FEED * R / OMEGA
    branch = R if harmonic == 1 else None
    z = drain_impedance(harmonic * F0, c_sh, l1, branch)
    assert z / R == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("branch", [140 - 65j, 95 + 52j])
def test_branch_round_trip(branch):
    c_sh, l1, r_l1 = 420e-15, 5.2e-9, 6.1
    z_drain = drain_impedance(F0, c_sh, l1, branch, r_l1)
    assert branch_from_drain(z_drain, F0, c_sh, l1, r_l1) == pytest.approx(branch, rel=1e-9)

    reading = 48 + 71j
    back = branch_from_drain(reading, F0, c_sh, l1, r_l1)
    assert drain_impedance(F0, c_sh, l1, back, r_l1) == pytest.approx(reading, rel=1e-9)


def test_sized_network_reads_its_branch():
    sized = design.design(R, 1.8)
    reading = network_drain(sized, F0)
    branch = branch_from_drain(reading, F0, sized["c_sh"], sized["l1"], sized["r_l1"])
    assert branch == pytest.approx(complex(R, 0.55 * R), rel=1e-3)


# ----------------------------------------------------------------------------
# Pair, L-section, tank and trap
# ----------------------------------------------------------------------------

def test_turns_ratio_round_trip():
    l1 = 6.07e-9
    assert turns_ratio(l1, series_winding(l1, 1.18)) == pytest.approx(1.18, rel=1e-12)
    assert series_winding(l1, 1.18) == pytest.approx(0.0506 * l1, rel=1e-3)


def test_l_section_presents_z_mid():
    z_mid = 174 + 59j
    x, b = l_section(z_mid)
    assert 1 / (1j * b + 1 / (50 + 1j * x)) == pytest.approx(z_mid, rel=1e-9)


def test_hand_check_at_125_ohm():
    sized = design.design(R, 1.8, windings=False)
    assert sized["z_mid"] == pytest.approx(174 + 59j, abs=1.0)
    assert sized["l_m"] == pytest.approx(5.6e-9, rel=0.01)
    assert sized["b"] / OMEGA == pytest.approx(0.46e-12, rel=0.01)


def test_tank_resonates_at_2f0():
    l_tk = 2.77e-9
    c_tk = tank_capacitance(l_tk)
    assert 1 / (2 * math.pi * math.sqrt(l_tk * c_tk)) == pytest.approx(2 * F0, rel=1e-12)
    assert c_tk == pytest.approx(0.397e-12, rel=2e-3)
    assert tank_impedance(l_tk, c_tk, F0) == pytest.approx(1j * tank_reactance(l_tk), rel=1e-12)
    assert tank_reactance(l_tk) > 0


def test_trap_gives_its_capacitance_at_f0():
    c_eff, f_t = 0.46e-12, 5.1e9
    l_t, c_t = trap(c_eff, F0, f_t)
    assert 1 / (2 * math.pi * math.sqrt(l_t * c_t)) == pytest.approx(f_t, rel=1e-12)
    z = 1j * OMEGA * l_t + 1 / (1j * OMEGA * c_t)
    assert -1 / (OMEGA * z.imag) == pytest.approx(c_eff, rel=1e-12)


# ----------------------------------------------------------------------------
# MIM plates
# ----------------------------------------------------------------------------

def test_mim_side_of_a_known_capacitance():
    assert mim_capacitance(10) == pytest.approx(207.6e-15, rel=1e-12)
    side, units = mim_side(207.6e-15)
    assert side == pytest.approx(10, rel=1e-9)
    assert units == 1


def test_mim_split_above_30_um():
    assert mim_side(mim_capacitance(30))[1] == 1
    assert mim_side(1.01 * mim_capacitance(30))[1] == 2
    side, units = mim_side(3.2e-12)
    assert units == 2
    assert side == pytest.approx(28.09, abs=0.01)
    assert mim_capacitance(side, units) == pytest.approx(3.2e-12, rel=1e-12)


# ----------------------------------------------------------------------------
# Start values and refused inputs
# ----------------------------------------------------------------------------

def test_start_values_carry_the_knobs():
    values = start_values(R, 1.8)
    assert set(values) == {"l1_nh", "l2_nh", "ltk_nh", "lt_nh", "lm_nh", "csh_um", "ctk_um", "cs_um", "ct_um",
                           "cm_um", "sw_fingers"}
    assert isinstance(values["sw_fingers"], int)
    assert values["ltk_nh"] == pytest.approx(2.77)
    assert values["ctk_um"] == pytest.approx(13.90, abs=0.01)


@pytest.mark.parametrize("ohms, options", [(-125, {}), (None, {}), (R, {"fingers": 200}), (R, {"n": 0.9}),
                                           (R, {"trap_ghz": 2.0}), (R, {"spare": 1})])
def test_impossible_inputs_fail(ohms, options):
    with pytest.raises(DesignError):
        start_values(ohms, 1.8, **options)


def test_l_section_refuses_a_low_conductance_step():
    with pytest.raises(DesignError, match="above 1/50"):
        l_section(30 + 0j)


def test_l_section_refuses_a_shunt_inductance():
    with pytest.raises(DesignError, match="shunt inductance"):
        l_section(10 + 100j)
