"""Lock edges of one modulus at 300 mV, by fixed-frequency trials outward from the band.

Run by signoff as a command bench: `python3 -m prescaler.edges --ratio 4`.
"""

import concurrent.futures
import math
import os
import sys
import threading
from dataclasses import dataclass

import numpy as np

from prescaler import measure, spice
from prescaler.measure import HALF_CYCLE, RUN_LENGTH, MeasureError, WaveformError

NS = 1e-9
MHZ = 1e6
ENABLE = 2 * NS
LOCK_ALLOWED = 20 * NS
JUDGE_FROM = ENABLE + LOCK_ALLOWED
PERIODS = RUN_LENGTH + 4
AMPLITUDE = 0.3
SAVED = ("emf", "pin_in", "out")

STEP = 20 * MHZ
BOUND_STEPS = 10
# inward steps of 20, 40, 80 and 160 MHz reach the band's middle, 3.0 GHz, from either start
INWARD_STEPS = (1, 2, 4, 8)
TRIALS_PER_SEARCH = 8

LOWEST = 0.3e9
HIGHEST = 7e9
BRACKET_TRIALS = 16


class NoEdge(MeasureError):
    pass


@dataclass
class Verdict:
    holds: bool
    reason: str
    pin_mv: float
    simulated_ns: float
    first_bad: int = None
    side: str = None


@dataclass(frozen=True)
class Search:
    name: str
    start_hz: float
    outward: int
    figure: str


SEARCHES = (
    Search("low", 2.7e9, -1, "f_low_mhz"),
    Search("high", 3.3e9, +1, "f_high_mhz"),
)


@dataclass
class Edge:
    holding_hz: float
    failing_hz: float
    trials: list

    @property
    def bound(self):
        """True when the search stopped at its bound, so the edge lies at least that far out."""
        return self.failing_hz is None

    @property
    def middle_hz(self):
        """The middle of the bracket; a search that stopped at its bound has none."""
        if self.bound:
            raise MeasureError(f"no bracket: the edge lies beyond {self.holding_hz / MHZ:.0f} MHz")
        return 0.5 * (self.holding_hz + self.failing_hz)


# Trial timing

def judge_end(frequency_hz, ratio):
    return JUDGE_FROM + PERIODS * ratio / frequency_hz


def stop_time(frequency_hz, ratio):
    # two input cycles past the window, so an input edge closes it
    return spice.off_lattice(judge_end(frequency_hz, ratio) + 2 / frequency_hz)


def checkpoints(frequency_hz, ratio):
    """Times at which a running trial is judged so far: one output period apart, the first
    once the first edge after the lock allowance is overdue."""
    period = ratio / frequency_hz
    stop = stop_time(frequency_hz, ratio)
    times = JUDGE_FROM + period * np.arange(1, PERIODS + 1) + 2 / frequency_hz
    return [float(t) for t in times if t < stop - period / 2]


# Trial deck

TRIAL = """Lock-edge trial {name}, /{ratio} at {mhz:.1f} MHz
{stimulus}
* Time in ns for the stop conditions of the run: a condition on time itself would put a
* breakpoint at each stop and change the steps.
Btick tick 0 V=time*1e9

.save {saves}
.tran 20p {stop:.2f}n
.end
"""


def deck(name, header, netlist, frequency_hz, ratio, amplitude=AMPLITUDE):
    return TRIAL.format(
        name=name, ratio=ratio, mhz=frequency_hz / MHZ,
        stimulus=spice.stimulus(header, netlist, f"{frequency_hz:.10g}", f"{amplitude:g}", ratio,
                                ENABLE),
        stop=stop_time(frequency_hz, ratio) / NS, saves=" ".join(f"v({node})" for node in SAVED))


# Judging a trial

def first_bad(counts, ratio, start_count, end_count):
    """The earliest bad period of a failed trial as (number, side, words), or None.

    counts are the cycle counts of the output edges from the end of the lock allowance.
    Period 1 ends at the second of them, and period 0 is the wait for the first.
    """
    if counts.size == 0 or counts[0] - start_count >= ratio + HALF_CYCLE:
        return 0, "long", f"no output edge within {ratio + 0.5:g} input cycles of the lock allowance"

    found = []
    lengths = np.diff(counts)
    off = np.flatnonzero(np.abs(lengths - ratio) >= HALF_CYCLE)
    if off.size:
        number = int(off[0]) + 1
        length = lengths[off[0]]
        side = "long" if length > ratio else "short"
        found.append((counts[number], number, side, f"period {number} is {length:.2f} cycles"))
    if end_count - counts[-1] >= ratio + HALF_CYCLE:
        number = counts.size
        found.append((counts[-1] + ratio + HALF_CYCLE, number, "long",
                      f"period {number} is longer than {end_count - counts[-1]:.2f} cycles"))
    for index in range(RUN_LENGTH, counts.size):
        run = counts[index] - counts[index - RUN_LENGTH] - RUN_LENGTH * ratio
        if abs(run) >= HALF_CYCLE:
            found.append((counts[index], index, "long" if run > 0 else "short",
                          f"periods {index - RUN_LENGTH + 1} to {index} take "
                          f"{RUN_LENGTH * ratio + run:.2f} cycles"))
            break
    walk = counts - counts[0] - ratio * np.arange(counts.size)
    beyond = np.flatnonzero(np.abs(walk) > ratio / 4)
    if beyond.size:
        index = int(beyond[0])
        found.append((counts[index], index, "long" if walk[index] > 0 else "short",
                      f"the phase walks {walk[index]:+.2f} cycles by period {index}"))
    if not found:
        return None
    _, number, side, words = min(found, key=lambda item: item[0])
    return number, side, words


def judge(path, frequency_hz, ratio, vdd, complete=True):
    """Verdict on a trial's waveform file.

    A complete trial is judged over its whole window by measure.locked. A partial one (a run
    paused at a checkpoint) is judged up to its last input edge and gives a failing Verdict
    once measure shows a pulse error there, else None. A pulse error in part of the window
    is one in the whole window too, so a trial that stops early has the verdict that it
    would have had at its full length.
    """
    wave = measure.read_wave(path)
    for node in SAVED:
        if node not in wave:
            raise WaveformError(f"{path}: no column v({node})")
    t = wave["time"]
    end = judge_end(frequency_hz, ratio)
    if t[0] > 0 or t[-1] < (end if complete else JUDGE_FROM):
        raise WaveformError(f"{path}: covers {t[0] / NS:g} to {t[-1] / NS:g} ns, not the "
                            f"judged window from {JUDGE_FROM / NS:g} ns")

    in_edges = measure.input_edges(t, wave["emf"])
    out_edges = measure.output_edges(t, wave["out"], vdd)
    if not complete:
        end = in_edges[-1]
    if end <= JUDGE_FROM:
        return None
    start_count, end_count = measure.cycle_counts(in_edges, [JUDGE_FROM, end])
    inside = out_edges[(out_edges >= JUDGE_FROM) & (out_edges <= end)]
    counts = measure.cycle_counts(in_edges, inside)

    if complete:
        holds = measure.locked(in_edges, out_edges, ratio, JUDGE_FROM, end)
    elif counts.size == 0 or counts[0] - start_count >= ratio + HALF_CYCLE:
        if end_count - start_count < ratio + HALF_CYCLE:
            return None
        holds = False
    else:
        periods = int(math.floor((end_count - counts[0] - 0.5) / ratio))
        if periods < 1:
            return None
        holds = measure.pulse_errors(in_edges, out_edges, ratio, JUDGE_FROM, periods) == 0
        if holds:
            return None

    pin = measure.sine_amplitude(t, wave["pin_in"], in_edges, JUDGE_FROM, end)
    verdict = Verdict(holds, "holds", 1e3 * pin, float(t[-1]) / NS)
    if not holds:
        bad = first_bad(counts, ratio, start_count, end_count)
        if bad is None:
            verdict.reason = "pulse errors, no single bad period"
        else:
            verdict.first_bad, verdict.side, words = bad
            verdict.reason = f"fails, {words}, {verdict.side}"
    return verdict


# Simulated trials

def run_trial(folder, name, text, frequency_hz, ratio, vdd):
    """Simulate one trial deck, judging it at every checkpoint and stopping at its first bad
    period. ngspice runs in pipe mode, paused by a stop condition on the deck's tick."""
    wave = name + ".txt"
    path = os.path.join(folder, wave)
    if os.path.exists(path):
        os.remove(path)
    write = f"wrdata {wave} " + " ".join(f"v({node})" for node in SAVED)

    pauses = checkpoints(frequency_hz, ratio)
    with spice.Session(folder, name, text) as session:
        session.do("set wr_singlescale", "set wr_vecnames")
        for number, checkpoint in enumerate(pauses):
            session.do("delete all", f"stop when v(tick) > {checkpoint / NS:.4f}",
                       "resume" if number else "run", write)
            # the stop condition is written to 0.1 ps
            reached = measure.read_wave(path)["time"][-1]
            if reached < checkpoint - 1e-12:
                raise MeasureError(f"{name}: ngspice stopped at {reached / NS:.3f} ns, before "
                                   f"{checkpoint / NS:.3f} ns, see {name}.log")
            verdict = judge(path, frequency_hz, ratio, vdd, complete=False)
            if verdict is not None:
                return verdict
        session.do("delete all", "resume" if pauses else "run", write)
    return judge(path, frequency_hz, ratio, vdd)


def simulated_trial(folder, header, netlist, vdd, amplitude=AMPLITUDE):
    """trial(frequency_hz, ratio) -> Verdict, each trial simulated in folder with a pin
    amplitude of amplitude volts."""
    names = set()
    lock = threading.Lock()

    def trial(frequency_hz, ratio):
        name = f"div{ratio}_{frequency_hz / 1e3:.0f}khz"
        with lock:
            base, copy = name, 1
            while name in names:
                copy += 1
                name = f"{base}_{copy}"
            names.add(name)
        text = deck(name, header, netlist, frequency_hz, ratio, amplitude)
        return run_trial(folder, name, text, frequency_hz, ratio, vdd)

    return trial


# Searches

def bisect(holds, holding, failing):
    """Close a bracket of grid steps to neighbours: (last holding, first failing)."""
    while abs(failing - holding) > 1:
        middle = (holding + failing) // 2
        if holds(middle):
            holding = middle
        else:
            failing = middle
    return holding, failing


def counted(trial, ratio, frequency, limit, made):
    """holds(steps) for a search on a grid, keeping every trial in made."""
    def holds(steps):
        if len(made) == limit:
            raise MeasureError(f"no edge within {limit} trials")
        frequency_hz = frequency(steps)
        verdict = trial(frequency_hz, ratio)
        made.append((frequency_hz, verdict))
        return bool(verdict.holds)
    return holds


def search_edge(trial, ratio, start_hz, outward, step_hz=STEP, bound_steps=BOUND_STEPS,
                inward_steps=INWARD_STEPS, trials=TRIALS_PER_SEARCH):
    """One lock edge on a grid of step_hz from start_hz, outward = -1 for the low edge and
    +1 for the high one.

    When the start holds, the next trial is at the bound, bound_steps out, and the search
    stops there if that holds too (a bound, failing_hz None). Otherwise, and when the start
    fails and trials walk inward by inward_steps until one holds, the bracket is bisected
    to one step. The lock range is assumed to be one interval.
    """
    made = []
    frequency = lambda steps: start_hz + outward * steps * step_hz  # noqa: E731
    holds = counted(trial, ratio, frequency, trials, made)

    if holds(0):
        if holds(bound_steps):
            return Edge(frequency(bound_steps), None, made)
        holding, failing = bisect(holds, 0, bound_steps)
    else:
        failing = reached = 0
        for size in inward_steps:
            reached -= size
            if holds(reached):
                break
            failing = reached
        else:
            raise NoEdge(f"fails at every trial from {start_hz / MHZ:.0f} to "
                         f"{frequency(reached) / MHZ:.0f} MHz")
        holding, failing = bisect(holds, reached, failing)
    return Edge(frequency(holding), frequency(failing), made)


def bracket_edge(trial, predicted_hz, side, resolution_hz=10e6, *, ratio, lowest_hz=LOWEST,
                 highest_hz=HIGHEST, widening=4, trials=BRACKET_TRIALS):
    """A lock edge to resolution_hz near a prediction, as ((last holding Hz, first failing
    Hz), trials), trials being (frequency, Verdict) in the order made.

    side is the side of the edge on which trials hold: "low" for a high edge, "high" for a
    low one. The first trials lie one resolution either side of the prediction, and while
    they do not bracket the edge the step out from the last trial grows by widening each
    time. Trials stay within lowest_hz and highest_hz.
    """
    if side not in ("low", "high"):
        raise MeasureError(f"side must be 'low' or 'high', got {side!r}")
    if not lowest_hz <= predicted_hz <= highest_hz:
        raise MeasureError(f"prediction {predicted_hz / MHZ:.0f} MHz is outside "
                           f"{lowest_hz / MHZ:.0f} to {highest_hz / MHZ:.0f} MHz")

    # grid steps count toward the failing side
    toward = +1 if side == "low" else -1
    frequency = lambda steps: predicted_hz + toward * steps * resolution_hz  # noqa: E731
    ends = sorted(round(toward * (limit - predicted_hz) / resolution_hz, 6)
                  for limit in (lowest_hz, highest_hz))
    first, last = math.ceil(ends[0]), math.floor(ends[1])
    made = []
    holds = counted(trial, ratio, frequency, trials, made)

    holding = max(-1, first)
    size = 2
    if holds(holding):
        while True:
            step = min(holding + size, last)
            if step == holding:
                raise NoEdge(f"holds out to {frequency(step) / MHZ:.0f} MHz, the end of the span")
            if not holds(step):
                failing = step
                break
            holding, size = step, size * widening
    else:
        failing = holding
        while True:
            step = max(failing - size, first)
            if step == failing:
                raise NoEdge(f"fails out to {frequency(step) / MHZ:.0f} MHz, the end of the span")
            if holds(step):
                holding = step
                break
            failing, size = step, size * widening

    holding, failing = bisect(holds, holding, failing)
    return (frequency(holding), frequency(failing)), made


# The bench

def describe(frequency_hz, ratio, verdict):
    return (f"/{ratio} at {frequency_hz / MHZ:.0f} MHz: {verdict.reason}, "
            f"{verdict.pin_mv:.1f} mV at the pin, {verdict.simulated_ns:.1f} ns")


def find_edges(trial, ratio, say=print, complain=None):
    """Run the low and high searches side by side, print their figures and return the exit
    status."""
    lock = threading.Lock()
    complain = complain or (lambda text: print(f"prescaler.edges: {text}", file=sys.stderr))
    verdicts = []

    def run(search):
        def printed(frequency_hz, ratio):
            verdict = trial(frequency_hz, ratio)
            with lock:
                verdicts.append(verdict)
                say(f"{search.name} edge trial: {describe(frequency_hz, ratio, verdict)}")
            return verdict
        try:
            return search_edge(printed, ratio, search.start_hz, search.outward), None
        except MeasureError as error:
            return None, f"{search.name} edge of /{ratio}: {error}"

    with concurrent.futures.ThreadPoolExecutor(len(SEARCHES)) as pool:
        outcomes = list(pool.map(run, SEARCHES))

    edges, problems = {}, []
    for search, (edge, problem) in zip(SEARCHES, outcomes):
        if problem:
            problems.append(problem)
        else:
            edges[search.name] = edge
            say(f"{search.figure} = {edge.holding_hz / MHZ:.6g}")

    if len(edges) == len(SEARCHES):
        margin = min(search.outward * (edges[search.name].holding_hz - search.start_hz)
                     for search in SEARCHES)
        say(f"wide_margin_mhz = {margin / MHZ:.6g}")
    if verdicts:
        say(f"vpin_mv = {min(verdict.pin_mv for verdict in verdicts):.4g}")

    for search in SEARCHES:
        edge = edges.get(search.name)
        if edge is not None and edge.bound:
            say(f"{search.figure} is a bound: /{ratio} still holds {BOUND_STEPS * STEP / MHZ:.0f} MHz "
                f"{'below' if search.outward < 0 else 'above'} {search.start_hz / MHZ:.0f} MHz, "
                f"where the search stops")
    if len(edges) == len(SEARCHES) and all(edge.bound for edge in edges.values()):
        say("wide_margin_mhz is a bound: the lock range reaches at least that far beyond "
            "2.7 to 3.3 GHz")

    say(f"{len(verdicts)} trials, {sum(verdict.simulated_ns for verdict in verdicts):.1f} ns "
        f"simulated")

    for problem in problems:
        complain(problem)
    return 1 if problems else 0


def main(argv=None):
    ratio = spice.ratio_option("prescaler.edges", argv)

    def bench(header, netlist, folder, vdd):
        return find_edges(simulated_trial(folder, header, netlist, vdd), ratio)

    return spice.command_bench("prescaler.edges", bench)


if __name__ == "__main__":
    sys.exit(main())
