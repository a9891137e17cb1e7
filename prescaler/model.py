"""Lock-range model of the prescaler, and the model bench that holds it against the circuit.

Run by signoff as a command bench at tt: `python3 -m prescaler.model`.
"""

import argparse
import concurrent.futures
import math
import sys
import threading
from dataclasses import dataclass

import numpy as np

from prescaler import edges, measure, spice
from prescaler.measure import MeasureError

NS = 1e-9
PS = 1e-12
MHZ = 1e6

AMPLITUDE = edges.AMPLITUDE
# The chain's /4 low edge lies near 0.28 GHz at tt (284 MHz, model bench of the CI run of
# 3ede972), below the 0.3 GHz of the edge benches' span, so the model's searches and the
# circuit's brackets reach down to 0.2 GHz.
LOWEST = 0.2e9
HIGHEST = edges.HIGHEST
BAND_MIDDLE = 3.0e9
RESOLUTION = 10 * MHZ
# bisection in log f from 0.2 to 3 GHz, or from 3 to 7 GHz, to 10 MHz at the edge, about 9
# trials, then the confirmations, and a second bisection where one fails
MODEL_TRIALS = 24
# Below its low edge the chain holds again in islands of 10 to 30 MHz (at tt, /5, fixed-frequency
# chain runs on the extracted core: holds at 440 and 450 MHz, fails at 459 and 470, holds from
# 480 up, design failures), so a bisection can end inside one. An
# edge stands once the chain holds 20, 40 and 60 MHz further toward the band, which spans the
# specification's 50 MHz of model agreement.
CONFIRM_STEPS = (2, 4, 6)

# the window the trim search holds at the recorded code: 2.75 GHz both moduli, 3.25 GHz /4
WINDOW = (2.75e9, 3.25e9)


# Adler's lock range

def adler_half_range(f0_hz, q, injection_ratio):
    """Half the lock range of an oscillator at f0_hz with quality factor q under a weak
    injection, injection_ratio = I_inj / I_osc (Adler): f0 K / (2 Q)."""
    if f0_hz <= 0 or q <= 0:
        raise MeasureError(f"Adler's relation needs f0 and Q above zero, got {f0_hz:g} and {q:g}")
    if not 0 <= injection_ratio < 1:
        raise MeasureError(f"Adler's relation holds for a weak injection, got I_inj/I_osc = "
                           f"{injection_ratio:g}")
    return f0_hz * injection_ratio / (2 * q)


def adler_lock_range(f0_hz, q, injection_ratio, ratio=1):
    """Input frequencies over which a divider by ratio built on that oscillator locks."""
    half = adler_half_range(f0_hz, q, injection_ratio)
    return ratio * (f0_hz - half), ratio * (f0_hz + half)


# The gated lock range
#
# A pulse can only hold a fall back, so the pull is one-sided and each edge has its own term.
# The gated chain (the drawn core, biased by the DAC at the recorded code and driven through
# the buffer's INJ driver by the pulse former's output at f_in) keeps /N between two input
# periods:
#   f_high,N = 1 / T_min,N   its fastest cycle, in /4 the long interval against the pulse width,
#                            in /5 the pulse former's last full pulse
#   f_low,N  = 1 / W_N       the longest wait an armed stage survives before the leak and the
#                            charge it shares at arming flip its successor
# and outside them the ring runs at its own gated rate.

@dataclass(frozen=True)
class Side:
    name: str
    ratio: int
    figure: str

    @property
    def low(self):
        return self.name == "low"

    @property
    def far_hz(self):
        """The end of the search span away from the band, where the chain is expected to fail."""
        return LOWEST if self.low else HIGHEST

    @property
    def holds_side(self):
        """The side of the edge on which trials hold, as edges.bracket_edge names it."""
        return "high" if self.low else "low"


SIDES = (
    Side("low", 4, "f_low4_mhz"),
    Side("high", 4, "f_high4_mhz"),
    Side("low", 5, "f_low5_mhz"),
    Side("high", 5, "f_high5_mhz"),
)


def counted(holds, made, trials, complaint):
    """holds(frequency_hz), with each trial appended to made as (Hz, holds), and complaint
    raised once made holds trials of them."""
    def tried(frequency_hz):
        if len(made) >= trials:
            raise MeasureError(complaint)
        verdict = bool(holds(frequency_hz))
        made.append((frequency_hz, verdict))
        return verdict

    return tried


def bisect_edge(holds, holding_hz, failing_hz, resolution_hz=RESOLUTION, trials=MODEL_TRIALS,
                check_ends=True, made=None):
    """The edge between a holding and a failing frequency, bisected in log f until the two lie
    within resolution_hz. The ends are assumed, and checked by a trial at the end of the
    search only if no trial inside held or failed. Returns an edges.Edge; trials are (Hz,
    holds), appended to made when it is given, and trials counts them all."""
    made = [] if made is None else made
    tried = counted(holds, made, trials, f"no edge within {trials} trials")

    holding, failing = holding_hz, failing_hz
    while abs(holding - failing) > resolution_hz:
        middle = math.sqrt(holding * failing)
        if tried(middle):
            holding = middle
        else:
            failing = middle
    if check_ends:
        if holding == holding_hz and not tried(holding_hz):
            raise NoHold(f"fails at every trial from {failing_hz / MHZ:.0f} to "
                         f"{holding_hz / MHZ:.0f} MHz")
        if failing == failing_hz and tried(failing_hz):
            raise NoEdge(f"holds at {failing_hz / MHZ:.0f} MHz, the end of the span")
    return edges.Edge(holding, failing, made)


class NoEdge(MeasureError):
    pass


class NoHold(MeasureError):
    pass


def model_edge(chain_holds, side, resolution_hz=RESOLUTION, trials=MODEL_TRIALS,
               confirm_steps=CONFIRM_STEPS):
    """One edge of the gated chain's lock range, between the band's middle and the span's end:
    bisected, then confirmed by trials confirm_steps resolutions further toward the band. Where
    one fails, the edge is bisected again between it and the nearest holding trial beyond it."""
    made = []
    toward_band = +1 if side.low else -1

    def holds(frequency_hz):
        return chain_holds(frequency_hz, side.ratio)

    confirmed = counted(holds, made, trials, f"no confirmed edge within {trials} trials")

    holding, failing, first = BAND_MIDDLE, side.far_hz, True
    while True:
        edge = bisect_edge(holds, holding, failing, resolution_hz, trials, check_ends=first,
                           made=made)
        first = False
        failed = None
        for steps in confirm_steps:
            frequency_hz = edge.holding_hz + toward_band * steps * resolution_hz
            if toward_band * (frequency_hz - BAND_MIDDLE) >= 0:
                break
            if not confirmed(frequency_hz):
                failed = frequency_hz
                break
        if failed is None:
            return edges.Edge(edge.holding_hz, edge.failing_hz, made)
        beyond = [tried for tried, verdict in made
                  if verdict and toward_band * (tried - failed) > 0]
        holding = min(beyond + [BAND_MIDDLE], key=lambda tried: abs(tried - failed))
        failing = failed


def window_margin(model_edges, window=WINDOW):
    """How far the model's lock range reaches beyond the window, the least over both moduli
    and both ends, in Hz: negative when an edge lies inside it."""
    margins = []
    for side, frequency_hz in model_edges.items():
        margins.append(window[0] - frequency_hz if side.low else frequency_hz - window[1])
    return min(margins)


# Block runs

OPTIONS = ".options method=trap reltol=3e-4"

SUPPLIES = """.include {header}
.include {netlist}
.include bench/trim.spice
{options}
Vdd vdd 0 {{vdd}}
Iref iref 0 10u
Vtrim2 trim2 0 {{trim2 * vdd}}
Vtrim1 trim1 0 {{trim1 * vdd}}
Vtrim0 trim0 0 {{trim0 * vdd}}
Ven en 0 pwl(0 0 {enable:g}n 0 {enable_end:g}n {{vdd}})
Vmc mc 0 {mc}
Xdac iref en trim2 trim1 trim0 pbias nbias ibuf vdd 0 trimdac
XCWPBIAS pbias 0 cparasitic c=6f
XCWNBIAS nbias 0 cparasitic c=6f"""

PULSE_FORMER = """Pulse former at {mhz:.1f} MHz and {amp_mv:g} mV, INJ loaded by the core at rest, /{ratio}
{supplies}
.param fin={frequency:.10g} amp={amplitude:g}
.include bench/source_gain.spice

Vsrc emf 0 sin(0 {{source_gain * amp}} {{fin}} 0)
Rsource emf pin_in 50
Xbuf pin_in inj en ibuf vdd 0 inbuf
Xcore inj mc 0 pbias nbias tap vdd 0 core
XCWINJ inj 0 cparasitic c=3f
XCWTAP tap 0 cparasitic c=2f

.save v(inj) v(emf) v(xbuf.pulse_2)
.tran 20p {stop:.2f}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(inj) v(emf) v(xbuf.pulse_2)
quit
.endc
.end
"""

CHAIN = """Gated chain, /{ratio}, driven by the pulse former at {mhz:.1f} MHz through the INJ driver
{supplies}
* the buffer's mirror diode, the load of the DAC's buffer leg
XMD ibuf ibuf 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* One cycle of the INJ driver's input from the pulse former run, repeated. The driver itself
* is kept, so INJ has its own source impedance when a stage arms in a pulse's tail.
Bdrive pulse_2 0 V = time < {start:.5f}n ? {rest:.5f} : pwl(time - {start:.5f}n - {period:.8f}n * floor((time - {start:.5f}n) / {period:.8f}n), {points})
XMIN inj pulse_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMIP inj pulse_2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XCWINJ inj 0 cparasitic c=3f
Xcore inj mc en pbias nbias tap vdd 0 core
XCWTAP tap 0 cparasitic c=2f
Xout tap out en vdd 0 outbuf

* A sine that rises through zero where each replayed cycle starts marks the input cycles for
* the trials' judge, as the circuit's source does. Nothing else is connected to it.
Vcycles emf 0 sin(0 {{amp}} {{fin}} {start:.5f}n)
Rcycles emf pin_in 1
.param fin={frequency:.10g} amp={amplitude:g}
Btick tick 0 V=time*1e9

.save v(emf) v(pin_in) v(out)
.tran 20p {stop:.2f}n
.end
"""

PLAIN = """Plain ring: INJ held high, /4, no input
{supplies}
XMD ibuf ibuf 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vinj inj 0 {{vdd}}
Xcore inj mc en pbias nbias tap vdd 0 core
XCWTAP tap 0 cparasitic c=2f
Xout tap out en vdd 0 outbuf

.save v(tap)
.tran 20p {stop:.2f}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(tap)
quit
.endc
.end
"""

ENABLE = 2 * NS
# The buffer's pulse width drifts by 2 ps over 30 ns as its input coupling settles, so the
# cycle replayed is taken after 32 ns.
SETTLE = 32 * NS
# off the 20 ps step lattice, since the cycles' sine starts with a corner there
PULSE_START = 2.51 * NS
PLAIN_STOP = 22 * NS
PLAIN_FROM = 12 * NS
# a point of the replayed cycle is dropped where INJ moves less than this from the last kept
FLAT = 2e-3


def supplies(header, netlist, ratio):
    return SUPPLIES.format(header=header, netlist=netlist, options=OPTIONS,
                           enable=(ENABLE + spice.LATTICE_OFFSET) / NS,
                           enable_end=(ENABLE + 5 * spice.LATTICE_OFFSET) / NS,
                           mc="{vdd}" if ratio == 5 else "0")


def pulse_former_deck(header, netlist, frequency_hz, ratio, wave, amplitude=AMPLITUDE):
    stop = spice.off_lattice(SETTLE + 3 / frequency_hz)
    return PULSE_FORMER.format(mhz=frequency_hz / MHZ, amp_mv=1e3 * amplitude, ratio=ratio,
                               supplies=supplies(header, netlist, ratio), frequency=frequency_hz,
                               amplitude=amplitude, stop=stop / NS, wave=wave)


def chain_deck(header, netlist, frequency_hz, ratio, drive, amplitude=AMPLITUDE):
    """A deck for edges.run_trial; drive is one cycle of the INJ driver's input, as last_cycle
    gives it."""
    times, volts = drive
    points = ", ".join(f"{1e12 * t:.4f}p, {v:.5f}" for t, v in zip(times, volts))
    return CHAIN.format(ratio=ratio, mhz=frequency_hz / MHZ, supplies=supplies(header, netlist, ratio),
                        start=PULSE_START / NS, rest=volts[0], period=1 / frequency_hz / NS,
                        points=points, frequency=frequency_hz, amplitude=amplitude,
                        stop=edges.stop_time(frequency_hz, ratio) / NS)


def plain_deck(header, netlist, wave):
    return PLAIN.format(supplies=supplies(header, netlist, 4),
                        stop=spice.off_lattice(PLAIN_STOP) / NS, wave=wave)


def last_cycle(wave, frequency_hz, node="inj"):
    """The last whole input cycle of node in a pulse former run, from a rising crossing of the
    source, as (times from that crossing, volts), with its flat stretches thinned."""
    t = wave["time"]
    period = 1 / frequency_hz
    rising = measure.input_edges(t, wave["emf"])
    whole = rising[(rising >= SETTLE - period) & (rising + period <= t[-1])]
    if whole.size == 0:
        raise MeasureError(f"pulse former at {frequency_hz / MHZ:.1f} MHz: no whole input cycle "
                           f"after {(SETTLE - period) / NS:.2f} ns")
    start = whole[-1]
    inside = (t > start) & (t < start + period)
    times = np.concatenate(([start], t[inside], [start + period]))
    volts = np.interp(times, t, wave[node])
    keep = [0]
    for index in range(1, times.size - 1):
        if abs(volts[index] - volts[keep[-1]]) > FLAT or abs(volts[index + 1] - volts[index]) > FLAT:
            keep.append(index)
    keep.append(times.size - 1)
    times = times[keep] - start
    volts = volts[keep]
    # the repeated cycle must close on itself
    volts[-1] = volts[0]
    return times, volts


def pulse_width(cycle, vdd):
    """INJ's time above half the supply within a cycle, in seconds, and its peak."""
    times, volts = cycle
    grid = np.linspace(times[0], times[-1], 4001)
    above = np.interp(grid, times, volts) > vdd / 2
    return float(above.mean() * (times[-1] - times[0])), float(volts.max())


@dataclass
class PlainRing:
    frequency_hz: float

    @property
    def stage_s(self):
        """A stage's rise and fall together: a period holds five of each."""
        return 1 / self.frequency_hz / 5


class Blocks:
    """The model's block runs at one corner, each a deck in folder."""

    def __init__(self, folder, header, netlist, vdd, amplitude=AMPLITUDE):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.amplitude = amplitude
        self.lock = threading.Lock()
        self.cycles = {}

    def simulate(self, name, text):
        wave = name + ".txt"
        spice.run(self.folder, name, text)
        return measure.read_wave(f"{self.folder}/{wave}")

    def pulse_former(self, frequency_hz, ratio):
        """The last cycles of INJ and of its driver's input, from the pulse former at
        frequency_hz loaded by the core set for ratio."""
        key = (round(frequency_hz), ratio)
        with self.lock:
            if key in self.cycles:
                return self.cycles[key]
        name = f"pulse_div{ratio}_{frequency_hz / 1e3:.0f}khz_{1e3 * self.amplitude:.0f}mv"
        text = pulse_former_deck(self.header, self.netlist, frequency_hz, ratio, name + ".txt",
                                 self.amplitude)
        wave = self.simulate(name, text)
        cycles = last_cycle(wave, frequency_hz), last_cycle(wave, frequency_hz, "xbuf.pulse_2")
        with self.lock:
            self.cycles[key] = cycles
        return cycles

    def chain_holds(self, frequency_hz, ratio):
        inj, drive = self.pulse_former(frequency_hz, ratio)
        if inj[1].max() < self.vdd / 2:
            return False
        name = f"chain_div{ratio}_{frequency_hz / 1e3:.0f}khz_{1e3 * self.amplitude:.0f}mv"
        text = chain_deck(self.header, self.netlist, frequency_hz, ratio, drive, self.amplitude)
        # judged as the circuit's trials are, stopping at the first bad period
        verdict = edges.run_trial(self.folder, name, text, frequency_hz, ratio, self.vdd)
        return verdict.holds

    def plain_ring(self):
        wave = self.simulate("plain_ring", plain_deck(self.header, self.netlist, "plain_ring.txt"))
        t = wave["time"]
        falls = measure.crossings(t, wave["tap"], self.vdd / 2, 0.05 * self.vdd, "fall")
        falls = falls[falls > PLAIN_FROM]
        if falls.size < 3:
            raise MeasureError(f"plain ring: {max(falls.size - 1, 0)} TAP periods after "
                               f"{PLAIN_FROM / NS:g} ns, two or more expected")
        return PlainRing(1 / float(np.mean(np.diff(falls))))


# The bench

def describe_model(side, edge):
    return (f"model /{side.ratio} {side.name} edge: gated chain holds at "
            f"{edge.holding_hz / MHZ:.0f} MHz, fails at {edge.failing_hz / MHZ:.0f} MHz "
            f"({len(edge.trials)} block trials)")


def circuit_edge(side, predicted_hz, trial, say):
    """The circuit's edge, bracketed from a prediction: ((holding, failing), trials)."""
    predicted = min(max(predicted_hz, LOWEST), HIGHEST)

    def printed(frequency_hz, ratio):
        verdict = trial(frequency_hz, ratio)
        say(f"circuit {side.name} edge trial: {edges.describe(frequency_hz, ratio, verdict)}")
        return verdict

    return edges.bracket_edge(printed, predicted, side.holds_side, RESOLUTION, ratio=side.ratio,
                              lowest_hz=LOWEST)


def compare(model_edges, circuit_edges):
    """Each edge both ways, in MHz, and the worst difference."""
    rows = []
    for side in SIDES:
        model = model_edges[side].middle_hz
        circuit = 0.5 * sum(circuit_edges[side])
        rows.append((side, model, circuit, model - circuit))
    return rows, max(abs(row[3]) for row in rows)


def bench(blocks, trial, say=print, complain=None):
    complain = complain or (lambda text: print(f"prescaler.model: {text}", file=sys.stderr))
    lock = threading.Lock()

    def said(text):
        with lock:
            say(text)

    ring = blocks.plain_ring()
    say(f"f_free_mhz = {ring.frequency_hz / MHZ:.6g}")
    say(f"plain ring (INJ held high, /4): {ring.frequency_hz / MHZ:.0f} MHz, a stage's rise and "
        f"fall {ring.stage_s / PS:.1f} ps")
    inj, _ = blocks.pulse_former(BAND_MIDDLE, 4)
    width, peak = pulse_width(inj, blocks.vdd)
    say(f"tau_ps = {width / PS:.5g}")
    say(f"pulse former at {BAND_MIDDLE / MHZ:.0f} MHz: INJ above half the supply for "
        f"{width / PS:.1f} ps, peak {peak:.3f} V")

    def one(side):
        """(model Edge, circuit bracket and trials, problem) of one side."""
        try:
            edge = model_edge(blocks.chain_holds, side)
        except MeasureError as error:
            return None, None, f"model /{side.ratio} {side.name} edge: {error}"
        said(describe_model(side, edge))
        try:
            return edge, circuit_edge(side, edge.middle_hz, trial, said), None
        except MeasureError as error:
            return edge, None, f"circuit /{side.ratio} {side.name} edge: {error}"

    with concurrent.futures.ThreadPoolExecutor(len(SIDES)) as pool:
        outcomes = dict(zip(SIDES, pool.map(one, SIDES)))

    problems = [problem for _, _, problem in outcomes.values() if problem]
    model_edges = {side: edge for side, (edge, _, _) in outcomes.items() if edge}
    for side in SIDES:
        if side in model_edges:
            say(f"model_{side.figure} = {model_edges[side].middle_hz / MHZ:.6g}")
    if len(model_edges) == len(SIDES):
        margin = window_margin({side: edge.middle_hz for side, edge in model_edges.items()})
        say(f"window_margin_mhz = {margin / MHZ:.6g}")

    if not problems:
        circuit_edges = {side: found[0] for side, (_, found, _) in outcomes.items()}
        for side in SIDES:
            say(f"circuit_{side.figure} = {0.5 * sum(circuit_edges[side]) / MHZ:.6g}")
        rows, worst = compare(model_edges, circuit_edges)
        for side, predicted, circuit, difference in rows:
            say(f"/{side.ratio} {side.name} edge: model {predicted / MHZ:.0f} MHz, circuit "
                f"{circuit / MHZ:.0f} MHz, difference {difference / MHZ:+.0f} MHz")
        say(f"edge_error_mhz = {worst / MHZ:.6g}")
        trials = [verdict for _, (_, made), _ in outcomes.values() for _, verdict in made]
        say(f"vpin_mv = {min(verdict.pin_mv for verdict in trials):.4g}")
        say(f"{len(trials)} circuit trials, "
            f"{sum(verdict.simulated_ns for verdict in trials):.1f} ns simulated")
    say("Each edge is the middle of a 10 MHz bracket. The model's come from block runs of the "
        "gated chain (the core, the DAC at the recorded code and the INJ driver, fed a cycle of "
        "the pulse former's output at that frequency), the circuit's from fixed-frequency "
        "trials of the whole prescaler.")

    for problem in problems:
        complain(problem)
    return 1 if problems else 0


def main(argv=None):
    argparse.ArgumentParser(prog="prescaler.model").parse_args(argv)

    def body(header, netlist, folder, vdd):
        blocks = Blocks(folder, header, netlist, vdd)
        return bench(blocks, edges.simulated_trial(folder, header, netlist, vdd))

    return spice.command_bench("prescaler.model", body)


if __name__ == "__main__":
    sys.exit(main())
