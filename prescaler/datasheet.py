"""Fill the datasheet's per-corner tables from a `signoff run` of signoff/prescaler.toml.

Run from the project's root: `python3 -m prescaler.datasheet [--run CHECKOUT]` (make datasheet).
"""

import argparse
import datetime
import os
import re
import sys
import tomllib

from prescaler import results
from prescaler.results import ResultsError
from prescaler.tolerance import commit_of, core_netlist

DATASHEET = "doc/datasheet.md"
TRIM_TABLE = "bench/trim.spice"
TYPICAL = "tt"
MODEL_BENCHES = ("jitter", "model")
EDGE_BENCHES = {4: "edges4", 5: "edges5"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def markers(name):
    return (f"<!-- {name}: written by prescaler/datasheet.py from a signoff run -->",
            f"<!-- end of {name} -->")


# Inputs

def corners_of(limits):
    """Corner names and their corner_id, in the order of the limits file."""
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = int(corner["params"]["corner_id"])
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"corner {corner.get('name')!r} has no corner_id") from None
    if not corners:
        raise ResultsError("the limits file names no corner")
    return corners


def recorded_codes(text):
    """{corner_id: code} from the trim table's conditional, and the code it falls back on."""
    line = re.search(r"(?m)^\.param trim_code = \{(.*)\}\s*$", text)
    pairs = re.findall(r"corner_id == (\d+) \? (\d+) :", line[1]) if line else []
    default = re.search(r":\s*(\d+)\s*$", line[1]) if line else None
    if not pairs or not default:
        raise ResultsError(f"{TRIM_TABLE}: no trim_code conditional")
    return {int(corner): int(code) for corner, code in pairs}, int(default[1])


def logged_figures(path):
    """Figures that a command bench printed as 'name = number', and its complaints."""
    figures, complaints, notes = {}, [], []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    complaints.append(line)
            elif line.startswith("prescaler."):
                complaints.append(line.split(": ", 1)[-1])
            elif " is a bound" in line:
                notes.append(line.split()[0])
    return figures, complaints, notes


def run_log(build, bench, corner):
    path = os.path.join(build, "spec", bench, corner, "command.log")
    return logged_figures(path) if os.path.isfile(path) else None


# Cells

def number(value):
    return f"{value:.4g}"


def source_text(bench, netlist, core):
    if bench in MODEL_BENCHES:
        return "model"
    if netlist == "schematic" and core == "extracted":
        return "extracted core, other blocks schematic"
    return netlist or "unknown"


def row_cells(row, values, corners, build, kind):
    """Cells of one row: a figure per corner, its status, and the netlists it came from."""
    records = values.get(row["name"], [])
    # signoff runs mismatch samples at the typical corner alone
    runs_at = row.get("corners") or ([TYPICAL] if row.get("samples") else list(corners))
    cells = {corner: "not run" for corner in corners if corner not in runs_at}

    if records:
        for corner in runs_at:
            if row.get("samples"):
                found = [record for record in records
                         if record["where"].startswith(f"{corner} sample")]
                worst_value = number(results.worst(row, found)[0]) if found else None
                cells[corner] = (f"{len(found)} samples, worst {worst_value}" if found
                                 else "no sample")
            else:
                found = [record["value"] for record in records if record["where"] == corner]
                cells[corner] = number(found[0]) if found else "no value"
        value, _ = results.worst(row, records)
        missed = results.margin(row, value) < 0 or any(
            cells[corner] in ("no value", "no sample") for corner in runs_at)
        netlist = results.netlists(records)
        built = True
    else:
        logged = results.from_logs(row["figure"], build, kind)
        built = logged is not None
        if built:
            by_corner, netlist = logged
            for corner in runs_at:
                cells[corner] = by_corner.get(corner) or "no value"
            # signoff leaves a row out of its values file when one of its runs gave no value
            missed = True
        else:
            netlist, missed = "", False
            for corner in runs_at:
                cells[corner] = "not built"

    bench = row["figure"].split(".")[0]
    if not built:
        status = "not built"
    elif row.get("stretch"):
        status = "stretch, missed" if missed else "stretch, met"
    else:
        status = "missed" if missed else "met"
    return cells, status, source_text(bench, netlist, core_netlist(build))


# Tables

def rows_table(rows, values, corners, build, kind):
    lines = ["| row | limit | " + " | ".join(corners) + " | status | bench | from |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        cells, status, source = row_cells(row, values, corners, build, kind)
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']} | {results.limit_text(row)} | " +
                     " | ".join(cells[corner] for corner in corners) +
                     f" | {status} | {bench} | {source} |")
    return lines


def edge_text(figures, notes, name, beyond):
    if name not in figures:
        return "no figure"
    text = f"{figures[name]:g}"
    return text + f" or {beyond}" if name in notes else text


def lock_range_table(corners, build):
    lines = ["| corner | /4 low (MHz) | /4 high (MHz) | /5 low (MHz) | /5 high (MHz) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        cells = []
        for bench in EDGE_BENCHES.values():
            logged = run_log(build, bench, corner)
            if logged is None:
                cells += ["not run", "not run"]
                continue
            figures, complaints, notes = logged
            if complaints and "f_low_mhz" not in figures:
                cells += ["failed: " + "; ".join(complaints), ""]
                continue
            cells += [edge_text(figures, notes, "f_low_mhz", "lower"),
                      edge_text(figures, notes, "f_high_mhz", "higher")]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def trim_table(corners, codes, default, build):
    lines = ["| corner | corner_id | recorded code | codes that hold | middle | note |",
             "|---|---|---|---|---|---|"]
    for corner, corner_id in corners.items():
        recorded = codes.get(corner_id, default)
        logged = run_log(build, "trim", corner)
        if logged is None:
            lines.append(f"| {corner} | {corner_id} | {recorded} | not run | | |")
            continue
        figures, complaints, _ = logged
        if "code_low" in figures and "code_high" in figures:
            span = f"{figures['code_low']:g} to {figures['code_high']:g}"
        elif "code_high" in figures:
            span = f"none at 3.25 GHz, up to {figures['code_high']:g} at 2.75 GHz"
        else:
            span = "none"
        middle = f"{figures['code']:g}" if "code" in figures else ""
        note = "; ".join(complaints)
        if "recorded_code" in figures and figures["recorded_code"] != recorded:
            note = (note + "; " if note else "") + \
                f"the run read code {figures['recorded_code']:g}, not the table's"
        lines.append(f"| {corner} | {corner_id} | {recorded} | {span} | {middle} | {note} |")
    return lines


# Datasheet text

def fill(text, name, lines):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"the datasheet has no single pair of {name} markers")
    start, stop = text.index(begin), text.index(end) + len(end)
    return text[:start] + "\n".join([begin, ""] + lines + ["", end]) + text[stop:]


def filled(text, run, commit, run_date, own_root="."):
    """The datasheet text with its tables written from the signoff run in the checkout run."""
    build = os.path.join(run, results.BUILD)
    values = results.read_values(os.path.join(run, results.VALUES))
    if not values:
        raise ResultsError(f"{os.path.join(run, results.VALUES)}: no rows")

    rows, kind, limits = [], None, None
    for name in (results.LIMITS, results.OWN):
        with open(os.path.join(own_root, name), "rb") as handle:
            settings = tomllib.load(handle)
        limits = limits or settings
        rows += settings.get("spec", [])
        kind = kind or settings.get("kind")
    corners = corners_of(limits)
    with open(os.path.join(run, TRIM_TABLE)) as handle:
        codes, default = recorded_codes(handle.read())

    stamp = (f"From the values file and logs of `signoff run signoff/prescaler.toml` at commit "
             f"{commit}, written on {run_date}.")
    text = fill(text, "rows", [stamp, ""] + rows_table(rows, values, corners, build, kind))
    text = fill(text, "lock range", [stamp, ""] + lock_range_table(corners, build))
    text = fill(text, "trim", [stamp, ""] + trim_table(corners, codes, default, build))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.datasheet")
    parser.add_argument("--run", default=".", help="the checkout in which signoff ran")
    parser.add_argument("--commit", help="the run's commit, where the checkout cannot tell")
    parser.add_argument("--output", default=DATASHEET)
    args = parser.parse_args(argv)

    commit = args.commit or commit_of(args.run)
    values_path = os.path.normpath(os.path.join(args.run, results.VALUES))
    try:
        if commit == "unknown":
            raise ResultsError(f"{args.run} is no git checkout: give the run's --commit")
        if not os.path.isfile(values_path):
            raise ResultsError(f"no {values_path}: run `make test` first")
        run_date = datetime.date.fromtimestamp(os.path.getmtime(values_path))
        with open(args.output) as handle:
            text = handle.read()
        text = filled(text, args.run, commit, run_date)
    except (ResultsError, OSError) as error:
        print(f"prescaler.datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
