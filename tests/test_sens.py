import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import measure, sens  # noqa: E402
from cases import synth  # noqa: E402

NS = 1e-9


# search on a made-up lock threshold

def threshold_trial(threshold, pin_gain=1.01):
    asked = []

    def lock_trial(amplitude, index):
        assert index == len(asked)
        asked.append(amplitude)
        return amplitude >= threshold, pin_gain * amplitude

    return lock_trial, asked


@pytest.mark.parametrize("threshold", [0.1331, 0.1004, 0.1596])
def test_search_inside_bracket(threshold):
    lock_trial, asked = threshold_trial(threshold)
    amplitude, pin = sens.search(lock_trial)
    assert threshold <= amplitude <= threshold + sens.RESOLUTION
    assert pin == pytest.approx(1.01 * amplitude)
    assert asked[:2] == [0.160, 0.100]
    assert len(asked) == 6


def test_search_widens_to_the_ceiling_only_when_160_fails():
    lock_trial, asked = threshold_trial(0.2137)
    amplitude, _ = sens.search(lock_trial)
    assert 0.2137 <= amplitude <= 0.2137 + sens.RESOLUTION
    assert asked[:2] == [0.160, 0.300]
    assert 0.100 not in asked
    assert len(asked) <= 8


def test_search_goes_down_when_100_locks():
    lock_trial, asked = threshold_trial(0.0613)
    amplitude, _ = sens.search(lock_trial)
    assert 0.0613 <= amplitude <= 0.0613 + sens.RESOLUTION
    assert asked[:3] == [0.160, 0.100, 0.050]
    assert len(asked) <= 7


def test_search_fails_without_lock_at_the_ceiling():
    lock_trial, asked = threshold_trial(0.31)
    with pytest.raises(measure.MeasureError, match="300 mV"):
        sens.search(lock_trial)
    assert asked == [0.160, 0.300]


def test_search_is_bounded_by_count():
    lock_trial, asked = threshold_trial(0.1331)
    with pytest.raises(measure.MeasureError, match="within 4 trials"):
        sens.search(lock_trial, trials=4)
    assert len(asked) == 4


def test_search_reports_the_pin_of_the_lowest_locking_trial():
    # the pin reads 2 % low at one amplitude only; that trial is the answer
    def lock_trial(amplitude, index):
        pin = amplitude * (0.98 if abs(amplitude - 0.13375) < 1e-9 else 1.01)
        return amplitude >= 0.1331, pin

    amplitude, pin = sens.search(lock_trial)
    assert amplitude == pytest.approx(0.13375)
    assert pin == pytest.approx(0.98 * 0.13375)


# trial length

@pytest.mark.parametrize("ratio", [4, 5])
def test_trial_window_is_the_shortest_that_locked_accepts(ratio):
    in_edges = synth.sine_edges(sens.stop_time(ratio))
    out_edges = synth.output_from_periods(in_edges, [ratio] * 60, first=2.0)
    assert measure.locked(in_edges, out_edges, ratio, sens.JUDGE_FROM, sens.judge_end(ratio))
    with pytest.raises(measure.MeasureError, match="fewer than 22 periods"):
        measure.locked(in_edges, out_edges, ratio, sens.JUDGE_FROM,
                       sens.judge_end(ratio) - 2 / sens.FIN)


def test_trial_lengths():
    assert sens.JUDGE_FROM == pytest.approx(22 * NS)
    assert sens.stop_time(4) == pytest.approx(52.333 * NS, abs=0.01 * NS)
    assert sens.stop_time(5) == pytest.approx(59.667 * NS, abs=0.01 * NS)


# pin amplitude

def test_pin_amplitude_of_a_sine():
    t = synth.time_grid(50 * NS, step=4e-12)
    v = synth.sine(t, amplitude=0.15, dc=0.0)
    assert sens.pin_amplitude(t, v, 22 * NS, 42 * NS) == pytest.approx(0.15, abs=0.5e-3)


@pytest.mark.parametrize("high, low", [(0.30, -0.28), (0.28, -0.30)])
def test_pin_amplitude_takes_the_lower_polarity(high, low):
    t = synth.time_grid(50 * NS, step=4e-12)
    phase = np.sin(2 * np.pi * synth.F_IN * t)
    v = np.where(phase > 0, high * phase, -low * phase)
    assert sens.pin_amplitude(t, v, 22 * NS, 42 * NS) == pytest.approx(0.28, abs=0.5e-3)


def test_pin_amplitude_window_past_the_wave_fails():
    t = synth.time_grid(30 * NS)
    with pytest.raises(measure.WaveformError):
        sens.pin_amplitude(t, synth.sine(t, dc=0.0), 22 * NS, 42 * NS)


# one trial's waveform

def trial_wave(path, ratio, output_ratio, pin_amplitude=0.15, dead=False):
    t_end = sens.stop_time(ratio)
    in_edges = synth.sine_edges(t_end)
    rises = np.array([]) if dead else synth.output_from_periods(in_edges, [output_ratio] * 60,
                                                                  first=3.0)
    _, breakpoints = synth.clock(np.zeros(1), rises)
    t = synth.time_grid(t_end, breakpoints=breakpoints)
    vclk, _ = synth.clock(t, rises)
    synth.write_wave(path, {"time": t, "v(emf)": synth.sine(t, dc=0.0),
                            "v(pin_in)": synth.sine(t, amplitude=pin_amplitude, dc=0.0),
                            "v(out)": vclk})


@pytest.mark.parametrize("ratio", [4, 5])
def test_judge_locked(tmp_path, ratio):
    trial_wave(tmp_path / "trial.txt", ratio, ratio)
    locked, pin = sens.judge(tmp_path / "trial.txt", ratio, synth.VDD)
    assert locked
    assert pin == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("ratio, output_ratio", [(4, 5), (5, 4), (4, 8)])
def test_judge_wrong_modulus_is_not_locked(tmp_path, ratio, output_ratio):
    trial_wave(tmp_path / "trial.txt", ratio, output_ratio)
    locked, _ = sens.judge(tmp_path / "trial.txt", ratio, synth.VDD)
    assert not locked


def test_judge_dead_output_is_not_locked(tmp_path):
    trial_wave(tmp_path / "trial.txt", 4, 4, dead=True)
    locked, _ = sens.judge(tmp_path / "trial.txt", 4, synth.VDD)
    assert not locked


def test_judge_missing_wave_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        sens.judge(tmp_path / "trial.txt", 4, synth.VDD)


def test_judge_garbled_wave_fails(tmp_path):
    trial_wave(tmp_path / "trial.txt", 4, 4)
    text = (tmp_path / "trial.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "trial.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.WaveformError):
        sens.judge(tmp_path / "trial.txt", 4, synth.VDD)


def test_judge_without_the_pin_fails(tmp_path):
    t = synth.time_grid(sens.stop_time(4))
    synth.write_wave(tmp_path / "trial.txt", {"time": t, "v(emf)": synth.sine(t, dc=0.0),
                                              "v(out)": np.zeros(t.size)})
    with pytest.raises(measure.WaveformError, match="pin_in"):
        sens.judge(tmp_path / "trial.txt", 4, synth.VDD)


def test_trial_deck_sets_the_source_from_the_pin_amplitude(tmp_path, monkeypatch):
    decks = {}

    def fake_run(folder, name, text, minutes=20):
        decks[name] = text
        trial_wave(Path(folder) / (name + ".txt"), 5, 5)

    monkeypatch.setattr(sens.spice, "run", fake_run)
    locked, _ = sens.trial(str(tmp_path), "header.spice", "netlist.spice", synth.VDD, 5, 0.1325, 3)
    deck = decks["trial03"]
    assert locked
    assert ".param fin=3e+09 amp=0.1325" in deck
    assert "sin(0 {source_gain * amp} {fin} 0)" in deck
    assert "Vmc mc_req 0 {vdd}" in deck
    assert ".tran 20p 59.6700n" in deck
