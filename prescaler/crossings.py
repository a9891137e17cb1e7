"""Shortest benches at every corner of characterisation/crossings.toml, into a Markdown table. Used by `make crossings`."""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import tomllib

from prescaler.tolerance import NETLIST, core_netlist, netlist_words

CONFIG = "characterisation/crossings.toml"
OUT = "build/crossings"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def sim(bench, corner):
    """Run one bench at one corner; return (exit status, summary line, (netlist word, core netlist), folder)."""
    out = os.path.join(OUT, corner, bench)
    done = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1"],
        capture_output=True, text=True)
    text = done.stdout + done.stderr
    summary = re.search(rf"(?m)^{bench} {corner}\S*: (.*)$", text)
    netlist = NETLIST.search(text)
    return (done.returncode, summary[1] if summary else text.strip()[-300:],
            (netlist[1].lower() if netlist else None, core_netlist(out)),
            os.path.join(out, "spec", bench, corner))


def summary_figures(summary):
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.]+(?:e[+-]?\d+)?)(?=,|$)", summary)}


def trim_figures(folder):
    """Figures and complaints that the trim search printed, from its own log."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        return {}, ["no log of the trim search"]
    figures, complaints = {}, []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if match := FIGURE.match(line):
                figures[match[1]] = float(match[2])
            elif line.startswith("prescaler.trim: "):
                complaints.append(line.removeprefix("prescaler.trim: "))
    return figures, complaints


def corner_runs(corner):
    """The trim search, start-up, and the function bench where the recorded code is the one found."""
    row = {"corner": corner, "notes": [], "netlists": set(), "failed": False}
    status, summary, netlist, folder = sim("trim", corner)
    row["netlists"].add(netlist)
    row["trim"], complaints = trim_figures(folder)
    if status != 0:
        row["failed"] = True
        if complaints:
            row["notes"] += complaints
        elif not row["trim"].get("code_error"):
            row["notes"].append(f"trim: {summary}")

    row["startup"] = figures_of(row, "startup", corner, "settle_ns")

    found, recorded = row["trim"].get("code"), row["trim"].get("recorded_code")
    row["function"] = {}
    if found is None:
        row["notes"].append("function not run, as the search found no code")
    elif found != recorded:
        row["failed"] = True
        row["notes"].append(f"function not run, as the recorded code {recorded:g} "
                            f"is not the code {found:g} that the search found")
    else:
        row["function"] = figures_of(row, "function", corner, "errors")
    return row


def figures_of(row, bench, corner, needed):
    """Run one plain bench for a corner's row; a failed run or a missing figure marks the row."""
    status, summary, netlist, _ = sim(bench, corner)
    row["netlists"].add(netlist)
    figures = summary_figures(summary)
    if status != 0 or needed not in figures:
        row["failed"] = True
        row["notes"].append(f"{bench}: {summary}")
    return figures


def cell(figures, name, form="{:g}"):
    return form.format(figures[name]) if name in figures else ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.crossings")
    parser.add_argument("--output", required=True)
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--jobs", type=int, default=2, help="corners at a time")
    args = parser.parse_args(argv)

    with open(CONFIG, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    names = args.corner or list(corners)
    if unknown := [name for name in names if name not in corners]:
        parser.error(f"no corner {', '.join(unknown)} in {CONFIG}")

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(corner_runs, names))

    pairs = [pair for row in rows for pair in row["netlists"]]
    netlists = netlist_words({word for word, _ in pairs}, {core for _, core in pairs})
    lines = [
        f"Written by prescaler/crossings.py (`make crossings`) on {datetime.date.today()}.",
        "",
        "# Crossings",
        "",
        f"One `signoff sim` run of each bench at each corner of {CONFIG}, on {netlists}. "
        "The function bench runs only where the recorded code is the one that the trim "
        "search found. A row that failed says why.",
        "",
        "| corner | process | vdd (V) | temp (C) | passives | recorded code | code_low | code_high "
        "| code | startup settle (ns) | function errors | notes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        corner = corners[row["corner"]]
        lines.append(" | ".join([
            f"| {row['corner']}", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
            corner.get("res", "typ"), cell(row["trim"], "recorded_code"), cell(row["trim"], "code_low"),
            cell(row["trim"], "code_high"), cell(row["trim"], "code"),
            cell(row["startup"], "settle_ns", "{:.2f}"), cell(row["function"], "errors"),
            "; ".join(row["notes"]).replace("|", "/") + " |"]))
    lines.append("")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return 1 if any(row["failed"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
