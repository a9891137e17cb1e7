"""Least pin amplitude for lock at 3.0 GHz, by bisection over enabled trials.

Run by signoff as a command bench: `python3 -m prescaler.sens --ratio 4`.
"""

import os
import sys

import numpy as np

from prescaler import measure, spice

NS = 1e-9
FIN = 3e9
ENABLE = 2 * NS
JUDGE_FROM = ENABLE + 20 * NS
PIN_CYCLES = 60

BRACKET = (0.100, 0.160)
CEILING = 0.300
RESOLUTION = 0.005
TRIALS = 10

TRIAL = """Least-input trial, /{ratio} at {amp_mv:.2f} mV at the pin
{stimulus}

.save v(emf) v(pin_in) v(out)
.tran 20p {stop_ns:.4f}n

.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(emf) v(pin_in) v(out)
quit
.endc
.end
"""


def judge_end(ratio):
    """End of the lock window. measure.locked needs 22 periods of ratio inside it, and one
    input cycle more keeps the window off that bound."""
    return JUDGE_FROM + ((measure.RUN_LENGTH + 2) * ratio + 1) / FIN


def stop_time(ratio):
    # two input cycles past the window, so an input edge closes it
    return judge_end(ratio) + 2 / FIN


def pin_amplitude(t, v, start, end):
    """Peak at the pin over [start, end], the lower of its two polarities."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= end)
    if t.size == 0 or t[0] > start or t[-1] < end or np.count_nonzero(inside) < 2:
        raise measure.WaveformError("the pin waveform does not cover its window")
    return float(min(v[inside].max(), -v[inside].min()))


def judge(path, ratio, vdd):
    """Lock decision and pin amplitude (V) of one trial's waveform file."""
    wave = measure.read_wave(path)
    for name in ("emf", "pin_in", "out"):
        if name not in wave:
            raise measure.WaveformError(f"{path}: no column {name}")
    t = wave["time"]
    pin = pin_amplitude(t, wave["pin_in"], JUDGE_FROM, JUDGE_FROM + PIN_CYCLES / FIN)
    in_edges = measure.input_edges(t, wave["emf"])
    out_edges = measure.output_edges(t, wave["out"], vdd)
    return measure.locked(in_edges, out_edges, ratio, JUDGE_FROM, judge_end(ratio)), pin


def deck(header, netlist, ratio, amp, wave):
    return TRIAL.format(
        ratio=ratio, amp_mv=amp * 1e3,
        stimulus=spice.stimulus(header, netlist, f"{FIN:.6g}", f"{amp:.6g}", ratio, ENABLE),
        stop_ns=spice.off_lattice(stop_time(ratio)) / NS, wave=wave)


def trial(folder, header, netlist, vdd, ratio, amp, index):
    """Simulate one enable with the input present; return (locked, pin amplitude in V)."""
    name = f"trial{index:02d}"
    spice.run(folder, name, deck(header, netlist, ratio, amp, name + ".txt"))
    return judge(os.path.join(folder, name + ".txt"), ratio, vdd)


def search(lock_trial, bracket=BRACKET, ceiling=CEILING, resolution=RESOLUTION,
           trials=TRIALS):
    """Lowest locking amplitude to within resolution, as (amplitude, pin amplitude).

    lock_trial(amplitude, index) returns (locked, pin amplitude). The bracket's top must lock,
    or else the ceiling; its bottom must not, or the search goes on down to zero.
    """
    done = []

    def attempt(amplitude):
        if len(done) == trials:
            raise measure.MeasureError(f"no result within {trials} trials")
        locked, pin = lock_trial(amplitude, len(done))
        done.append((amplitude, locked, pin))
        print(f"trial {len(done) - 1}: {amplitude * 1e3:.2f} mV, {pin * 1e3:.2f} mV at the pin, "
              f"{'locked' if locked else 'not locked'}")
        return locked, pin

    low, high = bracket
    locked, pin = attempt(high)
    if locked:
        best = (high, pin)
        locked, pin = attempt(low)
        if locked:
            high, best, low = low, (low, pin), 0.0
    else:
        low, high = high, ceiling
        locked, pin = attempt(high)
        if not locked:
            raise measure.MeasureError(f"no lock at {ceiling * 1e3:.0f} mV, the top of the search")
        best = (high, pin)

    # bisection
    while high - low > resolution:
        middle = 0.5 * (low + high)
        locked, pin = attempt(middle)
        if locked:
            high, best = middle, (middle, pin)
        else:
            low = middle
    return best


def main(argv=None):
    ratio = spice.ratio_option("prescaler.sens", argv)

    def bench(header, netlist, folder, vdd):
        _, pin = search(lambda amp, index: trial(folder, header, netlist, vdd, ratio, amp, index))
        print(f"vpin_mv = {pin * 1e3:.4g}")
        print(f"vmin_mv = {pin * 1e3:.4g}")
        return 0

    return spice.command_bench("prescaler.sens", bench)


if __name__ == "__main__":
    sys.exit(main())
