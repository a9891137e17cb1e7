"""Chirps at tt with the trim code one step off each way, recorded in doc/offcode.md.

Run from the project's root: `python3 -m prescaler.offcode` (make offcode).
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import sys
import tempfile

from prescaler.tolerance import ToleranceError, copy_changed, netlist_words, simulate

TRIM = "bench/trim.spice"
TT_CODE = re.compile(r"corner_id == 0 \? (\d) :")
BENCHES = ("chirp4", "chirp5")


def tt_code(text):
    found = TT_CODE.findall(text)
    if len(found) != 1:
        raise ToleranceError(f"{TRIM}: {len(found)} codes for corner_id 0, expected one")
    return int(found[0])


def with_tt_code(text, code):
    """The trim table with tt's recorded code replaced by code."""
    tt_code(text)
    return TT_CODE.sub(f"corner_id == 0 ? {code} :", text)


def report(recorded, results, date=None):
    netlists = netlist_words({result.get("netlist") for result in results.values()},
                             {result.get("core") for result in results.values()})
    lines = [f"Written by prescaler/offcode.py (`make offcode`) on {date or datetime.date.today()}.",
             "", "# Chirps with the trim code one step off", "",
             "Each row is one `signoff sim` "
             f"of a chirp bench at tt on a copy of the project whose tt code is one step off the "
             f"recorded code {recorded}, on {netlists}. A code outside the lock window must "
             "count pulse errors. Every run is recorded, whatever it gave.", "",
             "| code | bench | errors | duty_worst_pct | vpin_mv |", "|---|---|---|---|---|"]
    for (code, bench), result in sorted(results.items()):
        if "error" in result:
            lines.append(f"| {code} | {bench} | failed: {result['error']} | | |")
            continue
        figures = result["figures"]
        cells = [figures.get(name) for name in ("errors", "duty_worst_pct", "vpin_mv")]
        lines.append(f"| {code} | {bench} | " +
                     " | ".join("missing" if value is None else f"{value:g}" for value in cells) +
                     " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.offcode")
    parser.add_argument("--output", default="doc/offcode.md")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        with open(os.path.join(root, TRIM)) as handle:
            text = handle.read()
        recorded = tt_code(text)
        codes = [code for code in (recorded - 1, recorded + 1) if 0 <= code <= 7]
        with tempfile.TemporaryDirectory(prefix="offcode.") as scratch:
            folders = {}
            for code in codes:
                folders[code] = os.path.join(scratch, f"code_{code}")
                copy_changed(root, folders[code], TRIM,
                             lambda original, code=code: with_tt_code(original, code))
            jobs = [(code, bench) for code in codes for bench in BENCHES]
            with concurrent.futures.ThreadPoolExecutor(2) as pool:
                runs = pool.map(lambda job: simulate(folders[job[0]], job[1], "tt"), jobs)
                results = dict(zip(jobs, runs))
    except (ToleranceError, OSError) as error:
        print(f"prescaler.offcode: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(report(recorded, results))
    return 1 if any("error" in result for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
