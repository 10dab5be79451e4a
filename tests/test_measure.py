# ============================================================================
# test_measure.py : known-answer tests of the PA measurement code
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from scpa.measure import MeasureError, Unsettled, pa_figures
from scpa.raw import RawError, Waveforms
from synthetic import F0, GATE_RISE, VDD, case, drain_shape, write_raw


def figures(tmp_path, name="run.raw", vddpa=None, **options):
    path = tmp_path / name
    if vddpa is not None:
        options["vddpa"] = vddpa
    write_raw(path, case(**options))
    return pa_figures(Waveforms(path), VDD, vddpa)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_sine_and_second_harmonic(tmp_path):
    result = figures(tmp_path)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["h2_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert result["h3_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_efficiencies_and_supply(tmp_path):
    result = figures(tmp_path)
    assert result["de_pct"] == pytest.approx(100 * 10 / 18, abs=0.3)
    assert result["ptotal_mw"] == pytest.approx(21.6, abs=0.05)
    assert result["vdd_mw"] == pytest.approx(3.6, abs=0.01)
    assert result["vddpa_mw"] == pytest.approx(18.0, abs=0.05)
    assert result["pae_pct"] == pytest.approx(100 * (10 - 1.8) / 21.6, abs=0.3)


def test_output_amplitude(tmp_path):
    assert figures(tmp_path, "full.raw")["out_amplitude_v"] == pytest.approx(1.0, abs=0.002)
    assert figures(tmp_path, "half.raw", amplitude=0.5)["out_amplitude_v"] == pytest.approx(0.5, abs=0.001)


def test_power_off_by_two_is_seen(tmp_path):
    full = figures(tmp_path, "full.raw")
    half = figures(tmp_path, "half.raw", amplitude=1 / np.sqrt(2))
    assert full["pout_dbm"] - half["pout_dbm"] == pytest.approx(3.01, abs=0.05)
    assert half["pout_dbm"] == pytest.approx(7.0, abs=0.05)
    assert half["de_pct"] == pytest.approx(full["de_pct"] / 2, rel=0.01)


def test_switching_figures(tmp_path):
    result = figures(tmp_path, von=0.05, slope=0.2)
    assert result["von_ratio"] == pytest.approx(0.05, abs=0.005)
    assert result["slope_ratio"] == pytest.approx(0.2, abs=0.02)
    reversed_slope = figures(tmp_path, "falling.raw", von=0.08, slope=-0.3)
    assert reversed_slope["von_ratio"] == pytest.approx(0.08, abs=0.005)
    assert reversed_slope["slope_ratio"] == pytest.approx(0.3, abs=0.03)


def drain_at(delay, von=0.05, slope=0.2, peak=3.6):
    """The synthetic drain's base, in vddpa units, delay seconds after the gate's 10% point."""
    return drain_shape(2 * np.pi * F0 * delay, von, slope, peak)


def test_turn_on_peak_is_the_drain_at_the_gate_top(tmp_path):
    # The base drain rises all through the gate's rise, so its largest value
    # is at the 90% point, 80 ps after the 10% point.
    result = figures(tmp_path, samples=512)
    assert result["turn_on_peak_ratio"] == pytest.approx(drain_at(0.8 * GATE_RISE), abs=0.005)


def test_turn_on_peak_sees_a_known_bump(tmp_path):
    # 1.5 x VDD, 30 ps after the 10% point, on a vss 0.2 V above the board
    result = figures(tmp_path, samples=512, bumps=((30e-12, 1.5),), vss_offset=0.2)
    assert result["turn_on_peak_ratio"] == pytest.approx(drain_at(30e-12) + 1.5, abs=0.01)


@pytest.mark.parametrize("heights", [(1.2, 1.8), (1.8, 1.2)])
def test_turn_on_peak_takes_the_larger_of_two_bumps(tmp_path, heights):
    delays = (20e-12, 55e-12)
    result = figures(tmp_path, samples=512, bumps=tuple(zip(delays, heights)))
    expected = max(drain_at(delay) + height for delay, height in zip(delays, heights))
    assert result["turn_on_peak_ratio"] == pytest.approx(expected, abs=0.01)


def test_turn_on_peak_ignores_bumps_outside_the_rise(tmp_path):
    # one 40 ps before the next 10% point and one 30 ps after the 90% point
    result = figures(tmp_path, samples=512, bumps=((1 / F0 - 40e-12, 2.0), (110e-12, 1.0)))
    assert result["turn_on_peak_ratio"] == pytest.approx(drain_at(0.8 * GATE_RISE), abs=0.005)


def test_drain_peak(tmp_path):
    result = figures(tmp_path, peak=3.6)
    assert result["vds_peak_ratio"] == pytest.approx(3.6, abs=0.02)
    assert result["vds_peak_v"] == pytest.approx(3.6 * VDD, abs=0.04)


def test_gate_rise_and_rail(tmp_path):
    result = figures(tmp_path, ripple_mv=30.0)
    assert result["gate_rise_ps"] == pytest.approx(80.0, abs=1.0)
    assert result["vdd_ripple_mv"] == pytest.approx(30.0, abs=0.5)
    assert result["vdd_peak_v"] == pytest.approx(VDD + 0.015, abs=1e-3)
    assert result["gate_stress_v"] == pytest.approx(VDD + 0.015, abs=1e-3)


def test_loss_split(tmp_path):
    result = figures(tmp_path)
    p_vddpa = VDD * 10.0
    assert result["loss_l1_pct"] == pytest.approx(100 * 1.5 / p_vddpa, rel=0.01)
    assert result["loss_l2_pct"] == pytest.approx(100 * 0.1 / p_vddpa, rel=0.01)
    assert result["loss_tank_pct"] == pytest.approx(100 * 0.3 / p_vddpa, rel=0.01)
    assert result["loss_trap_pct"] == pytest.approx(100 * 0.4 / p_vddpa, rel=0.01)
    assert result["loss_match_pct"] == pytest.approx(100 * 0.8 / p_vddpa, rel=0.01)
    booked = sum(result[f"loss_{name}_pct"] for name in ("l1", "l2", "tank", "trap", "match", "switch"))
    assert booked + result["de_pct"] == pytest.approx(100, abs=1e-9)


def test_core_port_currents(tmp_path):
    result = figures(tmp_path, ports_ma={"drain": (15.0, 30.0), "vdd": (6.0, 8.0), "vss": (20.0, 24.0)})
    assert result["drain_avg_ma"] == pytest.approx(15.0, rel=1e-3)
    assert result["drain_rms_ma"] == pytest.approx(np.sqrt(15.0 ** 2 + 30.0 ** 2 / 2), rel=1e-3)
    assert result["vdd_avg_ma"] == pytest.approx(6.0, rel=1e-3)
    assert result["vdd_rms_ma"] == pytest.approx(np.sqrt(6.0 ** 2 + 8.0 ** 2 / 2), rel=1e-3)
    assert result["vss_avg_ma"] == pytest.approx(20.0, rel=1e-3)
    assert result["vss_rms_ma"] == pytest.approx(np.sqrt(20.0 ** 2 + 24.0 ** 2 / 2), rel=1e-3)


@pytest.mark.parametrize("port", ["drain", "vdd", "vss"])
def test_reversed_port_ammeter_is_refused(tmp_path, port):
    ports = {"drain": (15.0, 30.0), "vdd": (6.0, 8.0), "vss": (20.0, 24.0)}
    mean, peak = ports[port]
    ports[port] = (-mean, peak)
    with pytest.raises(MeasureError, match=f"core {port} port .* reversed"):
        figures(tmp_path, ports_ma=ports)


def test_drain_minimum(tmp_path):
    # With no slope the drain's lowest point is von, once a cycle.
    assert figures(tmp_path, von=-0.2, slope=0.0)["vds_min_v"] == pytest.approx(-0.2 * VDD, abs=5e-3)


def test_offset_on_vss_is_taken_out(tmp_path):
    base = figures(tmp_path, "base.raw", ripple_mv=30.0)
    lifted = figures(tmp_path, "lifted.raw", ripple_mv=30.0, vss_offset=0.25, vss_mv=80.0)
    for name in ("von_ratio", "slope_ratio", "vds_peak_ratio", "vds_min_v", "gate_stress_v", "vdd_peak_v",
                 "vdd_ripple_mv", "gate_rise_ps", "duty_pct", "pout_dbm", "de_pct"):
        assert lifted[name] == pytest.approx(base[name], rel=1e-3, abs=2e-3), name
    assert base["vss_bounce_mv"] == pytest.approx(0.0, abs=1e-9)
    assert lifted["vss_bounce_mv"] == pytest.approx(80.0, abs=0.5)


def test_offset_on_vss_alone_is_seen(tmp_path):
    path = tmp_path / "lifted.raw"
    traces = case(vss_offset=0.1)
    traces["v(vss)"] = np.zeros_like(traces["v(vss)"])
    write_raw(path, traces)
    wrong = pa_figures(Waveforms(path), VDD)
    right = figures(tmp_path, "right.raw", vss_offset=0.1)
    assert wrong["vds_peak_v"] - right["vds_peak_v"] == pytest.approx(0.1, abs=1e-3)
    assert wrong["vds_min_v"] - right["vds_min_v"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("share", [0.38, 0.5, 0.61])
def test_switch_duty(tmp_path, share):
    assert figures(tmp_path, f"duty{share}.raw", duty=share)["duty_pct"] == pytest.approx(100 * share, abs=0.5)


def test_loss_split_sees_a_doubled_winding_loss(tmp_path):
    base = figures(tmp_path, "base.raw")
    doubled = figures(tmp_path, "doubled.raw", losses_mw={"r1": 3.0, "r2": 0.1, "rtk": 0.3, "rt": 0.4, "rm": 0.8})
    assert doubled["loss_l1_pct"] == pytest.approx(2 * base["loss_l1_pct"], rel=0.01)
    assert doubled["loss_switch_pct"] == pytest.approx(base["loss_switch_pct"] - base["loss_l1_pct"], rel=0.01)


def test_reversed_branch_current_is_refused(tmp_path):
    path = tmp_path / "reversed.raw"
    traces = case()
    traces["i(@r.xpa.xload.r1[i])"] = -traces["i(@r.xpa.xload.r1[i])"]
    write_raw(path, traces)
    with pytest.raises(MeasureError, match="reversed"):
        pa_figures(Waveforms(path), VDD)


# ----------------------------------------------------------------------------
# Separate PA supply
# ----------------------------------------------------------------------------

def test_split_supplies(tmp_path):
    result = figures(tmp_path, vddpa=1.2)
    p_vddpa = 1.2 * 10.0
    assert result["ptotal_mw"] == pytest.approx(p_vddpa + VDD * 2.0, abs=0.05)
    assert result["de_pct"] == pytest.approx(100 * 10 / p_vddpa, abs=0.3)
    assert result["pae_pct"] == pytest.approx(100 * (10 - 1.8) / (p_vddpa + VDD * 2.0), abs=0.3)
    assert result["loss_l1_pct"] == pytest.approx(100 * 1.5 / p_vddpa, rel=0.01)
    assert result["vds_peak_ratio"] == pytest.approx(3.6, abs=0.02)
    assert result["vds_peak_v"] == pytest.approx(3.6 * 1.2, abs=0.03)
    assert result["von_ratio"] == pytest.approx(0.05, abs=0.005)
    assert result["slope_ratio"] == pytest.approx(0.2, abs=0.02)
    assert result["gate_rise_ps"] == pytest.approx(80.0, abs=1.0)


def test_wrong_pa_supply_is_seen(tmp_path):
    path = tmp_path / "split.raw"
    write_raw(path, case(vddpa=1.2))
    right = pa_figures(Waveforms(path), VDD, vddpa=1.2)
    wrong = pa_figures(Waveforms(path), VDD)
    assert wrong["ptotal_mw"] - right["ptotal_mw"] == pytest.approx((VDD - 1.2) * 10.0, abs=1e-6)
    assert wrong["de_pct"] == pytest.approx(right["de_pct"] * 1.2 / VDD, rel=1e-9)
    assert wrong["vds_peak_ratio"] == pytest.approx(right["vds_peak_ratio"] * 1.2 / VDD, rel=1e-9)
    assert wrong["von_ratio"] == pytest.approx(right["von_ratio"] * 1.2 / VDD, rel=1e-9)


def test_pa_supply_defaults_to_vdd(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, case())
    assert pa_figures(Waveforms(path), VDD) == pa_figures(Waveforms(path), VDD, vddpa=VDD)


# ----------------------------------------------------------------------------
# Phase against the carrier
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase, expected", [(0, 0), (-30, -30), (75, 75), (170, 170), (-170, -170), (190, -170), (-190, 170)])
def test_phase_against_carrier(tmp_path, phase, expected):
    assert figures(tmp_path, phase_deg=phase)["phase_deg"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("phase", [-30, 75])
def test_phase_uses_absolute_time(tmp_path, phase):
    result = figures(tmp_path, phase_deg=phase, disable_cycle=32.7)
    assert result["phase_deg"] == pytest.approx(phase, abs=0.01)


@pytest.mark.parametrize("phase, delay", [(40, 20e-12), (40, -35e-12), (170, -20e-12), (-100, 1 / F0)])
def test_phase_follows_a_shifted_output(tmp_path, phase, delay):
    base = figures(tmp_path, "base.raw", phase_deg=phase)["phase_deg"]
    shifted = figures(tmp_path, "shifted.raw", phase_deg=phase, out_delay=delay)["phase_deg"]
    turn = (shifted - base + 360 * F0 * delay + 180) % 360 - 180
    assert turn == pytest.approx(0, abs=0.01)
    assert -180 < shifted <= 180


# ----------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cycle", [2.3, 31.6])
def test_peak_found_early_or_late(tmp_path, cycle):
    result = figures(tmp_path, peak=3.6, spike=(cycle, 4.2))
    assert result["vds_peak_ratio"] == pytest.approx(4.2, abs=1e-6)


@pytest.mark.parametrize("cycle", [2.3, 31.6])
def test_rail_and_gate_peaks_found_early_or_late(tmp_path, cycle):
    result = figures(tmp_path, rail_spike=(cycle, 2.02), gate_spike=(cycle + 0.1, 2.06))
    assert result["vdd_peak_v"] == pytest.approx(2.02, abs=1e-6)
    assert result["gate_stress_v"] == pytest.approx(2.06, abs=1e-6)


@pytest.mark.parametrize("cycle", [22, 31])
def test_worst_switching_cycle_first_or_last(tmp_path, cycle):
    result = figures(tmp_path, von=0.05, worst_cycle=(cycle, 0.3))
    assert result["von_ratio"] == pytest.approx(0.3, abs=0.01)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_inverted_supply_sign_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="sign"):
        figures(tmp_path, vddpa_ma=-10.0)


def test_decaying_envelope_is_unsettled(tmp_path):
    with pytest.raises(Unsettled):
        figures(tmp_path, envelope_decay=0.1)


def test_truncated_raw_file(tmp_path):
    path = tmp_path / "whole.raw"
    write_raw(path, case())
    data = path.read_bytes()
    cut = tmp_path / "truncated.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawError, match="truncated"):
        Waveforms(cut)


def test_missing_node(tmp_path):
    path = tmp_path / "nodrain.raw"
    write_raw(path, case(drop=("v(xpa.drain)",)))
    with pytest.raises(RawError, match="xpa.drain"):
        pa_figures(Waveforms(path), VDD)


def test_missing_output(tmp_path):
    path = tmp_path / "noout.raw"
    write_raw(path, case(drop=("v(rfout)",)))
    with pytest.raises(RawError, match=r"v\(rfout\) is missing"):
        pa_figures(Waveforms(path), VDD)


def test_garbled_output_is_refused(tmp_path):
    path = tmp_path / "nan.raw"
    traces = case()
    traces["v(rfout)"][1000:1010] = np.nan
    write_raw(path, traces)
    with pytest.raises(MeasureError, match=r"v\(rfout\) holds values that are not finite"):
        pa_figures(Waveforms(path), VDD)


@pytest.mark.parametrize("vddpa", [0.0, -1.2])
def test_pa_supply_must_be_positive(tmp_path, vddpa):
    path = tmp_path / "run.raw"
    write_raw(path, case())
    with pytest.raises(MeasureError, match="positive"):
        pa_figures(Waveforms(path), VDD, vddpa)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no such"):
        Waveforms(tmp_path / "absent.raw")


def test_garbled_header(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: not a raw file\nsome text\n")
    with pytest.raises(RawError):
        Waveforms(path)
