# ============================================================================
# test_model_records.py : AM-PM reference, gate choice and record writer
# ============================================================================

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from model_record_cases import band_record, supply_record, write_corner
from scpa.model_records import RecordError, nearest, with_am_pm, wrap_degrees
from scpa.records_doc import gate_jumps, write_band, write_supply

SUPPLY_CORNERS = ["tt", "ss_hot", "ss_cold"]


def phases(pairs):
    return [{"vddpa_v": volts, "phase_deg": phase} for volts, phase in pairs]


# ----------------------------------------------------------------------------
# Phase wrap and reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("angle, expected", [(0, 0), (45, 45), (-45, -45), (180, 180), (-180, 180), (181, -179),
                                             (-181, 179), (359, -1), (-359, 1), (540, 180), (725, 5)])
def test_wrap(angle, expected):
    assert wrap_degrees(angle) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("reference, phase, expected", [
    (30.0, 42.5, 12.5),
    (30.0, 17.0, -13.0),
    (-40.0, -31.0, 9.0),
    (-40.0, -52.0, -12.0),
    (175.0, -170.0, 15.0),
    (-175.0, 170.0, -15.0),
    (179.0, -179.5, 1.5),
    (-178.0, 178.0, -4.0),
])
def test_am_pm_against_the_reference_point(reference, phase, expected):
    points = with_am_pm(phases([(1.0, phase), (1.8, reference), (1.98, reference)]))
    assert points[0]["am_pm_deg"] == pytest.approx(expected, abs=1e-9)
    assert points[1]["am_pm_deg"] == 0
    assert points[2]["am_pm_deg"] == 0


def test_am_pm_reference_is_found_out_of_order():
    points = with_am_pm(phases([(1.98, 100.0), (1.8, 90.0), (1.0, 60.0)]))
    assert [point["am_pm_deg"] for point in points] == pytest.approx([10.0, 0.0, -30.0])


def test_am_pm_without_a_reference_fails_every_point():
    points = with_am_pm([{"vddpa_v": 1.8, "failed": "no run"}] + phases([(1.0, 12.0)]))
    assert points[0] == {"vddpa_v": 1.8, "failed": "no run"}
    assert "am_pm_deg" not in points[1]
    assert "1.8 V" in points[1]["am_pm_failed"]
    assert points[1]["phase_deg"] == 12.0
    assert "am_pm_failed" in with_am_pm(phases([(1.0, 12.0), (1.4, 20.0)]))[0]


def test_failed_point_keeps_its_failure():
    points = with_am_pm(phases([(1.8, 5.0)]) + [{"vddpa_v": 1.4, "failed": "no steady state"}])
    assert points[1] == {"vddpa_v": 1.4, "failed": "no steady state"}


# ----------------------------------------------------------------------------
# Gate of the nearest transistor run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, expected", [(2.402e9, 2.402e9), (2.418e9, 2.402e9), (2.426e9, 2.440e9),
                                                 (2.458e9, 2.440e9), (2.466e9, 2.480e9), (2.421e9, 2.402e9),
                                                 (2.460e9, 2.440e9)])
def test_nearest_run(frequency, expected):
    assert nearest(frequency) == expected


def test_jump_where_the_gate_source_changes():
    points = [{"frequency_hz": 1e6 * mhz, "gate_from_hz": 1e6 * source, "pout_dbm": power}
              for mhz, source, power in ((2410, 2402, 10.00), (2418, 2402, 9.98), (2426, 2440, 9.81),
                                         (2434, 2440, 9.79), (2442, 2440, 9.77))]
    [(low, high, jump)] = gate_jumps(points)
    assert (low, high) == (2.418e9, 2.426e9)
    assert jump == pytest.approx(-0.15, abs=1e-9)


def test_no_jump_across_a_failed_point():
    points = [{"frequency_hz": 1e6 * mhz, "gate_from_hz": 1e6 * source, "pout_dbm": 10.0}
              for mhz, source in ((2410, 2402), (2418, 2402), (2426, 2440), (2434, 2440))]
    points[3] = {"frequency_hz": 2.434e9, "gate_from_hz": 2.440e9, "failed": "no steady state"}
    assert gate_jumps(points) == []


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_writer_refuses_a_missing_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        write_corner(tmp_path, supply_record(corner))
    with pytest.raises(RecordError, match="ss_hot"):
        write_supply(SUPPLY_CORNERS, tmp_path, tmp_path)
    assert not (tmp_path / "supply_sweep.md").exists()


def test_writer_refuses_a_file_of_another_corner(tmp_path):
    for corner in SUPPLY_CORNERS:
        write_corner(tmp_path, supply_record(corner))
    path = write_corner(tmp_path, supply_record("ss_cold"))
    path.rename(path.with_name("ss_hot.json"))
    write_corner(tmp_path, supply_record("ss_cold"))
    with pytest.raises(RecordError, match="not supply_sweep at ss_hot"):
        write_supply(SUPPLY_CORNERS, tmp_path, tmp_path)


def test_writer_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(RecordError, match="not a corner"):
        write_supply(["tt", "nominal"], tmp_path, tmp_path)


def test_supply_documents_show_failed_points(tmp_path):
    write_corner(tmp_path, supply_record("tt", fail_transistor=1.4))
    write_corner(tmp_path, supply_record("ss_hot", fail_model=1.3))
    write_corner(tmp_path, supply_record("ss_cold"))
    write_supply(SUPPLY_CORNERS, tmp_path, tmp_path)

    text = (tmp_path / "supply_sweep.md").read_text()
    assert text.startswith("Written by `make supply-sweep`")
    assert "`scpa_core` extracted" in text.splitlines()[0]
    assert "ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors)" in text.splitlines()[0]
    assert "At tt, vddpa = 1.4 V, the transistor point failed: synthetic failure." in text
    assert "At ss_hot, vddpa = 1.3 V, the model point failed: synthetic failure." in text

    with open(tmp_path / "supply_sweep.csv") as stream:
        assert stream.readline().startswith("# written by make supply-sweep")
        rows = list(csv.DictReader(stream))
    failed = [row for row in rows if row["status"] != "ok"]
    assert {(row["corner"], row["source"], row["vddpa_v"]) for row in failed} == {
        ("tt", "transistors", "1.4"), ("ss_hot", "model", "1.3")}
    assert all(row["pout_dbm"] == "" for row in failed)
    nominal = [row for row in rows if row["corner"] == "ss_cold" and row["source"] == "model"]
    assert {row["gate_vddpa_v"] for row in nominal} == {"1.62"}
    assert (tmp_path / "supply_sweep.png").stat().st_size > 0


def test_band_documents(tmp_path):
    for corner in ("tt", "ss_hot"):
        write_corner(tmp_path, band_record(corner))
    write_band(["tt", "ss_hot"], tmp_path, tmp_path)
    text = (tmp_path / "band.md").read_text()
    assert text.startswith("Written by `make band`")
    assert "| 2.426 | 2.440 |" in text
    assert "No point failed." in text
    assert (tmp_path / "band.png").stat().st_size > 0


def test_band_writer_refuses_a_missing_corner(tmp_path):
    write_corner(tmp_path, band_record("tt"))
    with pytest.raises(RecordError, match="ss_hot"):
        write_band(["tt", "ss_hot"], tmp_path, tmp_path)
