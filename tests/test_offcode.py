import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import offcode  # noqa: E402
from prescaler.tolerance import ToleranceError  # noqa: E402

TABLE = ".param trim_code = {corner_id == 0 ? 5 : corner_id == 3 ? 2 : 3}\n"


def test_tt_code_read_and_replaced():
    assert offcode.tt_code(TABLE) == 5
    changed = offcode.with_tt_code(TABLE, 4)
    assert offcode.tt_code(changed) == 4
    assert "corner_id == 3 ? 2" in changed


@pytest.mark.parametrize("text", ["", ".param trim_code = 3\n", TABLE + TABLE])
def test_tt_code_missing_or_twice_fails(text):
    with pytest.raises(ToleranceError):
        offcode.tt_code(text)


def test_report_records_failed_runs():
    results = {(4, "chirp4"): {"figures": {"errors": 0.0, "duty_worst_pct": 53.0, "vpin_mv": 302.0}},
               (6, "chirp5"): {"error": "no figures"}}
    text = offcode.report(5, results)
    assert "| 4 | chirp4 | 0 | 53 | 302 |" in text
    assert "| 6 | chirp5 | failed: no figures | | |" in text


def test_report_names_its_generator_first():
    text = offcode.report(5, {}, date="2026-01-02")
    assert text.splitlines()[0] == "Written by prescaler/offcode.py (`make offcode`) on 2026-01-02."


def test_report_names_the_netlists_that_ran():
    results = {(0, "chirp4"): {"netlist": "schematic", "core": "extracted", "figures": {"errors": 0.0}},
               (2, "chirp4"): {"netlist": None, "core": None, "error": "no figures"}}
    text = offcode.report(1, results)
    assert "on schematic netlists, as signoff names them, with the core extracted" in text
    assert "on unknown netlists, as signoff names them, with the core unknown" in offcode.report(1, {})
