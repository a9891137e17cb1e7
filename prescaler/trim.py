"""Trim code search at one corner: the codes that hold at both ends of the band, and the code recorded between them.

Run by signoff as a command bench: `python3 -m prescaler.trim`.
"""

import concurrent.futures
import itertools
import math
import os
import re
import sys
import threading
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from prescaler import measure, spice
from prescaler.measure import MeasureError, WaveformError

NS = 1e-9
ENABLE = 2 * NS
LOCK_ALLOWED = 20 * NS
JUDGE_FROM = ENABLE + LOCK_ALLOWED
STOP = 85 * NS
# The last input edge falls up to a cycle before STOP, so the window ends 1 ns early.
JUDGE_TO = STOP - 1 * NS
AMPLITUDE = 0.3
CODES = tuple(range(8))
# the DAC's base leg in units of its code step (3.75 uA against 1.25 uA)
BASE_UNITS = 3
# where the recorded code lies between the bounds' delays, from the slow bound
SLOW_SHARE = Fraction(1, 3)
TRIALS_PER_SEARCH = 3
TRIM_PINS = ("trim2", "trim1", "trim0")
SAVED = ("emf", "pin_in", "out") + TRIM_PINS


@dataclass(frozen=True)
class Search:
    ratio: int
    frequency: float
    low_codes_hold: bool
    figure: str


# A faster ring (higher code) fails at the slow end, a slower one at the fast end.
SEARCHES = (
    Search(4, 2.75e9, True, "code_high_div4"),
    Search(5, 2.75e9, True, "code_high_div5"),
    Search(4, 3.25e9, False, "code_low"),
)


class NoBound(MeasureError):
    pass


@dataclass
class Verdict:
    holds: bool
    mean_period: float
    pin_mv: float
    code: int
    divides_by: int = None


@dataclass
class Outcome:
    search: Search
    bound: int = None
    problem: str = None
    recorded: tuple = ()
    pin_mv: tuple = ()


# Bisection

def bisect(holds, low_codes_hold, trials=TRIALS_PER_SEARCH):
    """The last code that holds, counting from the end of the range where codes hold.

    holds(code) runs one trial. Codes are assumed to hold from one end of the range up to
    the bound and to fail beyond it.
    """
    order = CODES if low_codes_hold else CODES[::-1]

    # Three trials tell eight outcomes apart, not nine, so the first code of the order is
    # tried only when the bisection ends on it: one more trial, the search's last.
    good, bad = 0, len(order)
    tried = {}
    for _ in range(trials):
        if bad - good <= 1:
            break
        middle = (good + bad) // 2
        tried[order[middle]] = holds(order[middle])
        if tried[order[middle]]:
            good = middle
        else:
            bad = middle
    if bad - good > 1:
        raise MeasureError(f"the bisection did not close in {trials} trials")

    bound = order[good]
    if bound not in tried:
        tried[bound] = holds(bound)
    if not tried[bound]:
        raise NoBound(f"no code holds: code {order[bad]} fails, and so does code {bound} "
                      f"at the end of the range")
    return bound


def middle_code(code_low, code_high):
    """The code whose stage delay lies nearest the point a third of the way from the slow
    bound's delay to the fast bound's, the lower code on a tie. A stage's rise goes as one over
    the DAC current, BASE_UNITS plus the code. The fast side gets twice the room because a
    mismatch sample's wider INJ pulse is lost there first: at tt the nominal ring holds /5 with
    pulses up to about 127 ps at code 1 but only about 119 ps at code 2 (design failures)."""
    def delay(code):
        return Fraction(1, BASE_UNITS + code)

    target = delay(code_low) - (delay(code_low) - delay(code_high)) * SLOW_SHARE
    return min(range(code_low, code_high + 1), key=lambda code: (abs(delay(code) - target), code))


# Trial deck

TRIAL = """Trim trial {index}, /{ratio} at {ghz:.2f} GHz, code {code}
{stimulus}
Vcode code_probe 0 {{trim_code}}

.save {saves}
.tran 20p {stop:g}n

* read with the corner's recorded code, which the trial's code then replaces
.control
set wr_singlescale
set wr_vecnames
let recorded_code = @vcode[dc]
print recorded_code
alterparam trim_code = {code}
reset
let trial_code = @vcode[dc]
print trial_code
run
wrdata {wave} {saves}
quit
.endc
.end
"""


def deck(search, code, index, header, netlist, wave):
    return TRIAL.format(
        index=index, ratio=search.ratio, ghz=search.frequency / 1e9, code=code,
        stimulus=spice.stimulus(header, netlist, f"{search.frequency:.6g}", f"{AMPLITUDE:g}",
                                search.ratio, ENABLE),
        stop=spice.off_lattice(STOP) / NS, wave=wave, saves=" ".join(f"v({node})" for node in SAVED))


# Reading a trial

def read_code(log, name):
    """A code that the trial deck printed as `name = value`."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S*)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} values in the ngspice log, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name}: {found[0]!r} is not a number") from None
    if value not in CODES:
        raise MeasureError(f"{name}: {found[0]} is not a code from {CODES[0]} to {CODES[-1]}")
    return int(value)


def pin_code(t, wave, vdd):
    """The code at the trim pins over the judged window; each pin must sit at a rail."""
    window = t >= JUDGE_FROM
    code = 0
    for pin in TRIM_PINS:
        level = wave[pin][window]
        if np.all(level > 0.8 * vdd):
            bit = 1
        elif np.all(level < 0.2 * vdd):
            bit = 0
        else:
            raise MeasureError(f"{pin} is not held at a rail in the judged window")
        code = 2 * code + bit
    return code


def window_periods(in_edges, out_edges, start, end):
    """Output periods in input cycles between start and end: their mean (nan with fewer than
    two edges), and the ratio that every one of them is within half a cycle of, or None."""
    inside = out_edges[(out_edges >= start) & (out_edges <= end)]
    if inside.size < 2:
        return math.nan, None
    periods = measure.output_periods(in_edges, inside)
    steady = round(float(np.median(periods)))
    if np.any(np.abs(periods - steady) >= 0.5):
        steady = None
    return float(np.mean(periods)), steady


def judge(path, ratio, vdd):
    wave = measure.read_wave(path)
    for node in SAVED:
        if node not in wave:
            raise WaveformError(f"{path}: no column v({node})")
    t = wave["time"]
    if t[0] > 0 or t[-1] < JUDGE_TO:
        raise WaveformError(f"{path}: covers {t[0] / NS:g} to {t[-1] / NS:g} ns, "
                            f"not the judged window to {JUDGE_TO / NS:g} ns")

    in_edges = measure.input_edges(t, wave["emf"])
    out_edges = measure.output_edges(t, wave["out"], vdd)
    mean, steady = window_periods(in_edges, out_edges, JUDGE_FROM, JUDGE_TO)
    return Verdict(
        holds=measure.locked(in_edges, out_edges, ratio, JUDGE_FROM, JUDGE_TO),
        mean_period=mean,
        pin_mv=1e3 * measure.sine_amplitude(t, wave["pin_in"], in_edges, JUDGE_FROM, JUDGE_TO),
        code=pin_code(t, wave, vdd),
        divides_by=steady)


def describe(verdict, ratio):
    if verdict.holds:
        return "holds"
    if not math.isfinite(verdict.mean_period):
        return "fails, fewer than two output edges in the judged window"
    if abs(verdict.mean_period - ratio) < 0.005:
        side = "neither long nor short"
    else:
        side = "long" if verdict.mean_period > ratio else "short"
    if verdict.divides_by not in (None, ratio):
        return f"divides by {verdict.divides_by}, periods {side} ({verdict.mean_period:.2f} cycles)"
    return f"slips, periods {side} ({verdict.mean_period:.2f} cycles)"


def read_trial(folder, name, log, code, ratio, vdd):
    """Recorded code and verdict of one trial from its log and waveform."""
    recorded = read_code(log, "recorded_code")
    if read_code(log, "trial_code") != code:
        raise MeasureError(f"{name}: ngspice took another code than {code}")
    verdict = judge(os.path.join(folder, name + ".txt"), ratio, vdd)
    if verdict.code != code:
        raise MeasureError(f"{name}: the trim pins read code {verdict.code}, not {code}")
    return recorded, verdict


def simulated_trial(folder, header, netlist, vdd):
    """A trial function that simulates each trial in folder."""
    def trial(search, code, index):
        name = f"trial{index}"
        wave = os.path.join(folder, name + ".txt")
        if os.path.exists(wave):
            os.remove(wave)
        log = spice.run(folder, name, deck(search, code, index, header, netlist, name + ".txt"))
        return read_trial(folder, name, log, code, search.ratio, vdd)
    return trial


# The search

def run_search(number, search, trial, say):
    outcome = Outcome(search)
    steps = itertools.count()
    recorded, pins = [], []

    def holds(code):
        # the end-of-range trial, when there is one, is numbered after all the others
        step = next(steps)
        index = (number * TRIALS_PER_SEARCH + step + 1 if step < TRIALS_PER_SEARCH else
                 len(SEARCHES) * TRIALS_PER_SEARCH + number + 1)
        recorded_code, verdict = trial(search, code, index)
        recorded.append(recorded_code)
        pins.append(verdict.pin_mv)
        say(f"trial {index}: /{search.ratio} at {search.frequency / 1e9:.2f} GHz code {code}: "
            f"{describe(verdict, search.ratio)}")
        return verdict.holds

    try:
        outcome.bound = bisect(holds, search.low_codes_hold)
    except MeasureError as error:
        outcome.problem = f"/{search.ratio} at {search.frequency / 1e9:.2f} GHz: {error}"
    outcome.recorded, outcome.pin_mv = tuple(recorded), tuple(pins)
    return outcome


def search_codes(trial, say=print, complain=None):
    """Run the three bisections side by side, print what they found, and return the exit status."""
    lock = threading.Lock()
    complain = complain or (lambda text: print(f"prescaler.trim: {text}", file=sys.stderr))

    def said(text):
        with lock:
            say(text)

    with concurrent.futures.ThreadPoolExecutor(len(SEARCHES)) as pool:
        outcomes = list(pool.map(lambda job: run_search(*job, trial, said), enumerate(SEARCHES)))

    problems = [outcome.problem for outcome in outcomes if outcome.problem]
    recorded = {code for outcome in outcomes for code in outcome.recorded}
    if len(recorded) == 1:
        recorded_code = recorded.pop()
        say(f"recorded_code = {recorded_code}")
    else:
        recorded_code = None
        problems.append("no trial read the recorded code" if not recorded else
                        f"the trials read different recorded codes {sorted(recorded)}")

    bounds = {}
    for outcome in outcomes:
        if outcome.bound is not None:
            bounds[outcome.search.figure] = outcome.bound
            say(f"{outcome.search.figure} = {outcome.bound}")
    high = [bounds.get(search.figure) for search in SEARCHES if search.low_codes_hold]
    code_high = None if None in high else min(high)
    if code_high is not None:
        say(f"code_high = {code_high}")
    pins = [pin for outcome in outcomes for pin in outcome.pin_mv]
    if pins:
        say(f"vpin_mv = {min(pins):.4g}")

    if not problems and bounds["code_low"] > code_high:
        problems.append(f"the search's codes crossed: /4 holds at 3.25 GHz from code "
                        f"{bounds['code_low']} up, but 2.75 GHz holds only up to code {code_high}")
    if problems:
        for problem in problems:
            complain(problem)
        return 1

    code = middle_code(bounds["code_low"], code_high)
    say(f"code = {code}")
    say(f"code_error = {abs(recorded_code - code)}")
    return 0


def main():
    def bench(header, netlist, folder, vdd):
        return search_codes(simulated_trial(folder, header, netlist, vdd))

    return spice.command_bench("prescaler.trim", bench)


if __name__ == "__main__":
    sys.exit(main())
