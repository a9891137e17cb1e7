"""Free-running frequency at every corner and crossing with one trim code.

Runs the trim sweep through `signoff sim` at each corner, in parallel, and writes a
Markdown table. Used by `make f0`.
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys

from prescaler import post

CONFIGS = {
    "signoff/prescaler.toml": ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"],
    "signoff/crossings.toml": ["ff_hot_low", "ff_cold_low", "ss_cold_high", "ss_hot_high",
                               "ss_cold_bcs", "ff_hot_wcs"],
}
UNITS_BASE = 25


def sweep(config, corner, reuse):
    """f0 in MHz by (MC level, code); None where the ring gave fewer than 15 rising
    edges in the 52 ns run, so its frequency is below about 0.3 GHz."""
    out = f"build/f0/{corner}"
    log = os.path.join(out, "spec", "trim", corner, "run.log")
    if not (reuse and os.path.exists(log)):
        subprocess.run(["signoff", "sim", config, "trim", "--corner", corner, "--out", out],
                       capture_output=True, text=True, timeout=3600)
    if not os.path.exists(log):
        raise RuntimeError(f"{config} {corner}: no run log")
    with open(log) as handle:
        return post.read_trim_log(handle.read())[1]


def mhz(value):
    return "below 300" if value is None else f"{value:.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.f0")
    parser.add_argument("--output", required=True)
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read earlier runs' logs")
    args = parser.parse_args(argv)

    jobs = [(config, corner) for config, corners in CONFIGS.items() for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(*job, args.reuse), jobs)))

    tt = results[("signoff/prescaler.toml", "tt")][(0, args.code)]
    lines = [
        "# Free-running frequency over corners",
        "",
        f"Made by `make f0` on {datetime.date.today()} (schematic, trim sweep bench, no input).",
        f"Code {args.code} for every row; the last columns are the lowest and highest code.",
        "",
        "| corner | f0 MC low (MHz) | f0 MC high (MHz) | to tt | code 0 MC low | code 7 MC low |",
        "|---|---|---|---|---|---|",
    ]
    spread = []
    for (config, corner), f0 in results.items():
        value = f0[(0, args.code)]
        ratio = "" if value is None else f"{value / tt:.3f}"
        if value is not None:
            spread.append(value / tt)
        lines.append(f"| {corner} | {mhz(value)} | {mhz(f0[(1, args.code)])} | "
                     f"{ratio} | {mhz(f0[(0, 0)])} | {mhz(f0[(0, 7)])} |")
    total = max(spread) / min(spread)
    dead = [corner for (config, corner), f0 in results.items() if f0[(0, args.code)] is None]
    step = (UNITS_BASE + args.code + 1) / (UNITS_BASE + args.code) - 1
    lines += [
        "",
        f"Spread of f0 over all rows: {total:.3f} to 1. One trim step is about "
        f"{100 * step:.1f} % of the current, and eight codes span "
        f"{(UNITS_BASE + 7) / UNITS_BASE:.3f} to 1, so {math.log(total) / math.log(1 + step):.1f} "
        "steps would be needed to cover the spread of the corners that ran.",
        "",
    ]
    if dead:
        lines += [f"With no input the ring hardly runs at {', '.join(dead)}: the injection "
                  "devices sit near their threshold there, and only the weak NBIAS leak pulls "
                  "the stages down. Those corners are left out of the spread.", ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
