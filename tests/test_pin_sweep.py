# ============================================================================
# test_pin_sweep.py : input power sweep, its records and its table
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

from records import UNSETTLED, write_record
from scpa.pin_sweep import PIN_DBM, RecordError, label, load, measured, netlist_views, table, write
from scpa.spice import carrier_volts, pa_body
from synthetic import VDD, case, write_raw

ROOT = Path(__file__).parent.parent


# ----------------------------------------------------------------------------
# Carrier for a given input power
# ----------------------------------------------------------------------------

def test_carrier_amplitude():
    assert carrier_volts(0) == pytest.approx(0.6325, abs=1e-4)
    assert carrier_volts(-10) == pytest.approx(0.2, abs=1e-4)
    assert carrier_volts(3) == pytest.approx(0.8934, abs=1e-4)


def test_deck_carrier_line():
    body = pa_body(pin_dbm=-10, deck_path=ROOT / "benches/pa.sp")
    assert re.findall(r"^vrf\s.*$", body, flags=re.MULTILINE) == ["vrf    src    0  sin(0 0.2 2.4g)"]
    assert ".include cells/scpa_core.spice" not in body
    assert ".end\n" not in body


def test_labels():
    assert [label(pin_dbm) for pin_dbm in (-10, 0, 3)] == ["m10", "p0", "p3"]


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------

def test_settled_point_is_measured(tmp_path):
    write_raw(tmp_path / "pa.raw", case())
    point = measured(0, tmp_path / "pa.raw", VDD)
    assert point["status"] == "measured"
    assert point["pout_dbm"] == pytest.approx(10.0, abs=0.05)


def test_unsettled_point_fails_without_figures(tmp_path):
    write_raw(tmp_path / "pa.raw", case(envelope_decay=0.1))
    point = measured(-4, tmp_path / "pa.raw", VDD)
    assert point["status"] == "failed"
    assert "moved" in point["reason"]
    assert "pout_dbm" not in point and "pae_pct" not in point


def test_missing_raw_fails(tmp_path):
    assert measured(3, tmp_path / "pa.raw", VDD)["status"] == "failed"


def test_netlist_views(tmp_path):
    views = netlist_views(CASES / "pin_sweep_cells.spice")
    assert views == {"scpa_core": "extracted", "scpa_buffer": "schematic", "scpa_driver": "schematic",
                     "scpa_load": "schematic"}
    partial = tmp_path / "cells.spice"
    partial.write_text("* scpa_buffer\n* scpa_driver\n")
    with pytest.raises(RecordError, match="scpa_core, scpa_load"):
        netlist_views(partial)


# ----------------------------------------------------------------------------
# Table and plot
# ----------------------------------------------------------------------------

def test_missing_corner_is_refused(tmp_path):
    write_record(tmp_path, "tt", 10.3)
    with pytest.raises(RecordError, match="ss_cold"):
        load(["tt", "ss_cold"], tmp_path)


def test_short_record_is_refused(tmp_path):
    write_record(tmp_path, "tt", 10.3, pins=PIN_DBM[:-1])
    with pytest.raises(RecordError, match="input powers"):
        load(["tt"], tmp_path)


def test_table_rows_and_failures(tmp_path):
    write_record(tmp_path, "tt", 10.3)
    write_record(tmp_path, "ss_cold", 7.7, failed=(-4,))
    text, failures = table(load(["tt", "ss_cold"], tmp_path))
    rows = [line for line in text.splitlines() if re.match(r"\| -?\d+ \|", line)]
    assert len(rows) == len(PIN_DBM)
    assert rows[0] == "| -10 | 10.30 | 20.0 | 44.0 | 7.70 | 20.0 | 44.0 |"
    assert rows[3] == "| -4 | 10.33 | 20.3 | 44.3 | failed | failed | failed |"
    assert [(corner, point["pin_dbm"], point["reason"]) for corner, point in failures] == [("ss_cold", -4, UNSETTLED)]
    assert f"- ss_cold at -4 dBm ({UNSETTLED})" in text
    assert "Corner ss_cold is the ss process at 1.62 V and -20 C with high resistors and capacitors." in text
    assert "scpa_core simulated as the capacitance-only extraction" in text


def test_write_reports_failures_and_draws(tmp_path):
    write_record(tmp_path, "tt", 10.3)
    write_record(tmp_path, "ss_cold", 7.7, failed=(3,))
    failures = write(["tt", "ss_cold"], tmp_path, tmp_path / "pin_sweep.md", tmp_path / "pin_sweep.png")
    assert failures == [f"ss_cold at 3 dBm ({UNSETTLED})"]
    assert (tmp_path / "pin_sweep.md").read_text().startswith("# ")
    assert (tmp_path / "pin_sweep.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
