import datetime
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import amplitude, edges, model, plots  # noqa: E402
from prescaler.measure import MeasureError  # noqa: E402

GHZ = 1e9
MHZ = 1e6
PS = 1e-12
DATE = datetime.date(2026, 12, 24)
SETTING = {"corner": "tt", "vdd": 1.2, "core": "extracted"}


# Made-up block runs and trials

class Chain:
    """A gated chain that holds /N from 1/wait to 1/fastest, the high edges moving with the
    amplitude."""

    def __init__(self, level, broken=None, endless=None):
        self.level = level
        self.broken = broken
        self.endless = endless

    def __call__(self, frequency_hz, ratio):
        if self.broken == ratio:
            raise MeasureError("chain_div4_3000000khz_150mv: ngspice failed, see its log")
        if self.endless == ratio:
            return True
        wait = {4: 2.4e-9, 5: 1.38e-9}[ratio]
        fastest = {4: 230 * PS, 5: 210 * PS}[ratio] * (0.3 / self.level) ** 0.1
        return 1 / wait <= frequency_hz <= 1 / fastest


class Blocks:
    def __init__(self, folder, header, netlist, vdd, level, **faults):
        self.chain = Chain(level, **faults)

    def chain_holds(self, frequency_hz, ratio):
        return self.chain(frequency_hz, ratio)


def made_trial(offset_hz=20 * MHZ):
    """Trials of a circuit whose high edges lie offset_hz above the chain's."""
    def trial_at(level):
        chain = Chain(level)

        def trial(frequency_hz, ratio):
            holds = chain(frequency_hz - offset_hz, ratio)
            return edges.Verdict(holds, "holds" if holds else "fails", 1e3 * level + 2, 40.0)
        return trial
    return trial_at


def sweep(faults=None, trial_at=None):
    faults = faults or {}
    found = amplitude.model_sweep(
        lambda level: Blocks("f", "h", "n", 1.2, level, **faults.get(level, {})),
        say=lambda text: None)
    checks = amplitude.circuit_checks(found, trial_at or made_trial(), say=lambda text: None)
    return found, checks


def written(tmp_path, found, checks, bench=None):
    path = tmp_path / "amplitude.md"
    path.write_text(amplitude.report(SETTING, "build/signoff/s_model_tt/spec/model/tt", found,
                                     checks, "abc1234", (1800.0, 300.0), bench, DATE))
    return path


# The record

def test_record_holds_every_edge_and_check(tmp_path):
    found, checks = sweep()
    path = written(tmp_path, found, checks)
    table, checked, source = amplitude.read_record(str(path))
    assert sorted(table) == [150, 200, 300, 450]
    for edge in found:
        assert table[round(1e3 * edge.amplitude)][edge.side] == pytest.approx(
            edge.middle_hz / MHZ, abs=0.05)
    assert [(level, side.ratio) for level, side, _ in checked] == [(150, 4), (150, 5),
                                                                  (450, 4), (450, 5)]
    for level, side, circuit in checked:
        assert circuit - table[level][side] == pytest.approx(20, abs=10)
    assert source == {"run": "build/signoff/s_model_tt/spec/model/tt", "corner": "tt",
                      "core": "extracted", "commit": "abc1234"}
    text = path.read_text()
    assert "None. Every model edge and every check was found." in text
    assert "took 30.0 CPU minutes and the checks 5.0, 35.0 in all" in text
    assert "| 150 | /4 high |" in text and "| 152.0 |" in text


def test_high_edges_fall_with_the_amplitude():
    found, _ = sweep()
    high4 = {edge.amplitude: edge.middle_hz for edge in found if edge.side.ratio == 4
             and edge.side.name == "high"}
    assert high4[0.15] < high4[0.3] < high4[0.45]


def test_missing_edge_is_a_failure_row(tmp_path):
    found, checks = sweep({0.15: {"endless": 4}})
    text = written(tmp_path, found, checks).read_text()
    assert "| 150 | failed | failed | " in text
    assert "| 150 | /4 high | model | holds at 7000 MHz, the end of the span |" in text
    assert "| 150 | /4 low | model | holds at 200 MHz, the end of the span |" in text
    assert "| 150 | /4 high | check | no model edge to start from |" in text
    assert "| 150 | /4 high | failed | failed | | 0 |  |" in text
    table, checked, _ = amplitude.read_record(str(tmp_path / "amplitude.md"))
    assert table[150][amplitude.side_of(4, "high")] is None
    assert checked[0][2] is None


def test_crashed_block_run_is_a_failure_row(tmp_path):
    found, checks = sweep({0.2: {"broken": 5}})
    text = written(tmp_path, found, checks).read_text()
    assert "| 200 | /5 low | model | chain_div4_3000000khz_150mv: ngspice failed" in text
    assert "| 200 | /5 high | model |" in text
    assert text.count("| model |") == 2


def test_check_without_an_edge_is_a_failure_row(tmp_path):
    found, checks = sweep(trial_at=lambda level: lambda frequency_hz, ratio: edges.Verdict(
        True, "holds", 1e3 * level, 40.0))
    text = written(tmp_path, found, checks).read_text()
    assert text.count("| check | holds out to") == 4


def test_bench_figures_at_300_mv_are_compared(tmp_path):
    found, checks = sweep()
    bench = {edge.side: edge.middle_hz for edge in found if edge.amplitude == 0.3}
    text = written(tmp_path, found, checks, bench).read_text()
    assert "and this sweep gives the same edges there" in text
    moved = {side: value + 5 * MHZ for side, value in bench.items()}
    text = written(tmp_path, found, checks, moved).read_text()
    assert "edges up to 5.0 MHz away" in text


def test_bench_figures_read_from_the_command_log(tmp_path):
    (tmp_path / "command.log").write_text(
        "model_f_low4_mhz = 396.49\nmodel_f_high4_mhz = 4321.11\n"
        "model_f_low5_mhz = 714.626\nmodel_f_high5_mhz = 4780.1\n")
    figures = amplitude.bench_figures(str(tmp_path))
    assert figures[amplitude.side_of(4, "high")] == pytest.approx(4321.11 * MHZ)
    (tmp_path / "command.log").write_text("model_f_low4_mhz = 396.49\n")
    assert amplitude.bench_figures(str(tmp_path)) is None


@pytest.mark.parametrize("change, match", [
    (("| 300 | ", "| 3x0 | "), "garbled"),
    (("| 450 | /5 high | ", "| 450 | /6 high | "), "garbled"),
    (("| pin amplitude (mV) | edge |", "| amplitude | edge |"), "no table"),
    (("signoff run folder", "run"), "names no run folder"),
])
def test_garbled_record_fails(tmp_path, change, match):
    found, checks = sweep()
    path = written(tmp_path, found, checks)
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(amplitude.AmplitudeError, match=match):
        amplitude.read_record(str(path))


# The command

def run_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (run / "cells.spice").write_text("* The cells of bench model\n* core, extracted by Magic\n")
    return run


def command(tmp_path, monkeypatch, faults=None):
    faults = faults or {}
    monkeypatch.setattr(amplitude.spice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(amplitude.model, "Blocks",
                        lambda folder, header, netlist, vdd, level: Blocks(
                            folder, header, netlist, vdd, level, **faults.get(level, {})))
    monkeypatch.setattr(amplitude.edges, "simulated_trial",
                        lambda folder, header, netlist, vdd, level: made_trial()(level))
    output = tmp_path / "amplitude.md"
    status = amplitude.main(["--run", str(run_folder(tmp_path)), "--folder",
                             str(tmp_path / "build"), "--output", str(output)])
    return status, output


def test_command_writes_the_record(tmp_path, monkeypatch):
    status, output = command(tmp_path, monkeypatch)
    assert status == 0
    text = output.read_text()
    assert "in which the core is extracted" in text and "(tt, 1.2 V)" in text
    for level in ("150mv", "200mv", "300mv", "450mv"):
        assert (tmp_path / "build" / level).is_dir()
    assert (tmp_path / "build" / "cells.spice").is_file()


def test_failing_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    status, output = command(tmp_path, monkeypatch, {0.45: {"broken": 4}})
    assert status == 1
    assert "| 450 | /4 high | model |" in output.read_text()
    assert "450 mV, /4 low: chain_div4_3000000khz_150mv: ngspice failed" in capsys.readouterr().err


def test_missing_run_folder_exits_non_zero(tmp_path, capsys):
    status = amplitude.main(["--run", str(tmp_path / "nothing"), "--folder",
                             str(tmp_path / "build"), "--output", str(tmp_path / "out.md")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


# The figure

def test_plot_of_a_record(tmp_path):
    found, checks = sweep({0.2: {"broken": 5}})
    path = written(tmp_path, found, checks)
    output = tmp_path / "lock_amplitude.png"
    assert plots.main(["lock-amplitude", str(path), "--output", str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000


def test_plot_of_a_garbled_record_fails(tmp_path, capsys):
    found, checks = sweep()
    path = written(tmp_path, found, checks)
    path.write_text(path.read_text().replace("| 200 | ", "| 200 | 1 | "))
    output = tmp_path / "lock_amplitude.png"
    assert plots.main(["lock-amplitude", str(path), "--output", str(output)]) == 1
    assert "garbled row" in capsys.readouterr().err
    assert not output.exists()


def test_checks_are_the_high_edges_at_both_ends():
    assert [(level, side.ratio, side.name) for level, side in amplitude.CHECKS] == [
        (0.15, 4, "high"), (0.15, 5, "high"), (0.45, 4, "high"), (0.45, 5, "high")]
    assert set(amplitude.AMPLITUDES) == {0.15, 0.2, 0.3, 0.45}
    assert all(side in model.SIDES for _, side in amplitude.CHECKS)
