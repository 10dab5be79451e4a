# ============================================================================
# test_ground_lead.py : ground lead package, records and table
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

from ground_lead_cases import FAILURE, GROUND, NO_GROUND, PACKAGE, SUPPLIES, write_record
from scpa.ground_lead import FIGURES, LEAD_NH, RecordError, label, load, series_ohm, table, with_lead, write
from scpa.spice import pa_body

ROOT = Path(__file__).parent.parent


def rows(text, corner):
    """Figure rows of one corner's table, by figure."""
    section = text.split(f"Figures at {corner}\n", 1)[1].split("\n## ", 1)[0]
    found = {}
    for line in section.splitlines():
        match = re.match(r"\| `(\w+)` \| (.*) \|$", line)
        if match:
            found[match.group(1)] = match.group(2).split(" | ")
    return found


# ----------------------------------------------------------------------------
# Package rewrite
# ----------------------------------------------------------------------------

def test_lead_lands_in_ground_line():
    text = with_lead(PACKAGE, 0.3)
    assert re.findall(r"^lvss.*$", text, flags=re.MULTILINE) == ["lvss   vss       xvss   0.3n"]
    assert "rvss   xvss      0      0.05\n" in text
    assert SUPPLIES in text
    assert text.startswith("* written by scpa/ground_lead.py")


def test_every_lead_value():
    for lead_nh in LEAD_NH:
        line = re.search(r"^lvss.*$", with_lead(PACKAGE, lead_nh), flags=re.MULTILINE).group(0)
        assert line.split()[-1] == f"{lead_nh:g}n"


def test_package_without_ground_is_refused():
    with pytest.raises(RecordError, match="0 ground subcircuits"):
        with_lead(NO_GROUND, 0.2)


def test_ground_without_lead_is_refused():
    text = SUPPLIES + GROUND.replace("lvss   vss       xvss   0.1n\n", "")
    with pytest.raises(RecordError, match="0 lvss lines"):
        with_lead(text, 0.2)


def test_series_resistance():
    assert series_ohm(PACKAGE) == 0.05


def test_deck_takes_package(tmp_path):
    package = tmp_path / "package.spice"
    body = pa_body(package=package, deck_path=ROOT / "benches/pa.sp")
    assert f".include {package.resolve()}" in body
    assert "benches/package.spice" not in body
    assert re.search(r"^xgnd\s+vss\s+ground\s*$", body, flags=re.MULTILINE)


def test_labels():
    assert [label(lead_nh) for lead_nh in LEAD_NH] == ["0p05nh", "0p1nh", "0p2nh", "0p3nh"]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    write_record(tmp_path, "tt", 10.4)
    with pytest.raises(RecordError, match="no record of corner ss_hot"):
        load(["tt", "ss_hot"], tmp_path)


def test_missing_record_fails_write(tmp_path):
    with pytest.raises(RecordError):
        write(["tt"], tmp_path, tmp_path / "ground_lead.md")
    assert not (tmp_path / "ground_lead.md").exists()


def test_short_record_is_refused(tmp_path):
    write_record(tmp_path, "tt", 10.4, leads=LEAD_NH[:-1])
    with pytest.raises(RecordError, match="ground leads"):
        load(["tt"], tmp_path)


def test_failed_point_shows_as_failed(tmp_path):
    write_record(tmp_path, "tt", 10.4)
    write_record(tmp_path, "ss_hot", 7.1, failed=(0.2,))
    failures = write(["tt", "ss_hot"], tmp_path, tmp_path / "ground_lead.md")
    assert failures == [f"ss_hot at 0.2 nH ({FAILURE})"]
    text = (tmp_path / "ground_lead.md").read_text()
    hot = rows(text, "ss_hot")
    assert hot["pout_dbm"][:5] == ["dBm", "7.10", "7.00", "failed", "6.80"]
    assert all(values[3] == "failed" for values in hot.values())
    assert "failed" not in " ".join(" ".join(values) for values in rows(text, "tt").values())
    assert f"- ss_hot at 0.2 nH ({FAILURE})" in text


def test_tables_and_limits(tmp_path):
    write_record(tmp_path, "tt", 10.4)
    write_record(tmp_path, "ss_hot", 7.1)
    text, failures = table(load(["tt", "ss_hot"], tmp_path))
    assert failures == []
    assert text.startswith("Written by `make ground-lead` (scpa/ground_lead.py)")
    tt, hot = rows(text, "tt"), rows(text, "ss_hot")
    assert list(tt) == list(hot) == list(FIGURES)
    assert tt["vss_bounce_mv"] == ["mV", "10.0", "20.0", "30.0", "40.0", "none"]
    assert tt["pout_dbm"][-1] == "min 9 (pout_typical, tt only), min 6 (pout)"
    assert hot["pout_dbm"][-1] == "min 6 (pout)"
    assert hot["slope_ratio"][-1] == "none"
    assert "scpa_core simulated as the capacitance-only extraction" in text
    assert "Failed Points" not in text


def test_corners_in_both_orders(tmp_path):
    write_record(tmp_path, "tt", 10.4)
    write_record(tmp_path, "ss_hot", 7.1)
    forward, _ = table(load(["tt", "ss_hot"], tmp_path))
    backward, _ = table(load(["ss_hot", "tt"], tmp_path))
    assert forward.index("## 2. Figures at tt") < forward.index("## 3. Figures at ss_hot")
    assert backward.index("## 2. Figures at ss_hot") < backward.index("## 3. Figures at tt")
    for corner in ("tt", "ss_hot"):
        assert rows(forward, corner) == rows(backward, corner)
    assert rows(backward, "ss_hot")["pout_dbm"][1] == "7.10"
    assert rows(backward, "tt")["von_ratio"][-1] == "max 0.10 (zvs_voltage, tt only), max 0.5 (soft_switching)"


def test_record_of_another_corner_is_refused(tmp_path):
    write_record(tmp_path, "tt", 10.4)
    (tmp_path / "ss_hot.json").write_text((tmp_path / "tt.json").read_text())
    with pytest.raises(RecordError, match="not ground_lead at ss_hot"):
        load(["ss_hot"], tmp_path)
