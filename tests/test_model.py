# ============================================================================
# test_model.py : class-E model against closed-form designs
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from classe_decks import LOAD_OHM, OMEGA, VDD, deck, grounded_deck, resonator
from scpa.model import ClassE, Gate, ModelError, Network, Switch, channel_loss_split, expand, flatten, number

STEPS = 512
ON_OHM = LOAD_OHM / 1000


def solve(text, shunt_f, params=None):
    network = Network(flatten(text), {}, params or {"vdd": VDD})
    switch = Switch.ideal(ON_OHM, 1e9, shunt_f, VDD / 2)
    return ClassE(network, switch, Gate.square(VDD, edge=0.002), VDD, STEPS).run()


def power_factor(result):
    return 10 ** (result["pout_dbm"] / 10) * 1e-3 * LOAD_OHM / VDD ** 2


# ----------------------------------------------------------------------------
# Raab's ideal class E, RF choke and infinite Q
# ----------------------------------------------------------------------------

# Raab, Idealized Operation of the Class E Tuned Power Amplifier
RAAB_POWER = 0.5768
RAAB_PEAK = 3.562
RAAB_SHUNT = 0.1836
RAAB_REACTANCE = 1.1525


def raab_deck(quality=300):
    inductance, capacitance = resonator(quality)
    return deck(1000 * LOAD_OHM / OMEGA, inductance + RAAB_REACTANCE * LOAD_OHM / OMEGA, capacitance)


def test_raab_power_and_peak():
    result = solve(raab_deck(), RAAB_SHUNT / (OMEGA * LOAD_OHM))
    assert power_factor(result) == pytest.approx(RAAB_POWER, rel=0.01)
    assert result["vds_peak_ratio"] == pytest.approx(RAAB_PEAK, rel=0.01)
    assert result["von_ratio"] < 0.02
    assert result["turn_on_peak_ratio"] < 0.02
    assert result["de_pct"] > 99


def test_raab_shunt_capacitance_within_one_percent():
    """The drain at switch-on changes sign between 0.99 and 1.01 of Raab's shunt capacitance."""
    shunt = RAAB_SHUNT / (OMEGA * LOAD_OHM)
    low = solve(raab_deck(), 0.99 * shunt)["drain_on_v"]
    high = solve(raab_deck(), 1.01 * shunt)["drain_on_v"]
    assert low * high < 0


def test_half_the_supply_gives_a_quarter_of_the_power():
    shunt = RAAB_SHUNT / (OMEGA * LOAD_OHM)
    full = solve(raab_deck(), shunt)
    half = solve(raab_deck().replace("{vdd}", str(VDD / 2)), shunt)
    assert full["pout_dbm"] - half["pout_dbm"] == pytest.approx(6.02, abs=0.05)


# ----------------------------------------------------------------------------
# Finite DC feed at q = 1.412, no series reactance
# ----------------------------------------------------------------------------

# Acar, Annema and Nauta, Analytical Design Equations for Class-E Power
# Amplifiers with Finite DC-Feed Inductance and Switch On-Resistance
ACAR_FEED = 0.732
ACAR_SHUNT = 0.685
ACAR_POWER = 1.365


def test_acar_finite_feed():
    inductance, capacitance = resonator(100)
    text = deck(ACAR_FEED * LOAD_OHM / OMEGA, inductance, capacitance)
    result = solve(text, ACAR_SHUNT / (OMEGA * LOAD_OHM))
    assert power_factor(result) == pytest.approx(ACAR_POWER, rel=0.02)
    assert result["von_ratio"] < 0.02
    assert result["slope_ratio"] < 0.1


# ----------------------------------------------------------------------------
# Coupled pair and its dots
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reversed_dots, sign", [(False, 1), (True, -1)])
def test_pair_dots_set_the_mutual_sign(reversed_dots, sign):
    """With the switch off, the drain sees L1 to the held supply and the series
    branch to the load. The loop through both windings holds L1 + L2 + 2M with
    the dots as drawn and L1 + L2 - 2M with the series winding reversed."""
    feed, series, coupling = 3e-9, 0.5e-9, 0.8
    text = deck(feed, series, 1.0, coupling, series_reversed=reversed_dots)
    network = Network(flatten(text), {}, {"vdd": VDD})
    switch = Switch.ideal(ON_OHM, 1e12, 1e-18, VDD / 2)
    frequency = 1e8
    z = network.impedance(frequency, switch, VDD)

    omega = 2 * math.pi * frequency
    mutual = sign * coupling * math.sqrt(feed * series)
    z_feed, z_series = 1j * omega * feed, 1j * omega * series + 1 / (1j * omega * 1.0) + LOAD_OHM
    z_mutual = 1j * omega * mutual
    expected = (z_feed * z_series - z_mutual ** 2) / (z_feed + z_series + 2 * z_mutual)
    assert z == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Ammeters and the ground lead
# ----------------------------------------------------------------------------

LEAD = {"feed_h": 3e-9, "series_h": 0.5e-9, "series_f": 1e-12, "coupling": 0.8, "lead_h": 5e-9, "lead_ohm": 3.0,
        "supply_h": 7e-9}
DECAP = {"xpa.xcore.xdec": 10e-12}
SHUNT_F = 5e-12


def test_zero_volt_sources_between_nets_are_merged():
    elements = flatten(grounded_deck(**LEAD))
    assert not {item.name for item in elements} & {"xpa.vdrain", "xpa.vcvss"}
    nets = {node for item in elements if item.kind != "k" for node in item.nodes}
    assert not nets & {"xpa.core_drain", "xpa.core_vss"}
    switch = next(item for item in elements if item.name == "xpa.xcore.xsw")
    assert switch.nodes == ("xpa.drain", "xpa.gate", "vss", "vss")


def test_zero_volt_source_to_ground_is_kept():
    elements = flatten(grounded_deck(**LEAD))
    source = next(item for item in elements if item.name == "vpd")
    assert source.kind == "v"
    assert source.nodes == ("pd", "0")


def test_drain_impedance_through_the_ground_lead():
    """The switch returns through the ground lead, in parallel with the
    decoupling bank in series with the vdd lead."""
    network = Network(flatten(grounded_deck(**LEAD)), DECAP, {"vdd": VDD})
    assert network.ground == "vss"
    off_ohm = 1e9
    frequency = 1e9
    z = network.impedance(frequency, Switch.ideal(ON_OHM, off_ohm, SHUNT_F, VDD / 2), VDD)

    s = 2j * math.pi * frequency
    mutual = LEAD["coupling"] * math.sqrt(LEAD["feed_h"] * LEAD["series_h"])
    z_feed, z_mutual = s * LEAD["feed_h"], s * mutual
    z_series = s * LEAD["series_h"] + 1 / (s * LEAD["series_f"]) + LOAD_OHM
    z_load = (z_feed * z_series - z_mutual ** 2) / (z_feed + z_series + 2 * z_mutual)
    z_lead = s * LEAD["lead_h"] + LEAD["lead_ohm"]
    z_bank = 1 / (s * DECAP["xpa.xcore.xdec"]) + s * LEAD["supply_h"]
    z_switch = 1 / (1 / off_ohm + s * SHUNT_F)
    grounded = 1 / (1 / z_load + 1 / z_switch)
    expected = 1 / (1 / z_load + 1 / (z_switch + 1 / (1 / z_lead + 1 / z_bank)))
    assert z == pytest.approx(expected, rel=1e-6)
    assert abs(expected - grounded) > 0.05 * abs(grounded)


def test_vanishing_lead_gives_the_grounded_class_e():
    inductance, capacitance = resonator(100)
    values = {"feed_h": ACAR_FEED * LOAD_OHM / OMEGA, "series_h": inductance, "series_f": capacitance,
              "coupling": 0.0}
    shunt = ACAR_SHUNT / (OMEGA * LOAD_OHM)
    grounded = solve(deck(**values), shunt)
    text = grounded_deck(**values, lead_h=1e-15, lead_ohm=1e-6, supply_h=1e-9)
    network = Network(flatten(text), DECAP, {"vdd": VDD})
    switch = Switch.ideal(ON_OHM, 1e9, shunt, VDD / 2)
    lead = ClassE(network, switch, Gate.square(VDD, edge=0.002), VDD, STEPS).run()
    assert lead["pout_dbm"] == pytest.approx(grounded["pout_dbm"], abs=0.01)
    assert lead["drain_on_v"] == pytest.approx(grounded["drain_on_v"], abs=1e-3)
    assert lead["vss_bounce_mv"] < 1


# ----------------------------------------------------------------------------
# Switch tables
# ----------------------------------------------------------------------------

def test_on_resistance_and_constant_capacitance():
    switch = Switch.ideal(5.0, 1e9, 400e-15, 0.9)
    assert switch.on_resistance(1.8) == pytest.approx(5.0, rel=1e-6)
    charge, capacitance = switch.charge(0.0, np.array([1.0, 3.0]))
    assert capacitance == pytest.approx([400e-15, 400e-15])
    assert charge[1] - charge[0] == pytest.approx(800e-15, rel=1e-9)


def test_charge_follows_drain_and_gate():
    """Q_d = C_d v_d + C_dg v_g for constant capacitances, with C_dg negative."""
    gates = np.linspace(0, 2, 5)
    switch = Switch(gates, np.linspace(-1, 5, 7), np.zeros((5, 7)), gates, [-1.0, 5.0],
                    np.full((5, 2), 300e-15), np.full(5, -100e-15))
    charge, _ = switch.charge(2.0, np.array([3.0]))
    reference, _ = switch.charge(0.0, np.array([0.0]))
    assert charge[0] - reference[0] == pytest.approx(300e-15 * 3.0 - 100e-15 * 2.0, rel=1e-9)


def trapezoid(ring=0.0):
    """1000 samples of a gate with 100-sample ramps, high from 200 to 600,
    and a dip of ring volts at sample 400. The ramps sit half a sample off
    the grid, so the 10% and 90% points fall between samples."""
    index = np.arange(1000)
    gate = VDD * np.clip(np.minimum((index - 99.5) / 100, 1 - (index - 599.5) / 100), 0, 1)
    gate[400] -= ring
    return gate


def test_channel_loss_split_of_a_known_gate():
    # 10 ohm at VDD and linear in the gate, so a sample at 1 V loses 0.1 gate / VDD W
    switch = Switch.ideal(10.0, 1e12, 1e-15, VDD / 2)
    gate = trapezoid()
    split = channel_loss_split(gate, switch.channel_power(gate, np.ones(1000)), VDD)
    assert split["turn_on"] == pytest.approx(4.0e-3, rel=1e-6)
    assert split["conduction"] == pytest.approx(41.9e-3, rel=1e-6)
    assert split["turn_off"] == pytest.approx(4.0e-3, rel=1e-6)
    assert split["off"] == pytest.approx(0.1e-3, rel=1e-6)


def test_channel_loss_split_follows_the_drain_on_the_rise():
    switch = Switch.ideal(10.0, 1e12, 1e-15, VDD / 2)
    drain = np.ones(1000)
    drain[110:190] = 2.0
    gate = trapezoid()
    split = channel_loss_split(gate, switch.channel_power(gate, drain), VDD)
    # twice the drain on a resistive channel loses four times as much
    assert split["turn_on"] == pytest.approx(16.0e-3, rel=1e-6)
    assert split["turn_off"] == pytest.approx(4.0e-3, rel=1e-6)


def test_channel_loss_split_keeps_a_ring_below_90_percent_in_conduction():
    switch = Switch.ideal(10.0, 1e12, 1e-15, VDD / 2)
    gate = trapezoid(ring=0.5)
    split = channel_loss_split(gate, switch.channel_power(gate, np.ones(1000)), VDD)
    assert split["conduction"] == pytest.approx(41.9e-3 - 0.1 * 0.5 / VDD / 1000, rel=1e-6)
    assert split["turn_off"] == pytest.approx(4.0e-3, rel=1e-6)


def test_channel_loss_split_refuses_a_gate_that_never_reaches_90_percent():
    switch = Switch.ideal(10.0, 1e12, 1e-15, VDD / 2)
    gate = 0.5 * trapezoid()
    with pytest.raises(ModelError, match="never reaches"):
        channel_loss_split(gate, switch.channel_power(gate, np.ones(1000)), VDD)


def test_uneven_channel_grid_is_refused():
    with pytest.raises(ModelError, match="uniform"):
        Switch([0, 1, 3], [0, 1], np.zeros((3, 2)), [0, 1], [0, 1], np.ones((2, 2)), [0, 0])


# ----------------------------------------------------------------------------
# Netlists that the model must refuse
# ----------------------------------------------------------------------------

def test_netlist_without_the_pair_fails():
    inductance, capacitance = resonator(10)
    with pytest.raises(ModelError, match="no coupled pair"):
        Network(flatten(deck(3e-9, inductance, capacitance, pair=False)), {}, {"vdd": VDD})


def test_unknown_element_fails():
    inductance, capacitance = resonator(10)
    text = deck(3e-9, inductance, capacitance, 0.8, extra="d1     x2    0     clamp")
    with pytest.raises(ModelError, match="unknown element xpa.xload.d1"):
        Network(flatten(text), {}, {"vdd": VDD})


@pytest.mark.parametrize("extra", ["d1     vss   gate  clamp", "xodd   vss   gate  vss  vss  own_fet"])
def test_unknown_element_on_vss_fails(extra):
    with pytest.raises(ModelError, match=r"unknown element xpa\.xcore\.\w+ on net vss"):
        Network(flatten(grounded_deck(**LEAD, extra=extra)), DECAP, {"vdd": VDD})


def test_decoupling_bank_without_a_corner_value_fails():
    with pytest.raises(ModelError, match="no corner value for xpa.xcore.xdec"):
        Network(flatten(grounded_deck(**LEAD)), {}, {"vdd": VDD})


def test_kit_passive_without_a_corner_value_fails():
    inductance, capacitance = resonator(10)
    text = deck(3e-9, inductance, capacitance, 0.8, extra="r3     x2    0     sky130_fd_pr__res_generic_m5 w=10 l=100")
    with pytest.raises(ModelError, match="no corner value for xpa.xload.r3"):
        Network(flatten(text), {}, {"vdd": VDD})


def test_kit_poly_resistor_is_read_as_a_resistor():
    inductance, capacitance = resonator(10)
    extra = ("xc9    x2    d9    sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
             "xr9    d9    0     sky130_fd_pr__res_generic_po w=16 l=2.5")
    text = deck(3e-9, inductance, capacitance, 0.8, extra=extra)
    network = Network(flatten(text), {"xpa.xload.xc9": 1.8e-12, "xpa.xload.xr9": 7.5}, {"vdd": VDD})
    assert network.values["xpa.xload.xr9"] == 7.5
    with pytest.raises(ModelError, match="no corner value for xpa.xload.xr9"):
        Network(flatten(text), {"xpa.xload.xc9": 1.8e-12}, {"vdd": VDD})


def test_missing_supply_parameter_fails():
    inductance, capacitance = resonator(10)
    with pytest.raises(ModelError, match="parameter vdd"):
        Network(flatten(deck(3e-9, inductance, capacitance, 0.8)), {}, {})


def test_missing_include_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        expand(f".include {tmp_path / 'absent.spice'}\n")


@pytest.mark.parametrize("text, value", [("3.61n", 3.61e-9), ("20f", 20e-15), ("1.5meg", 1.5e6), ("4.7", 4.7),
                                         ("2e-3", 2e-3), ("3.92466k", 3924.66)])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(ModelError, match="not a number"):
        number("3..6")
