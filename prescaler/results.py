"""Write the README's results table from the values of the last `signoff run`.

`make results` runs it; the table lies between the README's results markers.
"""

import csv
import datetime
import os
import re
import sys
import tomllib

VALUES = "build/signoff/prescaler/spec/values.csv"
LIMITS = "signoff/prescaler.limits.toml"
OWN = "signoff/prescaler.toml"
BEGIN = "<!-- results: written by prescaler/results.py from the last signoff run -->"
END = "<!-- end of results -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) + f" {row.get('unit', '')}".rstrip()
    return text + (" (stretch)" if row.get("stretch") else "")


def from_logs(figure):
    """Values of BENCH.NAME as the bench's own logs printed them, by corner, for rows
    whose runs did not all give a value (signoff then leaves them out of values.csv)."""
    bench, name = figure.split(".")
    folder = os.path.join("build/signoff/prescaler/spec", bench)
    if not os.path.isdir(folder):
        return None
    found = {}
    for corner in sorted(os.listdir(folder)):
        for log in ("command.log", "post.log", "run.log"):
            path = os.path.join(folder, corner, log)
            if os.path.exists(path):
                with open(path) as handle:
                    match = re.findall(rf"^{name}\s*=\s*(\S+)", handle.read(), re.M)
                if match:
                    found[corner] = match[-1]
        found.setdefault(corner, None)
    return found


def main():
    rows = []
    for path in (LIMITS, OWN):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    values = {}
    if not os.path.exists(VALUES):
        print(f"no {VALUES}: run `make test` first", file=sys.stderr)
        return 1
    with open(VALUES) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    with open("signoff/pending") as handle:
        pending = {line.split()[0].split(":")[-1] for line in handle
                   if line.strip() and not line.startswith("#")}

    run_date = datetime.date.fromtimestamp(os.path.getmtime(VALUES))
    lines = [BEGIN, "",
             f"From `signoff run signoff/prescaler.toml` on {run_date} (`make test`), "
             "schematic netlists (no layout is drawn yet). The tt figure is the typical "
             "corner's; the worst column is over every corner and sample that the row runs at.",
             "",
             "| row | limit | tt | worst over corners | where | from | status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        tt = [r for r in found if r["where"] == "tt"]
        tt_text = tt[0]["value"] if tt else "samples only" if row.get("samples") else "not measured"
        if found:
            numbers = [(float(r["value"]), r["where"]) for r in found
                       if re.match(r"^-?[0-9.eE+-]+$", r["value"])]
            if "max" in row and "min" in row and numbers:
                middle = 0.5 * (row["max"] + row["min"])
                worst = max(numbers, key=lambda item: abs(item[0] - middle))
            elif "max" in row and numbers:
                worst = max(numbers)
            elif numbers:
                worst = min(numbers)
            else:
                worst = (float("nan"), "")
            worst_text, where = f"{worst[0]:g}", worst[1]
            netlist = found[0]["netlist"]
        else:
            logged = from_logs(row["figure"])
            if logged is None:
                worst_text, where, netlist = "not built", "", ""
            else:
                tt_text = logged.get("tt") or "no value"
                missing = [corner for corner, value in logged.items() if value is None]
                worst_text = f"no value at {', '.join(missing)}" if missing else "see logs"
                where, netlist = "", "schematic"
        if worst_text == "not built":
            status = "not built"
        elif row.get("stretch"):
            status = "stretch, printed only"
        elif row["name"] in pending:
            status = "missed, pending"
        else:
            status = "met"
        lines.append(f"| {row['name']} | {limit_text(row)} | {tt_text} | {worst_text} | "
                     f"{where} | {netlist} | {status} |")
    lines += ["", END]

    with open("README.md") as handle:
        text = handle.read()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    with open("README.md", "w") as handle:
        handle.write(text[:start] + "\n".join(lines) + text[stop:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
