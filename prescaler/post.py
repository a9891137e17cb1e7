"""Figures of the prescaler's benches, read from the waveforms their decks write.

Run as `python3 -m prescaler.post BENCH [options]` in the bench's run folder ($SIGNOFF_DIR).
Every figure is printed as `name = value`, which is how signoff reads it.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from prescaler import measure

NS = 1e-9


def _wave(name="wave.txt"):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.read_wave(os.path.join(folder, name))


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _edges(wave, vdd):
    return (measure.input_edges(wave["time"], wave["emf"]),
            measure.output_edges(wave["time"], wave["out"], vdd))


def counted_errors(in_edges, out_edges, ratio, start, periods):
    """Pulse errors over periods * ratio input cycles from start, with the pulses missed
    before a late first edge. After a late edge the window holds the periods left, so
    that it still ends near start + periods * ratio."""
    in_edges = np.asarray(in_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if in_edges.size < 2:
        raise measure.MeasureError("fewer than two input edges")
    start = max(start, in_edges[0])
    start_count = measure.cycle_counts(in_edges, start)

    later = out_edges[(out_edges >= start) & (out_edges <= in_edges[-1])]
    if later.size:
        delay = measure.cycle_counts(in_edges, later[0]) - start_count
        missed = int(math.floor(delay / ratio)) if delay >= ratio + 0.5 else 0
        if missed < periods:
            return missed + measure.pulse_errors(in_edges, out_edges, ratio, start, periods - missed)

    # dead for the whole window
    return measure.pulse_errors(in_edges, np.array([]), ratio, start, periods)


def function(args):
    wave = _wave()
    vdd = _vdd()
    in_edges, out_edges = _edges(wave, vdd)
    total = 0
    for ratio, start in ((4, args.start4), (5, args.start5)):
        errors = counted_errors(in_edges, out_edges, ratio, start * NS, args.periods)
        _print(f"errors{ratio}", errors)
        total += errors
    _print("errors", total)


def _chirp_errors(wave, vdd, args):
    """Print the pulse errors of a chirp over its whole periods from args.start, and return
    the end of that window."""
    in_edges, out_edges = _edges(wave, vdd)
    end = min(wave["time"][-1], in_edges[-1])
    start_count, end_count = measure.cycle_counts(in_edges, [args.start * NS, end])
    periods = int(math.floor((end_count - start_count) / args.ratio)) - 2
    _print("errors", counted_errors(in_edges, out_edges, args.ratio, args.start * NS, periods))
    return end


def chirp(args):
    wave = _wave()
    vdd = _vdd()
    end = _chirp_errors(wave, vdd, args)
    duty = measure.duty_worst(wave["time"], wave["out"], vdd, args.start * NS, end)
    _print("duty_worst_pct", duty)


def draw(args):
    """The chirp's pulse errors, with INJ's and INJ5's mean width at half of VDD and their
    lowest peak over the counted window."""
    wave = _wave()
    vdd = _vdd()
    end = _chirp_errors(wave, vdd, args)
    for name in ("inj", "inj5"):
        widths, peaks = measure.pulses(wave["time"], wave[name], vdd / 2, args.start * NS, end)
        _print(f"{name}_width_ps", widths.mean() / 1e-12)
        _print(f"{name}_peak_v", peaks.min())


def _settle(t, v, final, tolerance, t_from, t_to):
    """Time after t_from from which v stays within tolerance of final up to t_to."""
    inside = (t >= t_from) & (t <= t_to)
    t, v = t[inside], v[inside]
    outside = np.abs(v - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        raise measure.MeasureError("never settles inside the window")
    return t[last + 1] - t_from


def _window_mean(t, v, span, step=10e-12):
    """Mean of v over the span before each point of a uniform grid, from the exact
    integral of the piecewise-linear waveform."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    grid = np.arange(t[0] + span, t[-1], step)
    mean = (np.interp(grid, t, integral) - np.interp(grid - span, t, integral)) / span
    return grid, mean


def lock(args):
    wave = _wave()
    vdd = _vdd()
    t = wave["time"]
    in_edges, out_edges = _edges(wave, vdd)
    worst = 0.0
    unlocked = 0
    unsettled = 0
    settle = {"inj": 0.0, "pbias": 0.0, "nbias": 0.0}
    for segment in args.segment:
        ratio, enable, end = int(segment[0]), segment[1] * NS, segment[2] * NS
        # a segment that never locks is reported at its full length, a lower bound
        try:
            t_lock = measure.lock_time(in_edges, out_edges, ratio, enable, end)
        except measure.NotLocked:
            t_lock = end - enable
            unlocked += 1
        worst = max(worst, t_lock)

        # bias settling: INJ averaged over an output period, because the ring's kick-back
        # rides on it at the output frequency and its mean over an input cycle ripples by
        # about the tolerance
        period = float(np.median(np.diff(in_edges[(in_edges > enable) & (in_edges < end)])))
        grid, inj_mean = _window_mean(t, wave["inj"], ratio * period)
        final = inj_mean[(grid > end - 5 * NS) & (grid < end)].mean()
        # a net still moving at the segment's end is reported at the segment's length, a
        # lower bound, and counted
        try:
            inj = _settle(grid, inj_mean, final, 0.01, enable, end)
        except measure.MeasureError:
            inj, unsettled = end - enable, unsettled + 1
        settle["inj"] = max(settle["inj"], inj)
        # the bias nets likewise
        for net in ("pbias", "nbias"):
            grid, mean = _window_mean(t, wave[net], ratio * period)
            final = mean[(grid > end - 5 * NS) & (grid < end)].mean()
            try:
                value = _settle(grid, mean, final, 0.005, enable, end)
            except measure.MeasureError:
                value, unsettled = end - enable, unsettled + 1
            settle[net] = max(settle[net], value)
    _print("t_lock_ns", worst / NS)
    _print("unlocked_segments", unlocked)
    _print("unsettled_nets", unsettled)
    for net, value in settle.items():
        _print(f"settle_{net}_ns", value / NS)


def bias_settle(args):
    """Settling of PBIAS and NBIAS after EN, one waveform file per trim code. The ring's
    ripple is removed by a mean over one output period."""
    worst = {"pbias": 0.0, "nbias": 0.0}
    unsettled = 0
    for code in args.code:
        wave = _wave(f"bias_code{code}.txt")
        t = wave["time"]
        if t[-1] < args.enable * NS + args.final * NS + 10 * NS:
            raise measure.MeasureError(f"code {code}: the run ends at {t[-1] / NS:.1f} ns")
        for net in ("pbias", "nbias"):
            grid, mean = _window_mean(t, wave[net], args.span * NS)
            final = mean[grid >= t[-1] - args.final * NS].mean()
            # a net still moving at the run's end is reported at the run's length, a lower
            # bound, and counted
            try:
                settle = _settle(grid, mean, final, args.tolerance * 1e-3, args.enable * NS, t[-1])
            except measure.MeasureError:
                settle, unsettled = t[-1] - args.enable * NS, unsettled + 1
            _print(f"settle_{net}_ns_code{code}", settle / NS)
            _print(f"{net}_v_code{code}", final)
            worst[net] = max(worst[net], settle)
    for net, value in worst.items():
        _print(f"settle_{net}_ns", value / NS)
    _print("unsettled_nets", unsettled)


def mc(args):
    wave = _wave()
    vdd = _vdd()
    t = wave["time"]
    in_edges, out_edges = _edges(wave, vdd)
    mc_rise = measure.crossings(t, wave["mc"], vdd / 2, 0.1 * vdd, "rise")
    mc_fall = measure.crossings(t, wave["mc"], vdd / 2, 0.1 * vdd, "fall")
    mcb_fall = measure.crossings(t, wave["mcb"], vdd / 2, 0.1 * vdd, "fall")
    mcb_rise = measure.crossings(t, wave["mcb"], vdd / 2, 0.1 * vdd, "rise")
    changes = sorted([(x, 5) for x in mc_rise] + [(x, 4) for x in mc_fall])
    if len(changes) != args.changes:
        raise measure.MeasureError(f"{len(changes)} MC edges, expected {args.changes}")

    # launching edge: the last OUT edge before MC moved
    switches = []
    delay = 0.0
    for time, ratio in changes:
        launch = out_edges[out_edges < time][-1]
        switches.append((launch, ratio))
        gate = mcb_fall if ratio == 5 else mcb_rise
        gate = gate[gate > time]
        if gate.size == 0:
            raise measure.MeasureError("the switch's MC inverter never moved")
        delay = max(delay, gate[0] - launch)

    # each frequency block is judged on its own switches
    bad = 0
    for start, end in zip(args.block[0::2], args.block[1::2]):
        inside = [s for s in switches if start * NS < s[0] < end * NS]
        if not inside:
            raise measure.MeasureError(f"no MC switch in the block {start} to {end} ns")
        bad += measure.mc_bad_periods(in_edges, out_edges, inside, end * NS)
    _print("bad_periods", bad)
    _print("switch_delay_ns", delay / NS)


def startup(args):
    wave = _wave()
    vdd = _vdd()
    t = wave["time"]
    enable = measure.crossings(t, wave["en"], vdd / 2, 0.1 * vdd, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"{enable.size} EN edges, expected 1")
    final = wave["amp"][t >= t[-1] - 1 * NS].mean()
    _print("settle_ns", _settle(t, wave["amp"], final, 0.01, enable[0], t[-1]) / NS)
    _print("bias_v", final)


def stability(args):
    wave = _wave("gain.txt")
    frequency, gain = wave["frequency"], wave["gain"]
    if frequency[0] > 1.1e6 or frequency[-1] < 29e9:
        raise measure.MeasureError("the sweep does not span 1 MHz to 30 GHz")
    mid = float(np.interp(np.log(300e6), np.log(frequency), gain))
    _print("gain_mid_db", mid)
    _print("gain_3ghz_db", float(np.interp(np.log(3e9), np.log(frequency), gain)))
    _print("peaking_db", max(0.0, float(gain.max()) - mid))

    # low corner: the last point below mid - 3 dB under 300 MHz
    below = np.nonzero((gain < mid - 3) & (frequency < 300e6))[0]
    if below.size == 0:
        raise measure.MeasureError("no high-pass corner above 1 MHz")
    index = below[-1]
    f0, f1 = np.log(frequency[index]), np.log(frequency[index + 1])
    g0, g1 = gain[index], gain[index + 1]
    pole = math.exp(f0 + (mid - 3 - g0) * (f1 - f0) / (g1 - g0))
    _print("pole_mhz", pole / 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.post")
    commands = parser.add_subparsers(dest="bench", required=True)

    item = commands.add_parser("function")
    item.add_argument("--start4", type=float, required=True, help="ns")
    item.add_argument("--start5", type=float, required=True, help="ns")
    item.add_argument("--periods", type=int, default=100)
    item.set_defaults(run=function)

    item = commands.add_parser("chirp")
    item.add_argument("--ratio", type=int, required=True)
    item.add_argument("--start", type=float, required=True, help="ns")
    item.set_defaults(run=chirp)

    item = commands.add_parser("draw")
    item.add_argument("--ratio", type=int, required=True)
    item.add_argument("--start", type=float, required=True, help="ns")
    item.set_defaults(run=draw)

    item = commands.add_parser("lock")
    item.add_argument("--segment", type=float, nargs=3, action="append", required=True,
                      metavar=("RATIO", "ENABLE_NS", "END_NS"))
    item.set_defaults(run=lock)

    item = commands.add_parser("bias_settle")
    item.add_argument("--code", type=int, nargs="+", required=True)
    item.add_argument("--enable", type=float, required=True, help="ns")
    item.add_argument("--span", type=float, default=1.33, help="ns, one output period")
    item.add_argument("--final", type=float, default=5.0, help="ns at the run's end")
    item.add_argument("--tolerance", type=float, default=5.0, help="mV")
    item.set_defaults(run=bias_settle)

    item = commands.add_parser("mc")
    item.add_argument("--changes", type=int, required=True)
    item.add_argument("--block", type=float, nargs="+", required=True, help="start end pairs, ns")
    item.set_defaults(run=mc)

    item = commands.add_parser("startup")
    item.set_defaults(run=startup)

    item = commands.add_parser("stability")
    item.set_defaults(run=stability)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except measure.MeasureError as error:
        print(f"prescaler.post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
