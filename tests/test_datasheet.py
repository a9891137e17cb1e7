import datetime
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import datasheet, jitter, noise, plots, power_codes, results  # noqa: E402
from prescaler.results import ResultsError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[1]
DATE = datetime.date(2026, 12, 24)

TEMPLATE = ("# Datasheet\n\n## Rows\n\n{rows}\n\n## Lock range\n\n{lock}\n\n"
            "## Trim\n\n{trim}\n\n## End\n")


def template(drop=None):
    blocks = {}
    for key, name in (("rows", "rows"), ("lock", "lock range"), ("trim", "trim")):
        begin, end = datasheet.markers(name)
        blocks[key] = "" if key == drop else f"{begin}\nold\n{end}"
    return TEMPLATE.format(**blocks)


def run_tree(root, values=None):
    """A checkout as signoff leaves it: the case's configuration and build folder."""
    shutil.copytree(CASE / "signoff", root / "signoff")
    shutil.copytree(CASE / "bench", root / "bench")
    shutil.copytree(CASE / "signoff_build", root / results.BUILD)
    if values is not None:
        (root / results.VALUES).write_text(values)
    (root / "doc").mkdir()
    (root / datasheet.DATASHEET).write_text(template())
    return root


def table(text, heading):
    """Rows of the first table after heading, by their first cell."""
    rows, names = {}, None
    for line in text[text.index(heading):].splitlines()[1:]:
        if not line.startswith("|"):
            if names:
                break
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if names is None:
            names = cells
        elif not set(cells[0]) <= {"-"}:
            rows[cells[0]] = dict(zip(names[1:], cells[1:]))
    return rows


@pytest.fixture
def sheet(tmp_path):
    run = run_tree(tmp_path)
    return datasheet.filled(template(), str(run), "abc1234", DATE, own_root=str(run))


def test_rows_carry_every_corner(sheet):
    rows = table(sheet, "## Rows")
    assert list(rows) == ["duty_div4", "chirp_div4_mismatch", "power", "lock_time",
                          "model_agreement", "jitter", "wide_lock_div4", "trim_recorded"]
    duty = rows["duty_div4"]
    assert duty["tt"] == "52.12" and duty["ss_cold"] == "66.5"
    assert duty["limit"] == "at least 35, at most 65 %"
    assert duty["status"] == "missed"
    assert duty["from"] == "extracted core, other blocks schematic"
    assert duty["bench"] == "chirp4"


def test_rows_of_one_corner_or_of_samples(sheet):
    rows = table(sheet, "## Rows")
    assert rows["power"]["tt"] == "0.6123" and rows["power"]["ss_cold"] == "not run"
    assert rows["power"]["status"] == "met"
    assert rows["chirp_div4_mismatch"]["tt"] == "3 samples, worst 2"
    assert rows["chirp_div4_mismatch"]["ss_cold"] == "not run"
    assert rows["chirp_div4_mismatch"]["status"] == "missed"


def test_a_corner_without_a_figure_is_a_miss(sheet):
    rows = table(sheet, "## Rows")
    assert rows["lock_time"]["tt"] == "4.5" and rows["lock_time"]["ss_cold"] == "no value"
    assert rows["lock_time"]["status"] == "missed"
    assert rows["trim_recorded"]["tt"] == "0" and rows["trim_recorded"]["ss_cold"] == "no value"
    assert rows["trim_recorded"]["status"] == "missed"


def test_model_and_stretch_rows(sheet):
    rows = table(sheet, "## Rows")
    assert rows["model_agreement"]["tt"] == "not built"
    assert rows["model_agreement"]["status"] == "not built"
    assert rows["jitter"]["from"] == "model" and rows["jitter"]["status"] == "stretch, met"
    assert rows["wide_lock_div4"]["ss_cold"] == "-140"
    assert rows["wide_lock_div4"]["status"] == "stretch, missed"


def test_lock_range_marks_bounds_and_failures(sheet):
    rows = table(sheet, "## Lock range")
    assert rows["tt"]["/4 low (MHz)"] == "2500 or lower"
    assert rows["tt"]["/4 high (MHz)"] == "3500 or higher"
    assert rows["ss_cold"]["/4 high (MHz)"] == "3160"
    assert rows["tt"]["/5 low (MHz)"].startswith("failed: /5 at 3300 MHz")
    assert rows["ss_cold"]["/5 low (MHz)"] == "not run"


def test_trim_table_reads_the_recorded_codes(sheet):
    rows = table(sheet, "## Trim")
    assert rows["tt"]["recorded code"] == "3" and rows["tt"]["codes that hold"] == "1 to 5"
    assert rows["tt"]["middle"] == "3"
    assert rows["ss_cold"]["recorded code"] == "6"
    assert rows["ss_cold"]["codes that hold"].startswith("none at 3.25 GHz")
    assert "no code holds" in rows["ss_cold"]["note"]


def test_every_table_names_the_run(sheet):
    assert sheet.count("at commit abc1234, written on 2026-12-24.") == 3
    assert sheet.startswith("# Datasheet\n") and sheet.endswith("## End\n")
    assert "\nold\n" not in sheet


def test_main_writes_the_datasheet(tmp_path, monkeypatch):
    run_tree(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert datasheet.main(["--commit", "abc1234"]) == 0
    assert "| duty_div4 |" in (tmp_path / datasheet.DATASHEET).read_text()


def test_missing_values_file_fails(tmp_path, monkeypatch, capsys):
    run_tree(tmp_path)
    (tmp_path / results.VALUES).unlink()
    monkeypatch.chdir(tmp_path)
    assert datasheet.main(["--commit", "abc1234"]) == 1
    assert "no build/signoff/prescaler/spec/values.csv" in capsys.readouterr().err
    assert (tmp_path / datasheet.DATASHEET).read_text() == template()


@pytest.mark.parametrize("values, match", [
    ("", "no column"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value,unit\nduty_div4,tt,52.1,%\n", "no column netlist"),
    ("row,where,value,unit,netlist\nduty_div4,tt,garbled,%,schematic\n", "no number"),
    ("row,where,value,unit,netlist\nduty_div4,tt,nan,%,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nduty_div4,tt,52.1\n", "wrong number of fields"),
])
def test_garbled_values_file_fails(tmp_path, monkeypatch, capsys, values, match):
    run_tree(tmp_path, values)
    monkeypatch.chdir(tmp_path)
    assert datasheet.main(["--commit", "abc1234"]) == 1
    assert match in capsys.readouterr().err
    assert (tmp_path / datasheet.DATASHEET).read_text() == template()


def test_run_without_a_commit_fails(tmp_path, monkeypatch, capsys):
    run_tree(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert datasheet.main([]) == 1
    assert "no git checkout" in capsys.readouterr().err


@pytest.mark.parametrize("drop", ["rows", "lock", "trim"])
def test_missing_markers_fail(tmp_path, drop):
    run = run_tree(tmp_path)
    with pytest.raises(ResultsError, match="markers"):
        datasheet.filled(template(drop), str(run), "abc1234", DATE, own_root=str(run))


def test_trim_table_of_the_project():
    codes, default = datasheet.recorded_codes((ROOT / datasheet.TRIM_TABLE).read_text())
    assert codes[0] == 1 and codes[1] == 7 and codes[4] == 0 and default == 4
    with pytest.raises(ResultsError, match="conditional"):
        datasheet.recorded_codes(".param trim_code = 3\n")


# power against code

def test_split_top_level_puts_a_source_in_each_supply():
    original = (ROOT / power_codes.TOP).read_text()
    text = power_codes.split_top(original)
    for block in power_codes.BLOCKS:
        assert f"V{block} VDD vdd_{block} 0" in text
    assert "Xcore inj MC EN pbias nbias tap vdd_core VSS core" in text
    with pytest.raises(power_codes.PowerError, match="no instance of outbuf"):
        power_codes.split_top(original.replace(" outbuf\n", " other\n"))


def power_result(total4, total5, locked=True):
    def modulus(total):
        return {"total": total, "inbuf": 0.45, "trimdac": 0.03, "core": total - 0.53,
                "outbuf": 0.05, "locked": locked}
    return {4: modulus(total4), 5: modulus(total5)}


def test_power_record_reads_back(tmp_path):
    setting = {"corner": "tt", "vdd": 1.2, "core": "extracted"}
    results_by_code = {0: power_result(0.58, 0.59), 1: power_result(0.6, 0.61, locked=False),
                       2: {"error": "code2: ngspice failed, see code2.log"}}
    path = tmp_path / "power_codes.md"
    path.write_text(power_codes.report(setting, "run", results_by_code, "abc1234", 200.0, DATE))
    table_read, failed = power_codes.read_record(str(path))
    assert table_read[0][5]["total"] == pytest.approx(0.59)
    assert table_read[1][4]["core"] == pytest.approx(0.07)
    assert table_read[1][5]["locked"] is False and table_read[0][4]["locked"] is True
    assert list(failed) == [2]


@pytest.mark.parametrize("text, match", [
    (None, "no such file"),
    ("# Supply power\n\nno table\n", "no table"),
    ("| code | modulus | total | inbuf | trimdac | core | outbuf | locked |\n|---|\n", "no rows"),
    ("| code | modulus | total | inbuf | trimdac | core | outbuf | locked |\n|---|\n"
     "| 0 | /4 | 0.6 | x | 0.03 | 0.07 | 0.05 | yes |\n", "garbled"),
])
def test_bad_power_record_fails(tmp_path, text, match):
    path = tmp_path / "power_codes.md"
    if text is not None:
        path.write_text(text)
    with pytest.raises(power_codes.PowerError, match=match):
        power_codes.read_record(str(path))


# phase noise

def test_phase_noise_curves_give_the_bench_figure():
    top = 30e9
    frequency = np.logspace(3, math.log10(top), 200)
    frequency[-1] = top
    flicker = 1 + 1e6 / frequency
    quantities = {
        "vdd": 1.2, "frequency": frequency, "amp_psd": (50e-9) ** 2 * flicker,
        "amp_slope": 1e10, "squarer_current": 9e-24 * flicker, "square_slope": 3e10,
        "square_current": 150e-6, "stage_current": 4e-24 * flicker,
        "node_slopes": [(8e9, 2e10), (7e9, 2e10), (8e9, 1.8e10), (8e9, 2e10), (9e9, 2e10)],
        "rise_current": 60e-6, "fall_current": 200e-6,
    }
    shares, _ = jitter.estimate(quantities)
    at = np.logspace(4, 8, 161)
    curves = plots.phase_noise_curves(quantities, at)
    for ratio, (buffer, ring, corner) in curves.items():
        carrier = 2 * math.pi * jitter.FIN / ratio
        buffer_share, ring_share, _ = shares[ratio]
        assert math.sqrt(noise.integrate(at, buffer)) / carrier == pytest.approx(buffer_share, 1e-6)
        assert math.sqrt(noise.integrate(at, ring)) / carrier == pytest.approx(ring_share, 1e-6)
        assert corner == shares[ratio][2]
