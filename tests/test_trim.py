import re
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import trim  # noqa: E402
from prescaler.measure import MeasureError, WaveformError  # noqa: E402
from cases import printed, synth  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = synth.VDD
SLOW, FAST = 2.75e9, 3.25e9
# a quarter cycle keeps every output edge off the window's ends
FIRST = 10.25


# Synthetic trials

def trial_wave(path, freq, lengths, first=FIRST, code=3, amplitude=0.3, t_end=trim.STOP,
               columns=trim.SAVED):
    """A trial waveform: the source at freq, output periods of the given input cycles,
    and the trim pins at code."""
    in_edges = synth.sine_edges(t_end, freq)
    rises = synth.output_from_periods(in_edges, lengths, first)
    _, breakpoints = synth.clock(np.zeros(1), rises)
    t = synth.time_grid(t_end, breakpoints=breakpoints)
    source = synth.sine(t, freq, amplitude, dc=0.0)
    wave = {
        "time": t,
        "v(emf)": source,
        "v(pin_in)": 0.98 * source,
        "v(out)": synth.clock(t, rises)[0],
    }
    for number, pin in enumerate(trim.TRIM_PINS):
        wave[f"v({pin})"] = np.full(t.size, VDD * ((code >> (2 - number)) & 1))
    kept = {"time"} | {f"v({node})" for node in columns}
    return synth.write_wave(path, {name: value for name, value in wave.items() if name in kept})


def repeated(pattern, freq, first=FIRST):
    count = int((trim.STOP * freq - first) / np.mean(pattern)) + 2
    return (list(pattern) * count)[:count]


def window_mean(freq, lengths, first=FIRST):
    """Mean period in input cycles of the output edges inside the judged window, from
    their cycle counts alone."""
    counts = first + np.concatenate(([0.0], np.cumsum(lengths)))
    times = (counts + 1) / freq
    inside = counts[(times >= trim.JUDGE_FROM) & (times <= trim.JUDGE_TO)]
    return (inside[-1] - inside[0]) / (inside.size - 1)


def verdict(tmp_path, freq, ratio, pattern, **options):
    path = trial_wave(tmp_path / "trial.txt", freq, repeated(pattern, freq), **options)
    return trim.judge(path, ratio, VDD)


# Verdict of one trial

@pytest.mark.parametrize("ratio", [4, 5])
def test_clean_division_holds(tmp_path, ratio):
    result = verdict(tmp_path, SLOW, ratio, [ratio])
    assert result.holds
    assert result.mean_period == pytest.approx(ratio, abs=1e-3)
    assert trim.describe(result, ratio) == "holds"


@pytest.mark.parametrize("ratio, freq, pattern, side", [
    (4, FAST, [4, 4, 5], "long"),
    (4, SLOW, [4, 4, 3], "short"),
    (5, SLOW, [5, 6, 5, 5], "long"),
    (5, SLOW, [5, 4], "short"),
])
def test_slip_says_long_or_short(tmp_path, ratio, freq, pattern, side):
    mean = window_mean(freq, repeated(pattern, freq))
    assert abs(mean - np.mean(pattern)) < 0.05
    result = verdict(tmp_path, freq, ratio, pattern)
    assert not result.holds
    assert result.mean_period == pytest.approx(mean, abs=1e-3)
    assert trim.describe(result, ratio) == f"slips, periods {side} ({mean:.2f} cycles)"


@pytest.mark.parametrize("ratio, other, side", [(4, 5, "long"), (5, 4, "short"), (4, 3, "short")])
def test_other_ratio_is_named(tmp_path, ratio, other, side):
    result = verdict(tmp_path, SLOW, ratio, [other])
    assert not result.holds
    assert result.divides_by == other
    assert trim.describe(result, ratio) == f"divides by {other}, periods {side} ({other:.2f} cycles)"


def test_slips_name_no_ratio(tmp_path):
    result = verdict(tmp_path, FAST, 4, [4, 4, 5])
    assert result.divides_by is None
    assert verdict(tmp_path, FAST, 4, [4]).divides_by == 4


def test_even_slips_are_neither_long_nor_short(tmp_path):
    result = verdict(tmp_path, SLOW, 4, [3, 5])
    assert not result.holds
    assert trim.describe(result, 4) == "slips, periods neither long nor short (4.00 cycles)"


def test_dead_output_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", SLOW, [4] * 10)
    result = trim.judge(path, 4, VDD)
    assert not result.holds
    assert trim.describe(result, 4) == "fails, fewer than two output edges in the judged window"


def test_judged_from_lock_allowance(tmp_path):
    # slips up to 20 ns, clean after
    early = [3, 5] * 5 + [4] * 60
    path = trial_wave(tmp_path / "early.txt", SLOW, early)
    assert trim.judge(path, 4, VDD).holds

    # one extra cycle at about 60 ns
    late = [4] * 40 + [5] + [4] * 30
    path = trial_wave(tmp_path / "late.txt", SLOW, late)
    result = trim.judge(path, 4, VDD)
    assert not result.holds
    assert result.mean_period == pytest.approx(window_mean(SLOW, late), abs=1e-3)
    assert result.mean_period == pytest.approx(4 + 1 / 42, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.3, 0.15])
def test_pin_amplitude(tmp_path, amplitude):
    result = verdict(tmp_path, FAST, 4, [4], amplitude=amplitude)
    assert result.pin_mv == pytest.approx(980 * amplitude, rel=0.005)


@pytest.mark.parametrize("code", [0, 3, 5, 6, 7])
def test_code_from_trim_pins(tmp_path, code):
    assert verdict(tmp_path, SLOW, 4, [4], code=code).code == code


def test_trim_pin_off_rail_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", SLOW, repeated([4], SLOW))
    text = path.read_text().split("\n")
    names = text[0].split()
    column = names.index("v(trim1)")
    for number in range(len(text) // 2, len(text) // 2 + 50):
        fields = text[number].split()
        fields[column] = "0.6"
        text[number] = " " + "  ".join(fields)
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError, match="trim1"):
        trim.judge(path, 4, VDD)


# Missing or garbled trial output

def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim.judge(tmp_path / "absent.txt", 4, VDD)


def test_missing_column_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", SLOW, repeated([4], SLOW),
                      columns=[node for node in trim.SAVED if node != "trim0"])
    with pytest.raises(WaveformError, match="trim0"):
        trim.judge(path, 4, VDD)


def test_short_run_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", SLOW, repeated([4], SLOW), t_end=60e-9)
    with pytest.raises(WaveformError, match="judged window"):
        trim.judge(path, 4, VDD)


def test_truncated_wave_fails(tmp_path):
    path = trial_wave(tmp_path / "trial.txt", SLOW, repeated([4], SLOW))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(WaveformError):
        trim.judge(path, 4, VDD)


def test_codes_from_ngspice_log():
    log = (CASES / "trim_trial.log").read_text()
    assert trim.read_code(log, "recorded_code") == 3
    assert trim.read_code(log, "trial_code") == 3


@pytest.mark.parametrize("line", [
    "", "recorded_code = ", "recorded_code = nan", "recorded_code = 3.5000000000e+00",
    "recorded_code = 9.0000000000e+00", "recorded_code = -1.0000000000e+00",
    "recorded_code = three",
    "recorded_code = 3.0000000000e+00\nrecorded_code = 3.0000000000e+00",
])
def test_garbled_code_fails(line):
    log = re.sub(r"(?m)^recorded_code = .*$", line, (CASES / "trim_trial.log").read_text())
    with pytest.raises(MeasureError, match="recorded_code"):
        trim.read_code(log, "recorded_code")


def test_trial_reads_log_and_wave(tmp_path):
    log = (CASES / "trim_trial.log").read_text()
    lengths = repeated([4, 4, 4, 5], FAST)
    trial_wave(tmp_path / "trial1.txt", FAST, lengths, code=3)
    recorded, result = trim.read_trial(tmp_path, "trial1", log, 3, 4, VDD)
    assert recorded == 3
    assert not result.holds
    assert result.mean_period == pytest.approx(window_mean(FAST, lengths), abs=1e-3)


def test_trial_with_other_code_fails(tmp_path):
    log = (CASES / "trim_trial.log").read_text()
    trial_wave(tmp_path / "trial1.txt", FAST, repeated([4], FAST), code=5)
    with pytest.raises(MeasureError, match="read code 5"):
        trim.read_trial(tmp_path, "trial1", log, 3, 4, VDD)
    with pytest.raises(MeasureError, match="another code"):
        trim.read_trial(tmp_path, "trial1", log, 5, 4, VDD)


def test_trial_without_wave_fails(tmp_path):
    log = (CASES / "trim_trial.log").read_text()
    with pytest.raises(WaveformError):
        trim.read_trial(tmp_path, "trial1", log, 3, 4, VDD)


# Trial deck

@pytest.mark.parametrize("search", trim.SEARCHES)
def test_deck_sets_code_by_alterparam(search):
    text = trim.deck(search, 6, 2, "header.spice", "cells.spice", "trial2.txt")
    control = text[text.index(".control"):]
    steps = [control.index(word) for word in
             ("print recorded_code", "alterparam trim_code = 6\n", "reset\n", "print trial_code", "run\n", "wrdata")]
    assert steps == sorted(steps)
    assert ".param trim_code" not in text
    assert f"fin={search.frequency:.6g} amp=0.3" in text
    assert ("Vmc mc_req 0 {vdd}" if search.ratio == 5 else "Vmc mc_req 0 0\n") in text
    assert "pwl(0 0 2.01n 0 2.05n {vdd})" in text
    assert ".tran 20p 85.01n" in text
    assert text.index(".include header.spice") < text.index(".include bench/harness.spice")


# Bisection

def counted(holds):
    calls = []

    def trial(code):
        assert code in trim.CODES
        calls.append(code)
        return holds(code)
    return trial, calls


@pytest.mark.parametrize("bound", range(1, 8))
def test_bisect_highest_holding_code(bound):
    trial, calls = counted(lambda code: code <= bound)
    assert trim.bisect(trial, True) == bound
    assert len(calls) == 3 and len(set(calls)) == 3
    assert bound in calls


@pytest.mark.parametrize("bound", range(0, 7))
def test_bisect_lowest_holding_code(bound):
    trial, calls = counted(lambda code: code >= bound)
    assert trim.bisect(trial, False) == bound
    assert len(calls) == 3 and len(set(calls)) == 3
    assert bound in calls


@pytest.mark.parametrize("low_codes_hold", [True, False])
def test_bisect_every_code_holds(low_codes_hold):
    trial, calls = counted(lambda code: True)
    assert trim.bisect(trial, low_codes_hold) == (7 if low_codes_hold else 0)
    assert len(calls) == 3


@pytest.mark.parametrize("low_codes_hold", [True, False])
def test_bisect_no_code_holds(low_codes_hold):
    trial, calls = counted(lambda code: False)
    with pytest.raises(trim.NoBound, match="no code holds"):
        trim.bisect(trial, low_codes_hold)
    assert len(calls) == 4


@pytest.mark.parametrize("low_codes_hold, end", [(True, 0), (False, 7)])
def test_bisect_end_code_is_tried_last(low_codes_hold, end):
    # three trials cannot tell 'only the end code holds' from 'none holds', so a fourth does
    trial, calls = counted(lambda code: code == end)
    assert trim.bisect(trial, low_codes_hold) == end
    assert calls[-1] == end and len(calls) == 4


# The whole search

class FakeTrials:
    """Trials that hold below code_high_div4 and code_high_div5 at 2.75 GHz and from
    code_low up at 3.25 GHz."""

    def __init__(self, high4, high5, low, recorded=3, broken=None):
        self.bounds = {(4, SLOW): lambda code: code <= high4, (5, SLOW): lambda code: code <= high5,
                       (4, FAST): lambda code: code >= low}
        self.recorded = recorded
        self.broken = broken
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, search, code, index):
        with self.lock:
            self.calls.append((search, code, index))
        if self.broken == (search.ratio, search.frequency):
            raise WaveformError("trial.txt: no data rows")
        holds = self.bounds[(search.ratio, search.frequency)](code)
        recorded = self.recorded(index) if callable(self.recorded) else self.recorded
        if holds:
            period = search.ratio
        else:
            period = search.ratio + (0.31 if search.frequency == FAST else -0.4)
        return recorded, trim.Verdict(holds, period, 297.0 + index, code)


def run(trials):
    return printed.run(trim.search_codes, trials)


@pytest.mark.parametrize("high4, high5", [(5, 6), (6, 5)])
def test_search_takes_lower_of_both_moduli(high4, high5):
    status, figures, _, problems = run(FakeTrials(high4, high5, 1))
    assert status == 0 and not problems
    assert figures["code_high"] == 5
    assert figures["code_low"] == 1
    assert figures["code"] == 2
    assert figures["code_error"] == 1
    assert figures["recorded_code"] == 3
    assert figures["vpin_mv"] == pytest.approx(298.0)


@pytest.mark.parametrize("recorded, error", [(0, 2), (5, 3), (2, 0)])
def test_search_code_error_both_signs(recorded, error):
    status, figures, _, _ = run(FakeTrials(5, 6, 1, recorded))
    assert status == 0
    assert figures["code_error"] == error


def test_search_middle_in_delay():
    # codes 1 and 4 are 4 and 7 units: delays 1/4 and 1/7, a third of the way 3/14, nearest 1/5
    status, figures, _, _ = run(FakeTrials(4, 7, 1))
    assert status == 0
    assert figures["code"] == 2


def test_search_ends_of_range():
    # delays 1/3 and 1/10, a third of the way 23/90: code 1 (1/4) is 1/180 off, code 2 (1/5) 5/90
    status, figures, _, _ = run(FakeTrials(7, 7, 0))
    assert status == 0
    assert (figures["code_low"], figures["code_high"], figures["code"]) == (0, 7, 1)


@pytest.mark.parametrize("low, high, code", [(0, 5, 1), (3, 7, 4), (4, 7, 5), (0, 3, 1), (2, 3, 2)])
def test_middle_code_in_delay(low, high, code):
    assert trim.middle_code(low, high) == code


def test_middle_code_leans_to_the_slow_bound():
    # delays 1/3 and 1/4: the point a third of the way is 11/36, 1/36 from code 0 and 2/36 from
    # code 1; in plain delay both would lie 1/24 from the middle
    assert trim.middle_code(0, 1) == 0
    assert trim.middle_code(0, 7) == 1 and trim.middle_code(0, 6) == 1


def test_search_equal_bounds():
    status, figures, _, _ = run(FakeTrials(4, 4, 4, recorded=4))
    assert status == 0
    assert figures["code"] == 4 and figures["code_error"] == 0


def test_crossed_codes_fail_after_printing():
    status, figures, lines, problems = run(FakeTrials(2, 3, 5))
    assert status == 1
    assert (figures["code_low"], figures["code_high"]) == (5, 2)
    assert "code" not in figures and "code_error" not in figures
    assert len(problems) == 1 and "crossed" in problems[0]
    assert sum(line.startswith("trial ") for line in lines) == 9


def test_no_bound_fails_and_names_its_search():
    status, figures, _, problems = run(FakeTrials(5, -1, 1))
    assert status == 1
    assert "code_high_div5" not in figures and "code_high" not in figures
    assert figures["code_high_div4"] == 5 and figures["code_low"] == 1
    assert len(problems) == 1 and problems[0].startswith("/5 at 2.75 GHz: no code holds")


def test_broken_trial_fails_and_others_print():
    status, figures, _, problems = run(FakeTrials(5, 6, 1, broken=(4, FAST)))
    assert status == 1
    assert figures["code_high"] == 5 and "code_low" not in figures
    assert len(problems) == 1 and "/4 at 3.25 GHz" in problems[0] and "no data rows" in problems[0]


def test_trials_disagreeing_on_recorded_code_fail():
    status, _, _, problems = run(FakeTrials(5, 6, 1, recorded=lambda index: 3 if index < 9 else 4))
    assert status == 1
    assert problems == ["the trials read different recorded codes [3, 4]"]


def test_trial_count_and_numbers():
    trials = FakeTrials(5, 6, 1)
    run(trials)
    assert len(trials.calls) == 9
    assert sorted(index for _, _, index in trials.calls) == list(range(1, 10))
    for number, search in enumerate(trim.SEARCHES):
        indices = {index for one, _, index in trials.calls if one is search}
        assert indices == {3 * number + 1, 3 * number + 2, 3 * number + 3}


def test_trial_lines():
    _, _, lines, _ = run(FakeTrials(5, 6, 1))
    assert "trial 7: /4 at 3.25 GHz code 3: holds" in lines
    assert "trial 8: /4 at 3.25 GHz code 1: holds" in lines
    assert "trial 9: /4 at 3.25 GHz code 0: slips, periods long (4.31 cycles)" in lines
    assert "trial 1: /4 at 2.75 GHz code 4: holds" in lines
    assert "trial 2: /4 at 2.75 GHz code 6: slips, periods short (3.60 cycles)" in lines


def test_bisections_run_side_by_side():
    barrier = threading.Barrier(len(trim.SEARCHES), timeout=30)
    inner = FakeTrials(5, 6, 1)

    def trial(search, code, index):
        if index % trim.TRIALS_PER_SEARCH == 1:
            barrier.wait()
        return inner(search, code, index)

    status, _, _, problems = run(trial)
    assert status == 0, problems
