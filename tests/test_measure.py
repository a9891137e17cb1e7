import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import measure  # noqa: E402
from prescaler.measure import MeasureError, NotLocked, WaveformError  # noqa: E402
from cases import synth  # noqa: E402

T_IN = 1 / synth.F_IN


def clean(ratio, periods=100, t_end=300e-9, first=10.0):
    in_edges = synth.sine_edges(t_end)
    out_edges = synth.output_from_periods(in_edges, [ratio] * periods, first)
    return in_edges, out_edges


def errors(lengths, ratio, periods=100, t_end=300e-9):
    in_edges = synth.sine_edges(t_end)
    out_edges = synth.output_from_periods(in_edges, lengths)
    return measure.pulse_errors(in_edges, out_edges, ratio, out_edges[0], periods)


# Waveform files

def test_read_wave_columns(tmp_path):
    rises = synth.sine_edges(50e-9)[5::4]
    path = synth.prescaler_wave(tmp_path / "wave.txt", rises, 50e-9)
    wave = measure.read_wave(path)

    assert {"time", "v(src)", "v(clk)", "v(en)", "v(mc)", "src", "clk", "en", "mc"} <= set(wave)
    assert wave["clk"] is wave["v(clk)"]
    assert np.all(np.diff(wave["time"]) > 0)
    assert np.ptp(np.diff(wave["time"])) > 1e-12
    assert wave["time"][-1] == pytest.approx(50e-9)
    assert np.max(wave["clk"]) == pytest.approx(synth.VDD)


def test_read_wave_ngspice_text(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " time              v(src)            v(clk)           \n"
        " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 \n"
        " 1.0000000000e-14  6.0000000000e-04  3.0000000000e-04 \n"
        " 2.0000000000e-14  1.2000000000e-03  6.0000000000e-04 \n"
        " 4.0000000000e-14  2.4000000000e-03  1.2000000000e-03 \n")
    wave = measure.read_wave(path)

    assert list(wave["time"]) == [0.0, 1e-14, 2e-14, 4e-14]
    assert wave["src"][3] == 2.4e-3
    assert wave["v(clk)"][1] == 3e-4


BAD_FILES = {
    "empty": "",
    "blank": "\n\n",
    "header only": " time v(src) v(clk)\n",
    "short row": " time v(src) v(clk)\n 0 0 0\n 1e-12 0.1\n 2e-12 0.2 0.3\n",
    "long row": " time v(src) v(clk)\n 0 0 0\n 1e-12 0.1 0.2 0.3\n",
    "text field": " time v(src) v(clk)\n 0 0 0\n 1e-12 0.1 abc\n",
    "nan": " time v(src) v(clk)\n 0 0 0\n 1e-12 nan 0.1\n",
    "time backwards": " time v(src) v(clk)\n 0 0 0\n 2e-12 0.1 0.1\n 1e-12 0.2 0.2\n",
    "no names": " 0 0 0\n 1e-12 0.1 0.1\n",
    "not singlescale": " time v(src) time v(clk)\n 0 0 0 0\n 1e-12 0.1 1e-12 0.1\n",
    "truncated": " time v(src) v(clk)\n 0 0 0\n 1e-12 0.1 0.1\n 2e-12 0.",
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_read_wave_rejects_bad_file(tmp_path, name):
    path = tmp_path / "wave.txt"
    path.write_text(BAD_FILES[name])
    with pytest.raises(WaveformError):
        measure.read_wave(path)


def test_read_wave_keeps_later_of_repeated_time(tmp_path):
    # ngspice writes the stop time twice after a breakpoint there
    path = tmp_path / "wave.txt"
    path.write_text(" time v(src) v(clk)\n 0 0 0\n 1e-12 0.1 0.1\n 1e-12 0.2 0.3\n")
    wave = measure.read_wave(str(path))
    assert list(wave["time"]) == [0.0, 1e-12]
    assert list(wave["clk"]) == [0.0, 0.3]


def test_read_wave_lacking_column_raises(tmp_path):
    rises = synth.sine_edges(50e-9)[5::4]
    wave = measure.read_wave(synth.prescaler_wave(tmp_path / "wave.txt", rises, 50e-9))
    with pytest.raises(WaveformError):
        wave["out"]


def test_read_wave_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        measure.read_wave(tmp_path / "absent.txt")


# Crossings

def test_crossings_on_uneven_triangle():
    t = synth.time_grid(10e-9, step=50e-12, breakpoints=np.arange(1, 10) * 1e-9)
    v = np.interp(t, np.arange(11) * 1e-9, [0, 1] * 5 + [0])

    rises = measure.crossings(t, v, 0.25, 0.0, "rise")
    falls = measure.crossings(t, v, 0.25, 0.0, "fall")

    assert rises == pytest.approx(np.arange(0, 10, 2) * 1e-9 + 0.25e-9, abs=1e-15)
    assert falls == pytest.approx(np.arange(1, 10, 2) * 1e-9 + 0.75e-9, abs=1e-15)


def test_crossings_hysteresis_ignores_glitch():
    # rises through 0.5 to 0.55, dips to 0.45, rises again, then a full swing
    corners_t = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    corners_v = np.array([0.0, 0.55, 0.45, 1.0, 0.0, 1.0, 0.0])
    t = synth.time_grid(6e-9, step=20e-12, breakpoints=corners_t)
    v = np.interp(t, corners_t, corners_v)

    assert measure.crossings(t, v, 0.5, 0.0).size == 3
    assert measure.crossings(t, v, 0.5, 0.1).size == 2
    assert measure.crossings(t, v, 0.5, 0.1, "fall").size == 2
    assert measure.crossings(t, v, 0.5, 0.0, "fall").size == 3


def test_rising_and_falling_edges_differ():
    t_end = 40e-9
    rises = synth.sine_edges(t_end)[2::4]
    t = synth.time_grid(t_end, breakpoints=synth.clock(np.zeros(1), rises, 0.4)[1])
    v, _ = synth.clock(t, rises, 0.4)
    level, hysteresis = synth.VDD / 2, 0.1 * synth.VDD

    up = measure.crossings(t, v, level, hysteresis, "rise")
    down = measure.crossings(t, v, level, hysteresis, "fall")

    assert up == pytest.approx(rises, abs=1e-14)
    assert (down - up[:-1]) == pytest.approx(np.full(down.size, 0.4 * 4 * T_IN), abs=1e-14)
    inverted = measure.output_edges(t, synth.VDD - v, synth.VDD)
    assert inverted[0] == pytest.approx(down[0], abs=1e-14)


@pytest.mark.parametrize("case", ["nan", "length", "hysteresis", "edge", "order", "short"])
def test_crossings_rejects_nonsense(case):
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1, 11)
    level, hysteresis, edge = 0.5, 0.0, "rise"
    if case == "nan":
        v[3] = np.nan
    elif case == "length":
        v = v[:-1]
    elif case == "hysteresis":
        hysteresis = -0.1
    elif case == "edge":
        edge = "up"
    elif case == "order":
        t[5] = t[4]
    elif case == "short":
        t, v = t[:1], v[:1]
    with pytest.raises(MeasureError):
        measure.crossings(t, v, level, hysteresis, edge)


# Input and output edges

def test_input_edges_of_offset_sine():
    t = synth.time_grid(20e-9)
    v = synth.sine(t, amplitude=0.05, dc=0.9)
    edges = measure.input_edges(t, v)

    assert edges.size in (59, 60)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, T_IN), abs=0.05e-12)
    assert edges[0] == pytest.approx(T_IN, abs=1e-12)


def test_input_edges_weigh_uneven_steps():
    # dense samples on the upper half-cycles would pull a plain sample mean upwards
    coarse = np.arange(0, 20e-9, 25e-12)
    fine = np.arange(0, 20e-9, 1e-12)
    fine = fine[np.sin(2 * np.pi * synth.F_IN * fine) > 0.2]
    t = np.unique(np.concatenate((coarse, fine, [20e-9])))
    edges = measure.input_edges(t, synth.sine(t))
    assert edges[:50] == pytest.approx(synth.sine_edges(20e-9)[:50], abs=0.5e-12)


def test_input_edges_reject_flat_source():
    t = synth.time_grid(5e-9)
    with pytest.raises(MeasureError):
        measure.input_edges(t, np.full(t.size, 0.6))


def test_output_edges_at_half_supply():
    rises = synth.sine_edges(39e-9)[3::4]
    t = synth.time_grid(40e-9, breakpoints=synth.clock(np.zeros(1), rises)[1])
    v, _ = synth.clock(t, rises)

    assert measure.output_edges(t, v, synth.VDD) == pytest.approx(rises, abs=1e-14)
    # threshold at 0.9 V sits a quarter of the transition later
    late = measure.output_edges(t, v, 1.8)
    assert late - rises == pytest.approx(np.full(rises.size, synth.TRANSITION / 4), abs=1e-14)
    with pytest.raises(MeasureError):
        measure.output_edges(t, v, 0.0)


# Pulse errors

def test_clean_divide_by_four_from_file(tmp_path):
    t_end = 200e-9
    in_nominal = synth.sine_edges(t_end)
    rises = in_nominal[9::4]
    wave = measure.read_wave(synth.prescaler_wave(tmp_path / "wave.txt", rises, t_end))

    in_edges = measure.input_edges(wave["time"], wave["src"])
    out_edges = measure.output_edges(wave["time"], wave["clk"], synth.VDD)
    periods = measure.output_periods(in_edges, out_edges)

    assert out_edges.size == rises.size
    assert periods == pytest.approx(np.full(periods.size, 4.0), abs=1e-3)
    assert measure.pulse_errors(in_edges, out_edges, 4, 5e-9, 100) == 0
    # judged as /5, the 500 cycles of the window hold 125 pulses against 100
    assert measure.pulse_errors(in_edges, out_edges, 5, 5e-9, 100) == 25


@pytest.mark.parametrize("ratio, wrong, count", [(4, 5, 25), (5, 4, 20)])
def test_clean_output_judged_by_its_own_ratio(ratio, wrong, count):
    in_edges, out_edges = clean(ratio, periods=130)
    assert measure.pulse_errors(in_edges, out_edges, ratio, 0.0, 100) == 0
    # The window is N = 100 * wrong input cycles, which hold N / ratio pulses against
    # N / wrong expected: /4 judged as /5 gives 125 against 100 (25 extra), and /5
    # judged as /4 gives 80 against 100 (20 missing).
    assert measure.pulse_errors(in_edges, out_edges, wrong, 0.0, 100) == count


@pytest.mark.parametrize("ratio", [4, 5])
def test_slow_frequency_error_counts(ratio):
    assert errors([ratio * 1.005] * 110, ratio) > 0
    assert errors([ratio / 1.005] * 110, ratio) > 0


@pytest.mark.parametrize("ratio", [4, 5])
def test_slip_over_two_periods_counts(ratio):
    lengths = [ratio] * 110
    lengths[40] = lengths[41] = ratio + 0.5
    assert errors(lengths, ratio) > 0

    lengths[40] = lengths[41] = ratio - 0.5
    assert errors(lengths, ratio) > 0


@pytest.mark.parametrize("ratio", [4, 5])
@pytest.mark.parametrize("sign", [1, -1])
def test_slow_phase_drift_inside_lock_range_is_clean(ratio, sign):
    lengths = [ratio + sign * ratio / 5 / 100] * 110
    assert errors(lengths, ratio) == 0


@pytest.mark.parametrize("ratio", [4, 5])
def test_half_cycle_limit_of_one_period(ratio):
    lengths = [ratio] * 110
    lengths[40:42] = [ratio + 0.5, ratio - 0.5]
    assert errors(lengths, ratio) == 2
    lengths[40:42] = [ratio + 0.45, ratio - 0.45]
    assert errors(lengths, ratio) == 0


def test_slow_drift_caught_by_runs_alone():
    # 0.03 cycles a period stays inside ratio/4 over the window but not over 20 periods
    lengths = [4.03] * 30
    assert errors(lengths, 4, periods=30) > 0
    assert errors([4.02] * 30, 4, periods=30) == 0


def test_missing_pulse_counts_once():
    lengths = [4] * 110
    lengths[50:52] = [8]
    assert errors(lengths, 4) == 1


@pytest.mark.parametrize("ratio", [4, 5])
@pytest.mark.parametrize("step", [1, -1])
@pytest.mark.parametrize("where", [3, 40, 97])
def test_one_slip_counts_once(ratio, step, where):
    lengths = [ratio] * 110
    lengths[where] = ratio + step
    assert errors(lengths, ratio) == 1


@pytest.mark.parametrize("ratio", [4, 5])
def test_slip_is_not_charged_again_by_later_edges(ratio):
    # the phase reference moves to the new phase, so the edges after a slip are judged afresh
    lengths = [ratio] * 40 + [ratio + 1] + [ratio + 0.004] * 69
    assert errors(lengths, ratio) == 1

    lengths = [ratio] * 40 + [ratio + 2] + [ratio] * 69
    assert errors(lengths, ratio) == 1

    lengths = [ratio] * 30 + [ratio + 1] + [ratio] * 30 + [ratio + 1] + [ratio] * 49
    assert errors(lengths, ratio) == 2


@pytest.mark.parametrize("ratio", [4, 5])
@pytest.mark.parametrize("first", [1, -1])
def test_opposite_slips_count_twice(ratio, first):
    # the pulse count balances, but the phase stepped twice
    lengths = [ratio] * 110
    lengths[30] = ratio + first
    lengths[61] = ratio - first
    assert errors(lengths, ratio) == 2


@pytest.mark.parametrize("ratio", [4, 5])
def test_extra_pulse_counts_once(ratio):
    lengths = [ratio] * 110
    lengths[40:41] = [1, ratio - 1]
    assert errors(lengths, ratio) == 1


@pytest.mark.parametrize("ratio", [4, 5])
def test_slip_over_several_periods_counts_once(ratio):
    lengths = [ratio] * 110
    lengths[40:44] = [ratio + 0.25] * 4
    assert errors(lengths, ratio) == 1


@pytest.mark.parametrize("ratio, offset, count", [
    (4, 0.05, 1), (4, -0.05, 1), (5, 0.05, 1), (5, -0.05, 1),
    (4, 0.2, 5), (4, -0.2, 5), (5, 0.2, 4), (5, -0.2, 4),
])
def test_slow_frequency_error_counts_its_pulses(ratio, offset, count):
    # Every period is within half a cycle of ratio and every 20-period run departs, so the
    # whole window is one departure, charged the pulses it loses or gains. At 0.05 cycles
    # a period the window holds 99 or 101 pulses against 100. At 0.2 cycles, /4 gives 95
    # or 105 and /5 gives 96 or 104.
    assert errors([ratio + offset] * 130, ratio) == count


@pytest.mark.parametrize("ratio", [4, 5])
def test_phase_wander_inside_lock_range_is_clean(ratio):
    # the phase swings by ratio/8 either way, as it does while a chirp crosses the lock range
    in_edges = synth.sine_edges(300e-9)
    number = np.arange(110)
    counts = 10 + ratio * number + ratio / 8 * np.sin(2 * np.pi * number / 200)
    out_edges = synth.edges_at_counts(in_edges, counts)
    assert measure.pulse_errors(in_edges, out_edges, ratio, out_edges[0], 100) == 0

    counts = 10 + ratio * number + ratio / 2 * np.sin(2 * np.pi * number / 200)
    out_edges = synth.edges_at_counts(in_edges, counts)
    assert measure.pulse_errors(in_edges, out_edges, ratio, out_edges[0], 100) > 0


def test_dead_output_counts_every_missed_pulse():
    in_edges = synth.sine_edges(300e-9)
    assert measure.pulse_errors(in_edges, np.array([]), 4, 10e-9, 100) == 100
    assert measure.pulse_errors(in_edges, np.array([]), 5, 10e-9, 100) == 100

    # 41 pulses, at 0 to 160 cycles, of the 100 that the window expects
    stopped = synth.output_from_periods(in_edges, [4] * 40)
    assert measure.pulse_errors(in_edges, stopped, 4, 0.0, 100) == 59

    gap = synth.output_from_periods(in_edges, [4] * 40 + [4 * 31] + [4] * 29)
    assert measure.pulse_errors(in_edges, gap, 4, 0.0, 100) == 30


def test_late_output_is_not_locked():
    in_edges = synth.sine_edges(300e-9)
    out_edges = synth.output_from_periods(in_edges, [4] * 200, first=10 + 4 * 30)
    assert not measure.locked(in_edges, out_edges, 4, in_edges[12], 250e-9)
    assert measure.locked(in_edges, out_edges, 4, in_edges[128], 250e-9)


def test_chirped_input_counts_measured_cycles():
    t_end = 200e-9
    t = synth.time_grid(t_end, step=8e-12)
    source = synth.chirp(t, 2.85e9, 3.15e9, t_end)
    in_edges = measure.input_edges(t, source)
    out_edges = in_edges[5::5]

    assert measure.pulse_errors(in_edges, out_edges, 5, 0.0, 100) == 0
    nominal = synth.sine_edges(t_end)
    assert measure.pulse_errors(nominal, out_edges[out_edges < nominal[-1]], 5, 0.0, 100) > 0


@pytest.mark.parametrize("name", ["absent", "text field", "truncated"])
def test_pulse_errors_of_bad_wave_file_fail(tmp_path, name):
    path = tmp_path / "wave.txt"
    rises = synth.sine_edges(100e-9)[9::4]
    synth.prescaler_wave(path, rises, 100e-9)
    if name == "absent":
        path.unlink()
    elif name == "text field":
        lines = path.read_text().splitlines()
        lines[200] = lines[200].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasureError):
        wave = measure.read_wave(path)
        in_edges = measure.input_edges(wave["time"], wave["src"])
        out_edges = measure.output_edges(wave["time"], wave["clk"], synth.VDD)
        measure.pulse_errors(in_edges, out_edges, 4, 5e-9, 50)


@pytest.mark.parametrize("case", ["no input", "nan input", "nan output", "ratio", "periods",
                                  "too long", "start", "unordered"])
def test_pulse_errors_rejects_nonsense(case):
    in_edges, out_edges = clean(4)
    ratio, start, periods = 4, 0.0, 100
    if case == "no input":
        in_edges = np.array([])
    elif case == "nan input":
        in_edges = in_edges.copy()
        in_edges[7] = np.nan
    elif case == "nan output":
        out_edges = out_edges.copy()
        out_edges[7] = np.nan
    elif case == "ratio":
        ratio = 0
    elif case == "periods":
        periods = 0
    elif case == "too long":
        periods = 1000
    elif case == "start":
        start = np.nan
    elif case == "unordered":
        out_edges = out_edges[::-1]
    with pytest.raises(MeasureError):
        measure.pulse_errors(in_edges, out_edges, ratio, start, periods)


def test_locked_decision():
    in_edges, out_edges = clean(5, periods=200)
    assert measure.locked(in_edges, out_edges, 5, 5e-9, 250e-9)
    assert not measure.locked(in_edges, out_edges, 4, 5e-9, 250e-9)

    drifting = synth.output_from_periods(in_edges, [5.025] * 150)
    assert not measure.locked(in_edges, drifting, 5, 5e-9, 250e-9)
    assert not measure.locked(in_edges, np.array([]), 5, 5e-9, 250e-9)

    with pytest.raises(MeasureError):
        measure.locked(in_edges, out_edges, 5, 250e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.locked(in_edges, out_edges, 5, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.locked([], out_edges, 5, 5e-9, 250e-9)


# Lock time

def settling(offsets, ratio=4, first=10.0):
    """Output edges with the given phase offsets (input cycles) on a clean grid."""
    in_edges = synth.sine_edges(200e-9)
    counts = first + ratio * np.arange(len(offsets)) + np.asarray(offsets)
    return in_edges, synth.edges_at_counts(in_edges, counts)


@pytest.mark.parametrize("ratio", [4, 5])
def test_lock_time_known_answer(ratio):
    offsets = [0.3] * 30 + [0.0] * 40
    in_edges, out_edges = settling(offsets, ratio)
    t_enable = 2e-9

    expected = (10 + 30 * ratio) * T_IN + T_IN - t_enable
    t_lock = measure.lock_time(in_edges, out_edges, ratio, t_enable, 200e-9)
    assert t_lock == pytest.approx(expected, abs=0.1e-9)


def test_lock_tolerance_sign_and_size():
    late = [0.5] * 20 + [0.09] * 5 + [0.0] * 40
    early = [-0.5] * 20 + [-0.09] * 5 + [0.0] * 40
    outside = [0.5] * 20 + [0.11] * 5 + [0.0] * 40

    for offsets, first in ((late, 20), (early, 20), (outside, 25)):
        in_edges, out_edges = settling(offsets)
        t_lock = measure.lock_time(in_edges, out_edges, 4, 0.0, 200e-9)
        assert t_lock == pytest.approx(out_edges[first], abs=1e-12)


def test_lock_time_of_wrong_modulus_raises():
    in_edges = synth.sine_edges(200e-9)
    for lengths in ([5] * 40, [8] * 30):
        out_edges = synth.output_from_periods(in_edges, lengths)
        with pytest.raises(NotLocked):
            measure.lock_time(in_edges, out_edges, 4, 0.0, 200e-9)


def test_lock_time_needs_ten_periods():
    in_edges, out_edges = settling([0.0] * 10)
    with pytest.raises(NotLocked):
        measure.lock_time(in_edges, out_edges, 4, 0.0, 200e-9)
    in_edges, out_edges = settling([0.0] * 11)
    assert measure.lock_time(in_edges, out_edges, 4, 0.0, 200e-9) == pytest.approx(out_edges[0])
    with pytest.raises(MeasureError):
        measure.lock_time(in_edges, out_edges, 4, 100e-9, 10e-9)


# Duty cycle

def duty_trace(duty, t_end=60e-9):
    rises = synth.sine_edges(t_end)[2::4]
    _, breakpoints = synth.clock(np.zeros(1), rises, duty)
    t = synth.time_grid(t_end, breakpoints=breakpoints)
    v, _ = synth.clock(t, rises, duty)
    return t, v


def test_duty_from_file(tmp_path):
    t_end = 60e-9
    rises = synth.sine_edges(t_end)[2::4]
    wave = measure.read_wave(synth.prescaler_wave(tmp_path / "wave.txt", rises, t_end, duty=0.4))
    duty = measure.duty_worst(wave["time"], wave["clk"], synth.VDD, 1e-9, 59e-9)
    assert duty == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("pattern, worst", [
    ((0.38, 0.55), 38.0),
    ((0.55, 0.38), 38.0),
    ((0.62, 0.45), 62.0),
    ((0.45, 0.62), 62.0),
])
def test_duty_worst_in_both_orders(pattern, worst):
    duty = np.full(44, 0.5)
    duty[10] = pattern[0]
    duty[20] = pattern[1]
    t, v = duty_trace(duty)
    assert measure.duty_worst(t, v, synth.VDD, 1e-9, 59e-9) == pytest.approx(worst, abs=0.5)


def test_duty_rejects_nonsense():
    t, v = duty_trace(0.5)
    with pytest.raises(MeasureError):
        measure.duty_worst(t, v, synth.VDD, 30e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.duty_worst(t, v, synth.VDD, 10e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.duty_worst(t, v, synth.VDD, 10e-9, 90e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure.duty_worst(t, bad, synth.VDD, 1e-9, 59e-9)


# Modulus changes

def mc_case(lengths, first=10.0):
    in_edges = synth.sine_edges(200e-9)
    return in_edges, synth.output_from_periods(in_edges, lengths, first)


@pytest.mark.parametrize("old, new", [(4, 5), (5, 4)])
@pytest.mark.parametrize("free", ["old", "new"])
def test_mc_clean_switch(old, new, free):
    free_length = old if free == "old" else new
    in_edges, out_edges = mc_case([old] * 10 + [free_length] + [new] * 20)
    switch = [(out_edges[10], new)]
    assert measure.mc_bad_periods(in_edges, out_edges, switch, out_edges[-1] + 0.1e-9) == 0


@pytest.mark.parametrize("old, new", [(4, 5), (5, 4)])
def test_mc_one_wrong_period_after_the_free_one(old, new):
    in_edges, out_edges = mc_case([old] * 10 + [old, old] + [new] * 20)
    switch = [(out_edges[10], new)]
    assert measure.mc_bad_periods(in_edges, out_edges, switch, out_edges[-1] + 0.1e-9) == 1


def test_mc_both_ways_in_sequence():
    lengths = [4] * 10 + [4] + [5] * 9 + [5] + [4] * 9 + [4] + [5] * 9
    in_edges, out_edges = mc_case(lengths)
    switches = [(out_edges[10], 5), (out_edges[20], 4), (out_edges[30], 5)]
    end = out_edges[-1] + 0.1e-9
    assert measure.mc_bad_periods(in_edges, out_edges, switches, end) == 0

    lengths[12] = 4
    lengths[22] = 5
    in_edges, out_edges = mc_case(lengths)
    switches = [(out_edges[10], 5), (out_edges[20], 4), (out_edges[30], 5)]
    assert measure.mc_bad_periods(in_edges, out_edges, switches, end) == 2


def test_mc_switch_edge_taken_from_nearby_time():
    in_edges, out_edges = mc_case([4] * 10 + [5] * 20)
    switch = [(out_edges[10] + 20e-12, 5)]
    assert measure.mc_bad_periods(in_edges, out_edges, switch, out_edges[-1]) == 0


def test_mc_dead_output_counts_missing_periods():
    in_edges, out_edges = mc_case([4] * 10 + [4] + [5] * 3)
    end = out_edges[-1] + 10 * 5 * T_IN + 0.7 * T_IN
    assert measure.mc_bad_periods(in_edges, out_edges, [(out_edges[10], 5)], end) == 10

    in_edges, out_edges = mc_case([4] * 10)
    end = out_edges[-1] + 10 * 5 * T_IN + 0.7 * T_IN
    assert measure.mc_bad_periods(in_edges, out_edges, [(out_edges[10], 5)], end) == 9


def test_mc_rejects_nonsense():
    in_edges, out_edges = mc_case([4] * 10 + [5] * 20)
    end = out_edges[-1]
    with pytest.raises(MeasureError):
        measure.mc_bad_periods(in_edges, out_edges, [(out_edges[10] + 0.6 * T_IN, 5)], end)
    with pytest.raises(MeasureError):
        measure.mc_bad_periods(in_edges, out_edges, [(out_edges[10], 5)], out_edges[5])
    with pytest.raises(MeasureError):
        measure.mc_bad_periods(in_edges, out_edges, [], end)
    with pytest.raises(MeasureError):
        measure.mc_bad_periods(in_edges, out_edges, [(out_edges[20], 4), (out_edges[10], 5)], end)
    with pytest.raises(MeasureError):
        measure.mc_bad_periods([], out_edges, [(out_edges[10], 5)], end)
    with pytest.raises(MeasureError):
        measure.mc_bad_periods(in_edges, out_edges, [(out_edges[10], 0)], end)
    with pytest.raises(MeasureError):
        measure.mc_bad_periods(in_edges, out_edges, [(out_edges[10], 5)], math.nan)


# injection pulses

def pulse_train(t, first, period, width, peak, rise=10e-12):
    """Trapezoid pulses of the given width at half of peak."""
    phase = np.mod(t - first + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((width + rise - phase) / rise, 0, 1)
    return peak * np.minimum(up, down) * (t >= first - rise / 2)


def test_pulses_width_and_peak():
    t = np.arange(0, 20e-9, 1e-12)
    v = pulse_train(t, 1e-9, 1 / 3e9, 100e-12, 1.1)
    widths, peaks = measure.pulses(t, v, 0.55, 2e-9, 18e-9)
    assert widths == pytest.approx(np.full(widths.size, 100e-12), abs=0.5e-12)
    assert peaks == pytest.approx(np.full(peaks.size, 1.1), abs=1e-3)
    assert widths.size == pytest.approx(16 * 3, abs=1)


def test_pulses_skip_a_pulse_cut_by_the_window():
    t = np.arange(0, 10e-9, 1e-12)
    v = pulse_train(t, 1e-9, 1e-9, 300e-12, 1.2)
    # the window ends inside the fifth pulse, which is left out
    widths, _ = measure.pulses(t, v, 0.6, 0.9e-9, 5.1e-9)
    assert widths.size == 4


def test_pulses_low_train_and_empty_window_fail():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.pulses(t, pulse_train(t, 1e-9, 1e-9, 300e-12, 0.5), 0.6, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        measure.pulses(t, pulse_train(t, 1e-9, 1e-9, 300e-12, 1.2), 0.6, 5e-9, 4e-9)
