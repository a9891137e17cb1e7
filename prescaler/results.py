"""Write the README's results table from the values of the last `signoff run`.

`make results` runs it; the table lies between the README's results markers.
"""

import csv
import datetime
import math
import os
import re
import sys
import tomllib

BUILD = "build/signoff/prescaler"
VALUES = f"{BUILD}/spec/values.csv"
LIMITS = "signoff/prescaler.limits.toml"
OWN = "signoff/prescaler.toml"
PENDING = "signoff/pending"
README = "README.md"
BEGIN = "<!-- results: written by prescaler/results.py from the last signoff run -->"
END = "<!-- end of results -->"


class ResultsError(Exception):
    pass


# Values file

def read_values(path):
    """Records of signoff's values.csv, by row name. Each value is a float."""
    if not os.path.isfile(path):
        raise ResultsError(f"no {path}: run `make test` first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        lacking = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if lacking:
            raise ResultsError(f"{path}: no column {', '.join(sorted(lacking))}")
        for record in reader:
            if None in record or None in record.values() or not record["netlist"]:
                raise ResultsError(f"{path}: line {reader.line_num} has the wrong number of fields")
            try:
                record["value"] = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: line {reader.line_num}: {record['value']!r} is no number") from None
            if not math.isfinite(record["value"]):
                raise ResultsError(f"{path}: line {reader.line_num}: the value is not finite")
            values.setdefault(record["row"], []).append(record)
    return values


def margin(row, value):
    """Distance of value inside the row's nearer limit, negative when outside."""
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def worst(row, records):
    """(value, where) of the record nearest to or farthest past the row's limits."""
    return min(((record["value"], record["where"]) for record in records),
               key=lambda item: margin(row, item[0]))


def netlists(records):
    return " and ".join(dict.fromkeys(record["netlist"] for record in records))


# Rows that only the logs hold

def run_netlist(run_folder, netlist_folder, kind):
    """The netlist of one run, named as values.csv names it, or None when the run's
    folder does not show it.

    signoff writes the cells of every run into its cells.spice, each one copied from
    netlist_folder (schematic or extracted) or included by path (a configured netlist).
    Only a file that is exactly such pieces is read.
    """
    path = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(path) or not os.path.isdir(netlist_folder):
        return None
    with open(path) as handle:
        lines = handle.read().split("\n")
    if not lines[0].startswith("* The cells of bench "):
        return None
    included = [line for line in lines[1:] if line.startswith(".include ")]
    rest = "\n".join(line for line in lines[1:] if not line.startswith(".include "))

    schematic = extracted = 0
    for name in sorted(os.listdir(netlist_folder)):
        piece_path = os.path.join(netlist_folder, name)
        if not name.endswith(".spice") or not os.path.isfile(piece_path):
            continue
        with open(piece_path) as handle:
            piece = handle.read()
        if piece.strip() and piece in rest:
            rest = rest.replace(piece, "", 1)
            if name.endswith(".schematic.spice"):
                schematic += 1
            else:
                extracted += 1
    if rest.strip() or not (schematic or extracted or included):
        return None
    if schematic:
        return "schematic"
    return "configured" if kind == "models" else "layout"


def from_logs(figure, build, kind):
    """Values of BENCH.NAME as the bench's logs printed them, by corner, and the netlist
    that its runs show, for rows whose runs did not all give a value (signoff then
    leaves them out of values.csv). None when the bench has no run folder."""
    bench, name = figure.split(".")
    folder = os.path.join(build, "spec", bench)
    if not os.path.isdir(folder):
        return None
    found, seen = {}, set()
    for corner in sorted(os.listdir(folder)):
        run_folder = os.path.join(folder, corner)
        if not os.path.isdir(run_folder):
            continue
        found[corner] = None
        for log in ("command.log", "post.log", "run.log"):
            path = os.path.join(run_folder, log)
            if os.path.exists(path):
                with open(path) as handle:
                    match = re.findall(rf"^{name}\s*=\s*(\S+)", handle.read(), re.M)
                if match:
                    found[corner] = match[-1]
        seen.add(run_netlist(run_folder, os.path.join(build, "netlists"), kind))
    netlist = seen.pop() if len(seen) == 1 and None not in seen else "unknown"
    return found, netlist


# Table

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) + f" {row.get('unit', '')}".rstrip()
    return text + (" (stretch)" if row.get("stretch") else "")


def table(rows, values, pending, run_date, build, kind):
    lines = [BEGIN, "",
             f"From `signoff run signoff/prescaler.toml` on {run_date} (`make test`). The tt "
             "figure is the typical corner's, and the worst column is over every corner and "
             "sample that the row runs at. The from column names the netlists that signoff "
             "simulated, as its values file gives them, or as the run folders show them for "
             "rows that only the logs hold.",
             "",
             "| row | limit | tt | worst over corners | where | from | status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        tt = [record for record in found if record["where"] == "tt"]
        tt_text = f"{tt[0]['value']:g}" if tt else "samples only" if row.get("samples") else "not measured"
        if found:
            value, where = worst(row, found)
            worst_text, netlist = f"{value:g}", netlists(found)
        else:
            logged = from_logs(row["figure"], build, kind)
            if logged is None:
                worst_text, where, netlist = "not built", "", ""
            else:
                by_corner, netlist = logged
                tt_text = by_corner.get("tt") or "no value"
                missing = [corner for corner, value in by_corner.items() if value is None]
                worst_text = f"no value at {', '.join(missing)}" if missing else "see logs"
                where = ""
        # a figure past its limit, or a corner without one, is a miss whatever the list says
        missed = (found and margin(row, value) < 0) or (not found and worst_text != "see logs")
        if worst_text == "not built":
            status = "not built"
        elif row.get("stretch"):
            status = "stretch, printed only"
        elif missed or row["name"] in pending:
            status = "missed, pending" if row["name"] in pending else "missed, not on the pending list"
        else:
            status = "met"
        lines.append(f"| {row['name']} | {limit_text(row)} | {tt_text} | {worst_text} | "
                     f"{where} | {netlist} | {status} |")
    return lines + ["", END]


def main(root="."):
    def path(name):
        return os.path.join(root, name)

    try:
        values = read_values(path(VALUES))
    except ResultsError as error:
        print(f"prescaler.results: {error}", file=sys.stderr)
        return 1

    rows, kind = [], None
    for name in (LIMITS, OWN):
        with open(path(name), "rb") as handle:
            settings = tomllib.load(handle)
        rows += settings.get("spec", [])
        kind = kind or settings.get("kind")
    with open(path(PENDING)) as handle:
        pending = {line.split()[0].split(":")[-1] for line in handle
                   if line.strip() and not line.startswith("#")}

    run_date = datetime.date.fromtimestamp(os.path.getmtime(path(VALUES)))
    lines = table(rows, values, pending, run_date, path(BUILD), kind)

    with open(path(README)) as handle:
        text = handle.read()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    with open(path(README), "w") as handle:
        handle.write(text[:start] + "\n".join(lines) + text[stop:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
