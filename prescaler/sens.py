"""Least input amplitude for lock at 3.0 GHz, by bisection of the pin amplitude.

Run by signoff as a command bench: `python3 -m prescaler.sens --ratio 4`.
"""

import argparse
import os
import sys

from prescaler import measure, spice

NS = 1e-9
ENABLE = 2 * NS
JUDGE_FROM = 24 * NS
STOP = 70 * NS

TRIAL = """Least-input trial, /{ratio} at {amp_mv:.2f} mV
.include {header}
.include {netlist}
.param fin=3e9 amp={amp:.6g}
.include bench/harness.spice

Vsrc emf 0 sin(0 {{amp}} {{fin}} 0)
Ven en_req 0 pwl(0 0 2n 0 2.05n {{vdd}})
Vmc mc_req 0 {mc}

.save v(emf) v(pin_in) v(out)
.tran 20p 70n

.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(emf) v(pin_in) v(out)
quit
.endc
.end
"""


def trial(folder, header, netlist, vdd, ratio, amp, index):
    """Simulate one enable with the input present; return (locked, pin amplitude in V)."""
    name = f"trial{index:02d}"
    wave_name = name + ".txt"
    spice.run(folder, name, TRIAL.format(
        ratio=ratio, amp_mv=amp * 1e3, header=header, netlist=netlist, amp=amp,
        mc="{vdd}" if ratio == 5 else "0", wave=wave_name))
    wave = measure.read_wave(os.path.join(folder, wave_name))
    t = wave["time"]
    settled = t > JUDGE_FROM
    pin = 0.5 * (wave["pin_in"][settled].max() - wave["pin_in"][settled].min())
    in_edges = measure.input_edges(t, wave["emf"])
    out_edges = measure.output_edges(t, wave["out"], vdd)
    return measure.locked(in_edges, out_edges, ratio, JUDGE_FROM, STOP - 1 * NS), pin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.sens")
    parser.add_argument("--ratio", type=int, choices=(4, 5), required=True)
    parser.add_argument("--high", type=float, default=0.3, help="V, must lock")
    parser.add_argument("--resolution", type=float, default=0.005, help="V")
    args = parser.parse_args(argv)

    try:
        header, netlist, folder, vdd = spice.environment()
        spice.write_spiceinit(folder)
        low, high = 0.0, args.high
        index = 0
        locked, pin_high = trial(folder, header, netlist, vdd, args.ratio, high, index)
        print(f"trial {index}: {high * 1e3:.1f} mV {'locked' if locked else 'not locked'}")
        if not locked:
            raise measure.MeasureError(f"no lock at {high * 1e3:.0f} mV, the top of the search")

        # bisection, bounded by count
        for index in range(1, 12):
            if high - low <= args.resolution:
                break
            middle = 0.5 * (low + high)
            locked, pin = trial(folder, header, netlist, vdd, args.ratio, middle, index)
            print(f"trial {index}: {middle * 1e3:.1f} mV {'locked' if locked else 'not locked'}")
            if locked:
                high, pin_high = middle, pin
            else:
                low = middle
        if high - low > args.resolution:
            raise measure.MeasureError("bisection did not close")
    except measure.MeasureError as error:
        print(f"prescaler.sens: {error}", file=sys.stderr)
        return 1

    print(f"vpin_mv = {pin_high * 1e3:.4g}")
    print(f"vmin_mv = {pin_high * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
