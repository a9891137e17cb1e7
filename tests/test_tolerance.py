import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prescaler import tolerance  # noqa: E402
from prescaler.tolerance import ToleranceError  # noqa: E402


# the harness's reltol line

def test_harness_has_one_reltol_line():
    text = (ROOT / "bench" / "harness.spice").read_text()
    changed = tolerance.set_reltol(text, "1e-3")
    assert ".options reltol=1e-3" in changed
    assert sum(a != b for a, b in zip(text.splitlines(), changed.splitlines())) <= 1


def test_reltol_line_missing_or_twice_fails():
    with pytest.raises(ToleranceError):
        tolerance.set_reltol(".options method=gear reltol=1e-4\n", "1e-3")
    with pytest.raises(ToleranceError):
        tolerance.set_reltol(".options reltol=1e-4\n.options reltol=1e-4\n", "1e-3")


def test_setting_sets_method_and_reltol():
    text = (ROOT / "bench" / "harness.spice").read_text()
    changed = tolerance.set_integration(text, tolerance.parse_setting("trap,3e-4"))
    assert ".options method=trap" in changed and ".options reltol=3e-4" in changed
    assert sum(a != b for a, b in zip(text.splitlines(), changed.splitlines())) <= 2


@pytest.mark.parametrize("text", ["gear", "euler,1e-4", "trap,", "gear,abc", "1e-4,gear"])
def test_garbled_setting_fails(text):
    with pytest.raises(ToleranceError):
        tolerance.parse_setting(text)


def test_method_line_missing_fails():
    with pytest.raises(ToleranceError):
        tolerance.set_integration(".options reltol=1e-4\n", ("trap", "3e-4"))


def test_exact_file_holds_the_reference_setting():
    assert tolerance.read_setting(str(ROOT / "bench" / "exact.spice")) == ("gear", "1e-4")


def test_command_bench_without_a_module_fails(tmp_path):
    with pytest.raises(ToleranceError):
        tolerance.runs_exact(str(tmp_path), {"name": "odd", "command": "./search.sh"})


def test_copy_changes_only_the_integration_lines(tmp_path):
    project = tmp_path / "project"
    (project / "bench").mkdir(parents=True)
    (project / "build").mkdir()
    (project / "build" / "old.log").write_text("old run\n")
    (project / "bench" / "harness.spice").write_text(
        "* harness\n.options method=gear\n.options reltol=1e-4\nVdd vdd 0 1.2\n")
    (project / "bench" / "deck.spice").write_text(".options reltol=1e-4\n")
    tolerance.copy_project(str(project), str(tmp_path / "copy"), ("trap", "3e-4"))
    assert (tmp_path / "copy" / "bench" / "harness.spice").read_text() == (
        "* harness\n.options method=trap\n.options reltol=3e-4\nVdd vdd 0 1.2\n")
    assert (tmp_path / "copy" / "bench" / "deck.spice").read_text() == ".options reltol=1e-4\n"
    assert not (tmp_path / "copy" / "build").exists()


# simulated time

@pytest.mark.parametrize("text, value", [("380n", 380e-9), ("20p", 20e-12), ("1meg", 1e6),
                                         ("1e-3", 1e-3), ("59.6667n", 59.6667e-9), ("2", 2.0),
                                         ("1.5us", 1.5e-6)])
def test_spice_number(text, value):
    assert tolerance.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n20", "1..2n", "abc"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(ToleranceError):
        tolerance.spice_number(text)


POWER = """Power
.tran 20p 147n
.control
run
meas tran p4 avg supply from=22n to=75n
alterparam trim_code = 0
reset
tran 20p 57n
alterparam trim_code = 7
reset
tran 20p 57n
quit
.endc
.end
"""

SWEEP = """Sweep
.tran 20p 52n
.control
run
foreach level 0 1
  foreach code 0 1 2 3 4 5 6 7
    alterparam trim_code = $code
    reset
    run
  end
end
quit
.endc
.end
"""


def test_simulated_time_of_tran_commands():
    seconds, runs = tolerance.simulated_time(POWER)
    assert runs == 3
    assert seconds == pytest.approx(261e-9)


def test_simulated_time_of_nested_loops():
    seconds, runs = tolerance.simulated_time(SWEEP)
    assert runs == 17
    assert seconds == pytest.approx(17 * 52e-9)


def test_simulated_time_without_control_block():
    assert tolerance.simulated_time("Deck\n.tran 20p 32n\n.end\n") == pytest.approx((32e-9, 1))


def test_simulated_time_of_ac_only():
    assert tolerance.simulated_time("Deck\n.ac dec 40 1meg 30g\n.control\nrun\n.endc\n") == (0.0, 0)


def test_simulated_time_of_run_without_analysis_fails():
    with pytest.raises(ToleranceError):
        tolerance.simulated_time("Deck\n.control\nrun\n.endc\n")


def test_simulated_time_of_uncounted_loop_fails():
    with pytest.raises(ToleranceError, match="while"):
        tolerance.simulated_time(".tran 20p 5n\n.control\nwhile x < 3\nrun\nend\n.endc\n")


def test_run_folder_time_checks_the_log(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.sp").write_text(POWER)
    (tmp_path / "tt" / "cells.spice").write_text(".subckt a\n.ends\n")
    (tmp_path / "tt" / "run.log").write_text(
        "Initial Transient Solution\nNo. of Data Rows : 11833\n"
        "Initial Transient Solution\nNo. of Data Rows : 4640\n"
        "Initial Transient Solution\nNo. of Data Rows : 4626\n")
    seconds, points = tolerance.run_folder_time(tmp_path)
    assert seconds == pytest.approx(261e-9)
    assert points == 11833 + 4640 + 4626

    (tmp_path / "tt" / "run.log").write_text("Initial Transient Solution\n" * 2)
    with pytest.raises(ToleranceError, match="3 transient runs planned, 2"):
        tolerance.run_folder_time(tmp_path)


def test_run_folder_time_adds_trials(tmp_path):
    for index in range(3):
        (tmp_path / f"trial{index:02d}.spice").write_text("Trial\n.tran 20p 52.333n\n"
                                                          ".control\nrun\n.endc\n")
        (tmp_path / f"trial{index:02d}.log").write_text("Initial Transient Solution\n"
                                                        "No. of Data Rows : 5000\n")
    assert tolerance.run_folder_time(tmp_path) == pytest.approx((3 * 52.333e-9, 15000))


def test_run_folder_time_without_row_counts_fails(tmp_path):
    (tmp_path / "run.sp").write_text(POWER)
    (tmp_path / "run.log").write_text("Initial Transient Solution\nNo. of Data Rows : 10\n" +
                                      "Initial Transient Solution\n" * 2)
    with pytest.raises(ToleranceError, match="row counts"):
        tolerance.run_folder_time(tmp_path)


EDGE_TRIAL = "Lock-edge trial\n.include bench/harness.spice\n.tran 20p 61.21n\n.end\n"


def edge_transcript(wave, finished):
    """A pipe-mode log of a lock-edge trial, paused twice and finished or not."""
    lines = ["Initial Transient Solution", "--------------------------"]
    for number, stop in enumerate(("23.8182", "25.0303")):
        lines += [f"ngspice {5 * number + 4} -> stop when v(tick) > {stop}",
                  f"ngspice {5 * number + 5} -> {'resume' if number else 'run'}",
                  f"{number + 4} : condition met: stop  when v(tick) > {stop}",
                  "simulation interrupted", f"ngspice {5 * number + 6} -> wrdata {wave} v(emf)"]
    if finished:
        lines += ["ngspice 14 -> resume", "No. of Data Rows : 3081", f"ngspice 15 -> wrdata {wave} v(emf)"]
    return "\n".join(lines + ["ngspice 16 -> quit", "ngspice-45 done"]) + "\n"


def write_wave(path, times):
    path.write_text("time v(emf)\n" + "".join(f" {t:.10e}  1.0e-01 \n" for t in times))


def test_run_folder_time_counts_a_stopped_trial_to_its_stop(tmp_path):
    (tmp_path / "div4_2500000khz.spice").write_text(EDGE_TRIAL)
    (tmp_path / "div4_2500000khz.log").write_text(edge_transcript("div4_2500000khz.txt", True))
    (tmp_path / "div4_3300000khz.spice").write_text(EDGE_TRIAL.replace("61.21n", "36.05n"))
    (tmp_path / "div4_3300000khz.log").write_text(edge_transcript("div4_3300000khz.txt", False))
    write_wave(tmp_path / "div4_3300000khz.txt", [0.0, 1e-11, 2.504e-8])
    seconds, points = tolerance.run_folder_time(tmp_path)
    assert seconds == pytest.approx(61.21e-9 + 25.04e-9)
    assert points == 3081 + 3


@pytest.mark.parametrize("wave, match", [(None, "cannot be read"), ([], "cannot be read"),
                                         ("garbled", "cannot be read")])
def test_stopped_trial_without_its_waveform_fails(tmp_path, wave, match):
    (tmp_path / "trial.spice").write_text(EDGE_TRIAL)
    (tmp_path / "trial.log").write_text(edge_transcript("trial.txt", False))
    if wave == "garbled":
        (tmp_path / "trial.txt").write_text("time v(emf)\n 2.5x-08 0.1\n")
    elif wave is not None:
        write_wave(tmp_path / "trial.txt", wave)
    with pytest.raises(ToleranceError, match=match):
        tolerance.run_folder_time(tmp_path)


def test_stopped_trial_that_wrote_nothing_fails(tmp_path):
    (tmp_path / "trial.spice").write_text(EDGE_TRIAL)
    (tmp_path / "trial.log").write_text("Initial Transient Solution\n"
                                        "1 : condition met: stop  when v(tick) > 23.8\n")
    with pytest.raises(ToleranceError, match="wrote no waveform"):
        tolerance.run_folder_time(tmp_path)


def test_trial_without_row_count_or_stop_fails(tmp_path):
    (tmp_path / "trial.spice").write_text(EDGE_TRIAL)
    (tmp_path / "trial.log").write_text("Initial Transient Solution\n")
    with pytest.raises(ToleranceError, match="1 transient runs but 0 row counts"):
        tolerance.run_folder_time(tmp_path)


def test_run_folder_without_decks_fails(tmp_path):
    with pytest.raises(ToleranceError):
        tolerance.run_folder_time(tmp_path)


# figures from signoff sim

OUTPUT = """function tt: vpin_mv=302.11, errors4=0, errors5=0, errors=0
row function_typical, met on the schematic: 0 pulses (at most 0) at tt
"""


def test_read_figures():
    assert tolerance.read_figures(OUTPUT, "function", "tt") == {
        "vpin_mv": 302.11, "errors4": 0, "errors5": 0, "errors": 0}


def test_read_figures_keeps_a_range():
    figures = tolerance.read_figures("trim tt: code=3, ten_periods=2.052e-08..2.7266e-08\n",
                                     "trim", "tt")
    assert figures == {"code": 3, "ten_periods": (2.052e-08, 2.7266e-08)}


@pytest.mark.parametrize("output", ["", OUTPUT + OUTPUT, "function tt: errors=none\n",
                                    "function tt: errors=1..x\n",
                                    "function tt: errors 0\n", "function tt: \n"])
def test_read_figures_missing_or_garbled_fails(output):
    with pytest.raises(ToleranceError):
        tolerance.read_figures(output, "function", "tt")


def test_read_figures_of_another_bench_fails():
    with pytest.raises(ToleranceError):
        tolerance.read_figures(OUTPUT, "chirp4", "tt")


# agreement

@pytest.mark.parametrize("name, tight, loose, same", [
    ("errors", 0, 0, True),
    ("errors", 0, 1, False),
    ("errors", 1, 0, False),
    ("bad_periods", 2, 2, True),
    ("code", 3, 4, False),
    ("vpin_mv", 302.1, 302.9, True),
    ("vpin_mv", 302.1, 298.5, False),
    ("vpin_mv", 298.5, 302.1, False),
    ("t_lock_ns", 0.02, 0.06, True),
    ("t_lock_ns", 12.0, 13.3, False),
    ("t_lock_ns", 13.3, 12.0, False),
    ("p_mw", 0.373, 0.375, True),
    ("p_mw", 0.373, 0.39, False),
    ("duty_worst_pct", 53.4, 53.8, True),
    ("duty_worst_pct", 53.4, 55.0, False),
    ("p4", 0.373, 0.3735, True),
    ("p4", 0.373, 0.38, False),
])
def test_agrees(name, tight, loose, same):
    assert tolerance.agrees(name, tight, loose) is same


@pytest.mark.parametrize("tight, loose, same", [
    ((20.52, 27.266), (20.52, 27.27), True),
    ((20.52, 27.266), (20.52, 28.0), False),
    ((20.52, 28.0), (20.52, 27.266), False),
    ((20.52, 27.266), 20.52, False),
    (20.52, (20.52, 27.266), False),
])
def test_agrees_on_ranges(tight, loose, same):
    assert tolerance.agrees("ten_periods", tight, loose) is same


def test_report_prints_a_range():
    run = {"cpu": 1.0, "figures": {}, "simulated": 1e-9, "points": 10}
    rows, _ = tolerance.compare({"ten_periods": (20.52, 27.266)}, {"ten_periods": (20.52, 27.27)})
    text = tolerance.report({"trim": (run, run, rows, True)}, (("gear", "1e-4"), ("trap", "3e-4")), "tt", "abc123")
    assert "| ten_periods | 20.52..27.266 | 20.52..27.27 | yes |" in text


def test_compare_missing_figure_disagrees():
    rows, same = tolerance.compare({"errors": 0, "vpin_mv": 300.0}, {"errors": 0})
    assert not same
    assert ("vpin_mv", 300.0, None, False) in rows


def test_compare_all_agree():
    rows, same = tolerance.compare({"errors": 0, "vpin_mv": 300.0}, {"errors": 0, "vpin_mv": 300.4})
    assert same and len(rows) == 2


def test_report_states_failed_runs():
    good = {"cpu": 100.0, "figures": {"errors": 0}, "simulated": 356e-9, "points": 28462}
    bad = {"cpu": 20.0, "error": "function: 0 figure lines in signoff's output, expected one"}
    text = tolerance.report({"function": (good, bad, [], False)}, (("gear", "1e-4"), ("trap", "3e-4")), "tt", "abc123")
    assert "| function | 356 ns | 100 s | 20 s | 28462 | unknown | no comparison, a run failed |" in text
    assert "The run at trap 3e-4 failed" in text


# whole runs, with a stand-in for signoff

FAKE_SIGNOFF = """#!/usr/bin/env python3
import os, sys, time
args = sys.argv[1:]
bench, out = args[2], args[args.index("--out") + 1]
method = open("bench/harness.spice").read().split("method=")[1].split()[0]
folder = os.path.join(out, "spec", bench, "tt")
os.makedirs(folder)
open(os.path.join(folder, "run.sp"), "w").write("Deck\\n.tran 20p 100n\\n.control\\nrun\\n.endc\\n")
open(os.path.join(folder, "run.log"), "w").write("Initial Transient Solution\\nNo. of Data Rows : 900\\n")
errors = 1 if bench == "drift" and method == "trap" else 0
if bench != "broken":
    print(f"{bench} tt: vpin_mv=302.5, errors={errors}")
start = time.process_time()
while time.process_time() - start < 0.2:
    pass
sys.exit(1 if errors else 0)
"""


def fake_project(tmp_path, monkeypatch, benches):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    project = tmp_path / "project"
    (project / "bench").mkdir(parents=True)
    (project / "signoff").mkdir()
    (project / "doc").mkdir()
    (project / "bench" / "harness.spice").write_text(
        "* harness\n.options method=trap\n.options reltol=3e-4\n")
    (project / "bench" / "exact.spice").write_text(
        "* exact\n.options method=gear\n.options reltol=1e-4\n")
    for name in benches:
        include = ".include bench/exact.spice\n" if name == "drift" else ""
        (project / "bench" / f"{name}.spice").write_text(
            f"Deck\n.include bench/harness.spice\n{include}")
    (project / "signoff" / "prescaler.toml").write_text(
        "".join(f'[[bench]]\nname = "{name}"\ndeck = "bench/{name}.spice"\n\n' for name in benches))
    monkeypatch.chdir(project)
    return project


def test_simulate_reads_figures_time_and_cpu(tmp_path, monkeypatch):
    project = fake_project(tmp_path, monkeypatch, ["function"])
    result = tolerance.simulate(str(project), "function", "tt")
    assert result["figures"] == {"vpin_mv": 302.5, "errors": 0}
    assert result["simulated"] == pytest.approx(100e-9)
    assert result["points"] == 900
    assert result["cpu"] >= 0.2


def test_main_writes_the_comparison(tmp_path, monkeypatch):
    project = fake_project(tmp_path, monkeypatch, ["function", "drift"])
    status = tolerance.main(["--scratch", str(tmp_path / "scratch")])
    text = (project / "doc" / "tolerance.md").read_text()
    assert status == 0
    assert "| function | 100 ns |" in text and "| 900 | 900 | yes |" in text
    assert "| errors | 0 | 1 | no |" in text
    assert "| yes | trap 3e-4 |" in text and "| no | gear 1e-4 |" in text
    assert (tmp_path / "scratch" / "trap_3e-4" / "bench" / "harness.spice").read_text() == (
        "* harness\n.options method=trap\n.options reltol=3e-4\n")
    assert (tmp_path / "scratch" / "trap_3e-4" / "bench" / "exact.spice").read_text() == (
        "* exact\n.options method=trap\n.options reltol=3e-4\n")
    assert (tmp_path / "scratch" / "gear_1e-4" / "bench" / "harness.spice").read_text() == (
        "* harness\n.options method=gear\n.options reltol=1e-4\n")


def test_main_fails_when_a_run_gives_no_figures(tmp_path, monkeypatch):
    project = fake_project(tmp_path, monkeypatch, ["broken"])
    assert tolerance.main(["--scratch", str(tmp_path / "scratch")]) == 1
    assert "no comparison, a run failed" in (project / "doc" / "tolerance.md").read_text()


def test_main_refuses_a_scratch_inside_the_project(tmp_path, monkeypatch):
    project = fake_project(tmp_path, monkeypatch, ["function"])
    assert tolerance.main(["--scratch", str(project / "scratch")]) == 1
    assert not (project / "scratch").exists()


# the copies' layout

def test_copy_builds_the_layout(tmp_path):
    project = tmp_path / "project"
    (project / "bench").mkdir(parents=True)
    (project / "bench" / "harness.spice").write_text(".options method=gear\n.options reltol=1e-4\n")
    (project / "Makefile").write_text("layout:\n\tmkdir -p build/gds && touch build/gds/core.gds\n")
    tolerance.copy_project(str(project), str(tmp_path / "copy"), ("trap", "3e-4"))
    assert (tmp_path / "copy" / "build" / "gds" / "core.gds").exists()


def test_failed_layout_build_fails(tmp_path):
    project = tmp_path / "project"
    (project / "bench").mkdir(parents=True)
    (project / "bench" / "harness.spice").write_text(".options method=gear\n.options reltol=1e-4\n")
    (project / "Makefile").write_text("layout:\n\texit 3\n")
    with pytest.raises(ToleranceError):
        tolerance.copy_project(str(project), str(tmp_path / "copy"), ("trap", "3e-4"))


def test_core_netlist_read_from_the_run_folder(tmp_path):
    assert tolerance.core_netlist(str(tmp_path)) is None
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "core.spice").write_text("* core, extracted by Magic\n.subckt core\n")
    assert tolerance.core_netlist(str(tmp_path)) == "extracted"
    (tmp_path / "netlists" / "core.spice").write_text("* core\n.subckt core\n")
    assert tolerance.core_netlist(str(tmp_path)) == "schematic"


def test_recorded_disagreement_runs_at_the_reference():
    """doc/tolerance.md: a bench whose figures disagree at tt runs at the reference in CI."""
    text = (ROOT / "doc" / "tolerance.md").read_text()
    rows = re.findall(r"^\| (\w+) \|[^\n]*\| (yes|no) \| (\S+ \S+) \|$", text, re.M)
    assert len(rows) >= 10
    for bench, agrees, ci in rows:
        if agrees == "no":
            assert ci == "gear 1e-4", f"{bench} disagrees at tt but runs at {ci} in CI"
