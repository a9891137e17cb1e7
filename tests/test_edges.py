import re
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import edges, measure, spice  # noqa: E402
from prescaler.measure import MeasureError, WaveformError  # noqa: E402
from cases import printed, synth  # noqa: E402

NS = 1e-9
MHZ = 1e6
GHZ = 1e9
VDD = synth.VDD
# a quarter cycle keeps every output edge off the input edges
FIRST = 0.25


# Synthetic trials: a made-up lock range

class Range:
    """Trials that hold from low_hz to high_hz, each trial's pin 1 mV a call above 300 mV."""

    def __init__(self, low_hz, high_hz, broken_hz=None):
        self.low_hz, self.high_hz = low_hz, high_hz
        self.broken_hz = broken_hz
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, frequency_hz, ratio):
        with self.lock:
            self.calls.append((frequency_hz, ratio))
            number = len(self.calls)
        if self.broken_hz is not None and frequency_hz == pytest.approx(self.broken_hz):
            raise WaveformError("trial.txt: no data rows")
        holds = self.low_hz <= frequency_hz <= self.high_hz
        return edges.Verdict(holds, "holds" if holds else "fails", 300.0 + number, 50.0)

    def frequencies(self):
        return [frequency for frequency, _ in self.calls]


def mhz(values):
    return [round(value / MHZ, 3) for value in values]


# Outward and inward searches

def test_low_edge_found_outward_to_20_mhz():
    trial = Range(2.613 * GHZ, 4 * GHZ)
    edge = edges.search_edge(trial, 4, 2.7 * GHZ, -1)
    assert mhz([edge.holding_hz, edge.failing_hz]) == [2620, 2600]
    assert not edge.bound
    assert mhz(trial.frequencies()) == [2700, 2500, 2600, 2660, 2640, 2620]
    assert {ratio for _, ratio in trial.calls} == {4}


def test_high_edge_found_outward_to_20_mhz():
    trial = Range(2 * GHZ, 3.437 * GHZ)
    edge = edges.search_edge(trial, 5, 3.3 * GHZ, +1)
    assert mhz([edge.holding_hz, edge.failing_hz]) == [3420, 3440]
    assert mhz(trial.frequencies()) == [3300, 3500, 3400, 3440, 3420]


@pytest.mark.parametrize("start, outward, bound", [(2.7, -1, 2500), (3.3, +1, 3500)])
def test_search_stops_at_the_bound(start, outward, bound):
    trial = Range(2.3 * GHZ, 3.8 * GHZ)
    edge = edges.search_edge(trial, 4, start * GHZ, outward)
    assert edge.bound and edge.failing_hz is None
    assert edge.holding_hz == pytest.approx(bound * MHZ)
    assert mhz(trial.frequencies()) == [start * 1e3, bound]


def test_edge_just_short_of_the_bound_is_not_one():
    trial = Range(2.505 * GHZ, 4 * GHZ)
    edge = edges.search_edge(trial, 4, 2.7 * GHZ, -1)
    assert not edge.bound
    assert mhz([edge.holding_hz, edge.failing_hz]) == [2520, 2500]


def test_high_edge_inside_the_band_goes_inward():
    trial = Range(2 * GHZ, 3.243 * GHZ)
    edge = edges.search_edge(trial, 4, 3.3 * GHZ, +1)
    assert mhz([edge.holding_hz, edge.failing_hz]) == [3240, 3260]
    assert mhz(trial.frequencies()) == [3300, 3280, 3240, 3260]


def test_low_edge_inside_the_band_goes_inward():
    trial = Range(2.765 * GHZ, 4 * GHZ)
    edge = edges.search_edge(trial, 5, 2.7 * GHZ, -1)
    assert mhz([edge.holding_hz, edge.failing_hz]) == [2780, 2760]
    assert mhz(trial.frequencies()) == [2700, 2720, 2760, 2840, 2800, 2780]


def test_search_that_fails_to_the_band_middle_cannot_decide():
    trial = Range(2 * GHZ, 2.95 * GHZ)
    with pytest.raises(edges.NoEdge, match="3300 to 3000 MHz"):
        edges.search_edge(trial, 4, 3.3 * GHZ, +1)
    assert mhz(trial.frequencies()) == [3300, 3280, 3240, 3160, 3000]


def test_search_is_bounded_by_count():
    trial = Range(2.613 * GHZ, 4 * GHZ)
    with pytest.raises(MeasureError, match="within 3 trials"):
        edges.search_edge(trial, 4, 2.7 * GHZ, -1, trials=3)
    assert len(trial.calls) == 3


def test_raising_trial_fails_the_search():
    trial = Range(2.613 * GHZ, 4 * GHZ, broken_hz=2.6 * GHZ)
    with pytest.raises(WaveformError, match="no data rows"):
        edges.search_edge(trial, 4, 2.7 * GHZ, -1)


# The bench's output

def run(trial, ratio=4):
    return printed.run(edges.find_edges, trial, ratio)


def test_both_edges_inside_the_bound():
    status, figures, lines, problems = run(Range(2.613 * GHZ, 3.437 * GHZ))
    assert status == 0 and not problems
    assert figures["f_low_mhz"] == 2620
    assert figures["f_high_mhz"] == 3420
    assert figures["wide_margin_mhz"] == 80
    assert figures["vpin_mv"] == 301
    assert not any("bound" in line for line in lines)
    assert "11 trials, 550.0 ns simulated" in lines


def test_margin_takes_the_nearer_edge():
    status, figures, _, _ = run(Range(2.673 * GHZ, 3.437 * GHZ))
    assert status == 0
    assert figures["wide_margin_mhz"] == 20


def test_bound_on_both_edges_is_marked():
    status, figures, lines, _ = run(Range(2.3 * GHZ, 3.8 * GHZ), ratio=5)
    assert status == 0
    assert (figures["f_low_mhz"], figures["f_high_mhz"], figures["wide_margin_mhz"]) == (2500, 3500, 200)
    assert "f_low_mhz is a bound: /5 still holds 200 MHz below 2700 MHz, where the search stops" in lines
    assert "f_high_mhz is a bound: /5 still holds 200 MHz above 3300 MHz, where the search stops" in lines
    assert any(line.startswith("wide_margin_mhz is a bound") for line in lines)
    assert sum(" = " in line for line in lines) == 4


def test_negative_margin_with_one_bound():
    status, figures, lines, _ = run(Range(2.3 * GHZ, 3.243 * GHZ))
    assert status == 0
    assert figures["f_low_mhz"] == 2500
    assert figures["f_high_mhz"] == 3240
    assert figures["wide_margin_mhz"] == -60
    assert any(line.startswith("f_low_mhz is a bound") for line in lines)
    assert not any(line.startswith(("f_high_mhz is", "wide_margin_mhz is")) for line in lines)


def test_broken_trial_fails_the_bench_and_the_other_edge_prints():
    status, figures, _, problems = run(Range(2.613 * GHZ, 3.8 * GHZ, broken_hz=2.6 * GHZ))
    assert status == 1
    assert "f_low_mhz" not in figures and "wide_margin_mhz" not in figures
    assert figures["f_high_mhz"] == 3500
    assert len(problems) == 1 and problems[0].startswith("low edge of /4") and "no data rows" in problems[0]


def test_undecided_search_fails_the_bench():
    status, figures, _, problems = run(Range(2.3 * GHZ, 2.95 * GHZ))
    assert status == 1
    assert figures["f_low_mhz"] == 2500 and "f_high_mhz" not in figures
    assert len(problems) == 1 and "high edge of /4: fails at every trial" in problems[0]


def test_trial_lines():
    _, _, lines, _ = run(Range(2.3 * GHZ, 3.243 * GHZ))
    high = [line for line in lines if line.startswith("high edge trial: ")]
    assert [line.split(": ")[1] for line in high] == [
        "/4 at 3300 MHz", "/4 at 3280 MHz", "/4 at 3240 MHz", "/4 at 3260 MHz"]
    assert all(re.fullmatch(r"high edge trial: /4 at \d+ MHz: (holds|fails), 30\d\.0 mV at the "
                            r"pin, 50\.0 ns", line) for line in high)
    assert sum(line.startswith("low edge trial: ") for line in lines) == 2


def test_searches_run_side_by_side():
    barrier = threading.Barrier(2, timeout=30)
    inner = Range(2.613 * GHZ, 3.437 * GHZ)

    def trial(frequency_hz, ratio):
        if frequency_hz in (2.7 * GHZ, 3.3 * GHZ):
            barrier.wait()
        return inner(frequency_hz, ratio)

    status, _, _, problems = run(trial)
    assert status == 0, problems


# Bracketing a predicted edge

EDGES = {"low": 4.437 * GHZ, "high": 0.7234 * GHZ}


def one_edge(side, edge_hz):
    """Trials holding below edge_hz for side 'low', above it for 'high'."""
    return Range(0, edge_hz) if side == "low" else Range(edge_hz, 100 * GHZ)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("offset, most", [(0.0, 3), (300 * MHZ, 10), (-300 * MHZ, 10)])
def test_bracket_converges(side, offset, most):
    edge_hz = EDGES[side]
    trial = one_edge(side, edge_hz)
    (holding, failing), made = edges.bracket_edge(trial, edge_hz + 3 * MHZ + offset, side, ratio=4)
    assert abs(failing - holding) == pytest.approx(10 * MHZ)
    if side == "low":
        assert holding <= edge_hz < failing
    else:
        assert failing < edge_hz <= holding
    assert len(made) <= most
    assert [frequency for frequency, _ in made] == trial.frequencies()


def test_bracket_right_prediction_takes_three_trials():
    trial = one_edge("low", 4.437 * GHZ)
    (holding, failing), made = edges.bracket_edge(trial, 4.44 * GHZ, "low", ratio=5)
    assert mhz([holding, failing]) == [4430, 4440]
    assert mhz(trial.frequencies()) == [4430, 4450, 4440]
    assert {ratio for _, ratio in trial.calls} == {5}


def test_bracket_widens_by_four():
    trial = one_edge("low", 4.3 * GHZ)
    (holding, failing), _ = edges.bracket_edge(trial, 4.0 * GHZ, "low", ratio=4)
    assert mhz([holding, failing]) == [4300, 4310]
    assert mhz(trial.frequencies()) == [3990, 4010, 4090, 4410, 4250, 4330, 4290, 4310, 4300]


def test_bracket_widens_toward_the_holding_side():
    trial = one_edge("high", 0.52 * GHZ)
    (holding, failing), _ = edges.bracket_edge(trial, 0.4 * GHZ, "high", ratio=4)
    assert mhz([holding, failing]) == [520, 510]
    assert mhz(trial.frequencies()[:4]) == [410, 430, 510, 830]


def test_bracket_stops_at_the_lowest_frequency():
    trial = one_edge("high", 0.305 * GHZ)
    (holding, failing), _ = edges.bracket_edge(trial, 0.45 * GHZ, "high", ratio=4)
    assert mhz([holding, failing]) == [310, 300]
    assert min(trial.frequencies()) == pytest.approx(0.3 * GHZ)


def test_bracket_without_an_edge_in_the_span_fails():
    trial = one_edge("high", 0.25 * GHZ)
    with pytest.raises(edges.NoEdge, match="holds out to 300 MHz"):
        edges.bracket_edge(trial, 0.45 * GHZ, "high", ratio=4)
    assert min(trial.frequencies()) == pytest.approx(0.3 * GHZ)


def test_bracket_side_is_checked():
    with pytest.raises(MeasureError, match="side"):
        edges.bracket_edge(one_edge("low", 4 * GHZ), 4 * GHZ, "above", ratio=4)


def test_bracket_raising_trial_fails():
    trial = Range(0, 4.437 * GHZ, broken_hz=4.45 * GHZ)
    with pytest.raises(WaveformError):
        edges.bracket_edge(trial, 4.44 * GHZ, "low", ratio=4)


# Trial length

@pytest.mark.parametrize("frequency", [0.3 * GHZ, 2.5 * GHZ, 3.3 * GHZ])
@pytest.mark.parametrize("ratio", [4, 5])
def test_trial_lengths(frequency, ratio):
    assert edges.JUDGE_FROM == pytest.approx(22 * NS)
    assert edges.judge_end(frequency, ratio) == pytest.approx(22 * NS + 24 * ratio / frequency)
    stop = edges.stop_time(frequency, ratio)
    assert 0 < stop - edges.judge_end(frequency, ratio) - 2 / frequency < 20e-12
    times = edges.checkpoints(frequency, ratio)
    assert len(times) == 23
    assert np.allclose(np.diff(times), ratio / frequency)
    assert times[0] == pytest.approx(22 * NS + (ratio + 2) / frequency)


def test_trial_at_300_mhz_follows_the_output_period():
    assert edges.stop_time(0.3 * GHZ, 4) == pytest.approx(348.67 * NS, abs=0.005 * NS)


# Trial waveforms

def trial_wave(path, frequency, ratio, lengths=None, t_end=None, amplitude=0.3,
               columns=edges.SAVED, first=FIRST):
    t_end = t_end or edges.stop_time(frequency, ratio)
    in_edges = synth.sine_edges(t_end, frequency)
    if lengths is None:
        lengths = [ratio] * (int(t_end * frequency / ratio) + 2)
    rises = synth.output_from_periods(in_edges, lengths, first)
    _, breakpoints = synth.clock(np.zeros(1), rises)
    t = synth.time_grid(t_end, step=1 / (50 * frequency), breakpoints=breakpoints)
    source = synth.sine(t, frequency, amplitude, dc=0.0)
    wave = {"time": t, "v(emf)": source, "v(pin_in)": 0.98 * source,
            "v(out)": synth.clock(t, rises)[0]}
    kept = {"time"} | {f"v({node})" for node in columns}
    return synth.write_wave(path, {name: value for name, value in wave.items() if name in kept})


def with_period(frequency, ratio, period, length, first=FIRST):
    """Steady periods of ratio with one of length as judged period number period."""
    total = int(edges.stop_time(frequency, ratio) * frequency / ratio) + 4
    start_count = edges.JUDGE_FROM * frequency - 1
    first_judged = int(np.ceil((start_count - first) / ratio))
    lengths = [ratio] * total
    lengths[first_judged + period - 1] = length
    return lengths


@pytest.mark.parametrize("frequency", [0.3 * GHZ, 2.7 * GHZ, 3.3 * GHZ])
@pytest.mark.parametrize("ratio", [4, 5])
def test_clean_division_holds(tmp_path, frequency, ratio):
    path = trial_wave(tmp_path / "trial.txt", frequency, ratio)
    verdict = edges.judge(path, frequency, ratio, VDD)
    assert verdict.holds and verdict.reason == "holds"
    assert verdict.first_bad is None
    assert verdict.pin_mv == pytest.approx(0.98 * 300, rel=0.005)
    assert verdict.simulated_ns == pytest.approx(edges.stop_time(frequency, ratio) / NS)


@pytest.mark.parametrize("ratio, length, side", [(4, 5, "long"), (4, 3, "short"), (5, 6, "long"),
                                                 (5, 4, "short"), (4, 8, "long")])
def test_bad_period_is_named(tmp_path, ratio, length, side):
    frequency = 2.7 * GHZ
    path = trial_wave(tmp_path / "trial.txt", frequency, ratio,
                      with_period(frequency, ratio, 7, length))
    verdict = edges.judge(path, frequency, ratio, VDD)
    assert not verdict.holds
    assert (verdict.first_bad, verdict.side) == (7, side)
    assert verdict.reason == f"fails, period 7 is {length:.2f} cycles, {side}"


def test_slow_drift_is_named(tmp_path):
    frequency, ratio = 3.3 * GHZ, 4
    lengths = [4.03] * 200
    path = trial_wave(tmp_path / "trial.txt", frequency, ratio, lengths)
    verdict = edges.judge(path, frequency, ratio, VDD)
    assert not verdict.holds
    assert verdict.side == "long"
    assert "phase walks" in verdict.reason or "take" in verdict.reason


def test_dead_output_fails_at_the_first_edge(tmp_path):
    frequency, ratio = 3.0 * GHZ, 4
    path = trial_wave(tmp_path / "trial.txt", frequency, ratio, [4] * 10)
    verdict = edges.judge(path, frequency, ratio, VDD)
    assert not verdict.holds
    assert verdict.first_bad == 0
    assert verdict.reason == "fails, no output edge within 4.5 input cycles of the lock allowance, long"


def test_output_that_stops_fails(tmp_path):
    frequency, ratio = 3.0 * GHZ, 5
    path = trial_wave(tmp_path / "trial.txt", frequency, ratio, [5] * 25)
    verdict = edges.judge(path, frequency, ratio, VDD)
    assert not verdict.holds
    assert verdict.side == "long"


@pytest.mark.parametrize("amplitude", [0.3, 0.15])
def test_pin_amplitude(tmp_path, amplitude):
    path = trial_wave(tmp_path / "trial.txt", 3.3 * GHZ, 4, amplitude=amplitude)
    assert edges.judge(path, 3.3 * GHZ, 4, VDD).pin_mv == pytest.approx(980 * amplitude, rel=0.005)


# Partial waveforms, as a paused run writes them

def truncated(path, t_end):
    """The waveform file cut at the first sample past t_end, in place."""
    wave = measure.read_wave(path)
    keep = int(np.searchsorted(wave["time"], t_end, "right")) + 1
    columns = {name: values[:keep] for name, values in wave.items()
               if name == "time" or name.startswith("v(")}
    return synth.write_wave(path, columns)


@pytest.mark.parametrize("ratio, length", [(4, 5), (5, 4), (4, 4.6)])
def test_partial_wave_fails_within_two_periods_of_the_bad_one(tmp_path, ratio, length):
    frequency = 2.9 * GHZ
    lengths = with_period(frequency, ratio, 5, length)
    full = trial_wave(tmp_path / "full.txt", frequency, ratio, lengths)
    whole = edges.judge(full, frequency, ratio, VDD)
    assert not whole.holds and whole.first_bad == 5

    stopped = None
    for number, checkpoint in enumerate(edges.checkpoints(frequency, ratio)):
        path = trial_wave(tmp_path / "part.txt", frequency, ratio, lengths)
        verdict = edges.judge(truncated(path, checkpoint), frequency, ratio, VDD, complete=False)
        if verdict is not None:
            stopped = number
            break
    assert verdict is not None and not verdict.holds
    assert (verdict.first_bad, verdict.side) == (whole.first_bad, whole.side)
    assert 5 <= stopped <= 7


def test_partial_clean_wave_is_undecided(tmp_path):
    frequency, ratio = 3.1 * GHZ, 5
    for checkpoint in edges.checkpoints(frequency, ratio)[::5]:
        path = trial_wave(tmp_path / "part.txt", frequency, ratio)
        assert edges.judge(truncated(path, checkpoint), frequency, ratio, VDD, complete=False) is None


def test_partial_dead_wave_fails_at_the_first_checkpoint(tmp_path):
    frequency, ratio = 3.1 * GHZ, 4
    path = trial_wave(tmp_path / "part.txt", frequency, ratio, [4] * 10)
    first = edges.checkpoints(frequency, ratio)[0]
    verdict = edges.judge(truncated(path, first), frequency, ratio, VDD, complete=False)
    assert not verdict.holds and verdict.first_bad == 0


# Missing or garbled waveforms

def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveformError):
        edges.judge(tmp_path / "absent.txt", 3 * GHZ, 4, VDD)


def test_garbled_wave_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", 3 * GHZ, 4)
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError):
        edges.judge(path, 3 * GHZ, 4, VDD)


def test_missing_column_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", 3 * GHZ, 4, columns=("emf", "out"))
    with pytest.raises(WaveformError, match="pin_in"):
        edges.judge(path, 3 * GHZ, 4, VDD)


def test_short_wave_fails_when_complete(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", 3 * GHZ, 4, t_end=40 * NS)
    with pytest.raises(WaveformError, match="judged window"):
        edges.judge(path, 3 * GHZ, 4, VDD)


# Trial deck

@pytest.mark.parametrize("ratio", [4, 5])
def test_deck(ratio):
    text = edges.deck("div4_2700000khz", "header.spice", "cells.spice", 2.7 * GHZ, ratio)
    assert text.splitlines()[0] == f"Lock-edge trial div4_2700000khz, /{ratio} at 2700.0 MHz"
    assert ".param fin=2700000000 amp=0.3\n" in text
    assert "sin(0 {source_gain * amp} {fin} 0)" in text
    assert ("Vmc mc_req 0 {vdd}" if ratio == 5 else "Vmc mc_req 0 0\n") in text
    assert "pwl(0 0 2.01n 0 2.05n {vdd})" in text
    assert "Btick tick 0 V=time*1e9" in text
    assert f".tran 20p {edges.stop_time(2.7 * GHZ, ratio) / NS:.2f}n" in text
    assert ".control" not in text
    assert text.index(".include header.spice") < text.index(".include bench/harness.spice")


DECKS = Path(__file__).resolve().parent / "cases" / "edge_decks"
# written by edges.deck before it took an amplitude
KEPT_DECKS = [("div4_2700000khz", 2.7 * GHZ, 4), ("div5_3300000khz", 3.3 * GHZ, 5),
              ("div4_406490khz", 406490304.5, 4), ("div5_4800098khz", 4800098123.4, 5)]


@pytest.mark.parametrize("name, frequency, ratio", KEPT_DECKS)
def test_deck_at_the_default_amplitude_is_unchanged(name, frequency, ratio):
    kept = (DECKS / f"{name}.spice").read_text()
    assert edges.deck(name, "header.spice", "cells.spice", frequency, ratio) == kept
    assert edges.deck(name, "header.spice", "cells.spice", frequency, ratio, 0.3) == kept


def test_deck_at_another_amplitude_changes_only_the_parameter():
    kept = (DECKS / "div4_2700000khz.spice").read_text()
    text = edges.deck("div4_2700000khz", "header.spice", "cells.spice", 2.7 * GHZ, 4, 0.15)
    assert text == kept.replace(".param fin=2700000000 amp=0.3\n",
                                ".param fin=2700000000 amp=0.15\n")
    assert text != kept


# The paused run, with ngspice replaced

class FakeSession:
    """Writes a prepared waveform cut at each stop condition, as a paused ngspice would."""

    def __init__(self, source, short=0.0):
        self.source = source
        self.short = short
        self.commands = []

    def __call__(self, folder, name, text, minutes=20):
        self.folder, self.name, self.text = folder, name, text
        return self

    def do(self, *commands):
        for command in commands:
            self.commands.append(command)
            stop = re.fullmatch(r"stop when v\(tick\) > (\S+)", command)
            if stop:
                self.stop = float(stop[1]) * NS
            elif command == "delete all":
                self.stop = None
            elif command.startswith("wrdata "):
                path = Path(self.folder) / command.split()[1]
                path.write_bytes(self.source.read_bytes())
                if self.stop is not None:
                    truncated(path, self.stop - self.short)
        return ""

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


def simulate(tmp_path, monkeypatch, frequency, ratio, lengths, short=0.0):
    source = trial_wave(tmp_path / "source.txt", frequency, ratio, lengths)
    session = FakeSession(source, short)
    monkeypatch.setattr(edges.spice, "Session", session)
    folder = tmp_path / "run"
    folder.mkdir()
    trial = edges.simulated_trial(str(folder), "header.spice", "cells.spice", VDD)
    return trial(frequency, ratio), session


def test_holding_trial_runs_to_its_end(tmp_path, monkeypatch):
    frequency, ratio = 2.7 * GHZ, 5
    verdict, session = simulate(tmp_path, monkeypatch, frequency, ratio, None)
    assert verdict.holds
    assert verdict.simulated_ns == pytest.approx(edges.stop_time(frequency, ratio) / NS)
    runs = [command for command in session.commands if command in ("run", "resume")]
    assert runs == ["run"] + ["resume"] * len(edges.checkpoints(frequency, ratio))
    assert session.commands[:2] == ["set wr_singlescale", "set wr_vecnames"]
    assert session.name == "div5_2700000khz"


def test_failing_trial_stops_after_its_first_bad_period(tmp_path, monkeypatch):
    frequency, ratio = 3.3 * GHZ, 4
    verdict, session = simulate(tmp_path, monkeypatch, frequency, ratio,
                                with_period(frequency, ratio, 3, 5))
    assert not verdict.holds and verdict.first_bad == 3 and verdict.side == "long"
    runs = [command for command in session.commands if command in ("run", "resume")]
    assert 3 <= len(runs) <= 5
    assert verdict.simulated_ns < 22 + 6 * ratio / 3.3


def test_run_that_ends_short_of_its_checkpoint_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="stopped at"):
        simulate(tmp_path, monkeypatch, 3 * GHZ, 4, None, short=0.2 * NS)


@pytest.mark.parametrize("amplitude", [None, 0.3, 0.45])
def test_simulated_trial_writes_the_kept_deck(tmp_path, monkeypatch, amplitude):
    source = trial_wave(tmp_path / "source.txt", 2.7 * GHZ, 4)
    session = FakeSession(source)
    monkeypatch.setattr(edges.spice, "Session", session)
    extra = () if amplitude is None else (amplitude,)
    trial = edges.simulated_trial(str(tmp_path), "header.spice", "cells.spice", VDD, *extra)
    trial(2.7 * GHZ, 4)
    kept = (DECKS / "div4_2700000khz.spice").read_text()
    if amplitude in (None, 0.3):
        assert session.text == kept
    else:
        assert ".param fin=2700000000 amp=0.45\n" in session.text
        assert session.text.replace("amp=0.45", "amp=0.3") == kept


def test_trials_at_one_frequency_keep_their_own_files(tmp_path, monkeypatch):
    source = trial_wave(tmp_path / "source.txt", 3 * GHZ, 4)
    session = FakeSession(source)
    monkeypatch.setattr(edges.spice, "Session", session)
    trial = edges.simulated_trial(str(tmp_path), "header.spice", "cells.spice", VDD)
    trial(3 * GHZ, 4)
    trial(3 * GHZ, 4)
    assert session.name == "div4_3000000khz_2"


# ngspice in pipe mode, replaced by a script that answers as it does

FAKE_NGSPICE = """#!{python}
import sys
for line in sys.stdin:
    command = line.strip()
    print("ngspice 1 -> " + command, flush=True)
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "fail":
        print("Error: unknown subckt", flush=True)
    elif command == "abort":
        print("run simulation(s) aborted", flush=True)
    elif command == "die":
        sys.exit(3)
    elif command == "quit":
        break
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{__import__('os').environ['PATH']}")
    return tmp_path


def test_session_answers_and_logs(fake_ngspice):
    with spice.Session(str(fake_ngspice), "trial", "title\n.end\n") as session:
        assert "ngspice 1 -> resume" in session.do("resume")
        session.do("wrdata x")
    log = (fake_ngspice / "trial.log").read_text()
    assert "wrdata x" in log
    assert (fake_ngspice / "trial.spice").read_text() == "title\n.end\n"


@pytest.mark.parametrize("command, words", [("fail", "ngspice failed"), ("abort", "ngspice failed"),
                                            ("die", "ngspice quit")])
def test_session_failures_raise(fake_ngspice, command, words):
    with pytest.raises(MeasureError, match=words):
        with spice.Session(str(fake_ngspice), "trial", "title\n.end\n") as session:
            session.do(command)
    assert (fake_ngspice / "trial.log").is_file()
