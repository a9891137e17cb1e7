"""Lock range against pin amplitude, from the model, with a few edges checked by transistors.

Run from the project's root: `python3 -m prescaler.amplitude --run FOLDER` (make amplitude).
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import resource
import shutil
import sys
import threading
from dataclasses import dataclass, field

from prescaler import edges, model, spice
from prescaler.measure import MeasureError
from prescaler.power_codes import run_setting
from prescaler.tolerance import commit_of

MHZ = 1e6
AMPLITUDES = (0.15, 0.2, 0.3, 0.45)
# at most four ngspice at a time, each with one thread
JOBS = 4


class AmplitudeError(MeasureError):
    pass


def side_of(ratio, name):
    return next(side for side in model.SIDES if side.ratio == ratio and side.name == name)


def label(side):
    return f"/{side.ratio} {side.name}"


def millivolts(amplitude):
    return round(1e3 * amplitude)


# the high edges at both ends of the sweep, where the model is furthest from 300 mV
CHECKS = tuple((amplitude, side_of(ratio, "high")) for amplitude in (0.15, 0.45)
               for ratio in (4, 5))


@dataclass
class Found:
    """One edge of the sweep: the model's Edge, or the circuit's bracket, or what went wrong."""
    kind: str
    amplitude: float
    side: model.Side
    edge: object = None
    error: str = None
    trials: list = field(default_factory=list)

    @property
    def middle_hz(self):
        if self.edge is None:
            return None
        if isinstance(self.edge, edges.Edge):
            return self.edge.middle_hz
        return 0.5 * sum(self.edge)


def failure(error):
    if isinstance(error, MeasureError):
        return str(error)
    return f"crashed, {type(error).__name__}: {error}"


# The sweep

def model_sweep(make_blocks, amplitudes=AMPLITUDES, jobs=JOBS, say=print):
    """Every side's model edge at every amplitude, in one pool of jobs threads."""
    lock = threading.Lock()
    blocks = {amplitude: make_blocks(amplitude) for amplitude in amplitudes}

    def one(job):
        amplitude, side = job
        found = Found("model", amplitude, side)
        try:
            found.edge = model.model_edge(blocks[amplitude].chain_holds, side)
        except Exception as error:
            found.error = failure(error)
        with lock:
            if found.error:
                say(f"{millivolts(amplitude)} mV, model {label(side)} edge: {found.error}")
            else:
                say(f"{millivolts(amplitude)} mV, {model.describe_model(side, found.edge)}")
        return found

    jobs_list = [(amplitude, side) for amplitude in amplitudes for side in model.SIDES]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, jobs_list))


def circuit_checks(model_found, make_trial, checks=CHECKS, jobs=JOBS, say=print):
    """The circuit's edge at each check, bracketed from the model's edge there."""
    lock = threading.Lock()
    predicted = {(found.amplitude, found.side): found.middle_hz for found in model_found}
    trials = {amplitude: make_trial(amplitude) for amplitude in {amplitude for amplitude, _ in checks}}

    def said(text):
        with lock:
            say(text)

    def one(check):
        amplitude, side = check
        found = Found("check", amplitude, side)
        prediction = predicted.get(check)
        if prediction is None:
            found.error = "no model edge to start from"
            return found
        made = []

        def trial(frequency_hz, ratio):
            verdict = trials[amplitude](frequency_hz, ratio)
            made.append((frequency_hz, verdict))
            return verdict

        try:
            found.edge, _ = model.circuit_edge(
                side, prediction, trial,
                lambda text: said(f"{millivolts(amplitude)} mV, {text}"))
        except Exception as error:
            found.error = failure(error)
        found.trials = made
        return found

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, checks))


# Record

def bench_figures(run):
    """The model bench's own edges at 300 mV from its log in run, or None."""
    path = os.path.join(run, "command.log")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        text = handle.read()
    figures = {}
    for side in model.SIDES:
        found = re.search(rf"(?m)^model_{side.figure} = (\S+)$", text)
        if not found:
            return None
        figures[side] = float(found[1]) * MHZ
    return figures


def cell(found):
    return "failed" if found.middle_hz is None else f"{found.middle_hz / MHZ:.1f}"


def clean(text):
    return " ".join(text.replace("|", "/").split())


def report(setting, run, model_found, checks, commit, cpu, bench=None, date=None):
    """The record as Markdown. cpu is (model, checks) in CPU seconds."""
    amplitudes = sorted({found.amplitude for found in model_found})
    by_key = {(found.amplitude, found.side): found for found in model_found}
    lines = [f"Written by prescaler/amplitude.py (`make amplitude`) on "
             f"{date or datetime.date.today()}.", "",
             "# Lock range against input amplitude", "",
             f"The model's edges come from block runs of the gated chain (the core, the DAC at "
             f"the recorded code and the buffer's INJ driver, fed one cycle of the pulse former's "
             f"output at each trial frequency), bisected in log f from 3.0 GHz toward "
             f"{model.LOWEST / 1e9:g} or {model.HIGHEST / 1e9:g} GHz to a 10 MHz bracket and "
             f"confirmed by chain trials "
             f"{', '.join(str(round(steps * model.RESOLUTION / 1e6)) for steps in model.CONFIRM_STEPS)}"
             f" MHz further toward the band. Only the pulse former's source changes from row to "
             f"row. The decks include copies of the header and cells of the signoff run folder {run} "
             f"({setting['corner']}, {setting['vdd']:g} V), in which the core is "
             f"{setting['core']} and the other blocks are schematics, at commit {commit}. Each "
             "edge is the middle of its bracket, in MHz.", "",
             "| pin amplitude (mV) | " + " | ".join(label(side) for side in model.SIDES) + " |",
             "|---|" + "---|" * len(model.SIDES)]
    for amplitude in amplitudes:
        row = [cell(by_key[(amplitude, side)]) if (amplitude, side) in by_key else "not run"
               for side in model.SIDES]
        lines.append(f"| {millivolts(amplitude)} | " + " | ".join(row) + " |")

    if bench:
        at_300 = [by_key.get((0.3, side)) for side in model.SIDES]
        lines.append("")
        figures = ", ".join(f"{bench[side] / MHZ:.1f}" for side in model.SIDES)
        if all(found and found.middle_hz is not None for found in at_300):
            worst = max(abs(found.middle_hz - bench[found.side]) for found in at_300)
            agreement = ("the same edges" if worst < 0.05 * MHZ
                         else f"edges up to {worst / MHZ:.1f} MHz away")
            lines.append(f"The model bench of that run folder printed {figures} MHz at 300 mV, "
                         f"and this sweep gives {agreement} there.")
        else:
            lines.append(f"The model bench of that run folder printed {figures} MHz at 300 mV.")

    lines += ["", "## Checks by transistors", "",
              "Each check brackets the circuit's edge to 10 MHz, starting from the model's, with "
              "the edge benches' fixed-frequency trials of the whole IP at the same pin amplitude "
              "and the same run folder. The difference is the model's edge less the circuit's, "
              "and the pin column is the least amplitude measured at the pin in the check's "
              "trials.", "",
              "| pin amplitude (mV) | edge | model (MHz) | circuit (MHz) | difference (MHz) "
              "| trials | pin (mV) |",
              "|---|---|---|---|---|---|---|"]
    for found in checks:
        prediction = by_key.get((found.amplitude, found.side))
        model_cell = cell(prediction) if prediction else "not run"
        pin = (f"{min(verdict.pin_mv for _, verdict in found.trials):.1f}"
               if found.trials else "")
        if found.middle_hz is None or prediction is None or prediction.middle_hz is None:
            lines.append(f"| {millivolts(found.amplitude)} | {label(found.side)} | {model_cell} "
                         f"| failed | | {len(found.trials)} | {pin} |")
        else:
            difference = prediction.middle_hz - found.middle_hz
            lines.append(f"| {millivolts(found.amplitude)} | {label(found.side)} | {model_cell} "
                         f"| {cell(found)} | {difference / MHZ:+.1f} | {len(found.trials)} "
                         f"| {pin} |")

    failed = [found for found in list(model_found) + list(checks) if found.error]
    lines += ["", "## Failures", ""]
    if failed:
        lines += ["| pin amplitude (mV) | edge | run | what happened |", "|---|---|---|---|"]
        for found in failed:
            lines.append(f"| {millivolts(found.amplitude)} | {label(found.side)} | {found.kind} "
                         f"| {clean(found.error)} |")
    else:
        lines.append("None. Every model edge and every check was found.")

    model_cpu, check_cpu = cpu
    lines += ["", f"The model's block runs took {model_cpu / 60:.1f} CPU minutes and the checks "
              f"{check_cpu / 60:.1f}, {(model_cpu + check_cpu) / 60:.1f} in all, with at most "
              f"{JOBS} ngspice at a time."]
    return "\n".join(lines) + "\n"


def table_rows(text, heading, path):
    if heading not in text:
        raise AmplitudeError(f"{path}: no table headed {heading}")
    rows = []
    for line in text[text.index(heading):].splitlines()[2:]:
        if not line.startswith("|"):
            break
        rows.append([value.strip() for value in line.strip().strip("|").split("|")])
    if not rows:
        raise AmplitudeError(f"{path}: the table headed {heading} has no rows")
    return rows


def number(value, line, path):
    try:
        return float(value)
    except ValueError:
        raise AmplitudeError(f"{path}: garbled row {' | '.join(line)}") from None


def read_record(path):
    """The record's tables, {mV: {Side: MHz or None}} of the model and the checks as
    (mV, Side, circuit MHz or None), and the run it names as {run, corner, commit}."""
    if not os.path.isfile(path):
        raise AmplitudeError(f"{path}: no such file (run make amplitude)")
    with open(path) as handle:
        text = handle.read()
    named = re.search(r"signoff run folder (\S+) \((\S+), [^)]*\), in which the core is (\w+).*? "
                      r"at commit (\w+)", " ".join(text.split()))
    if not named:
        raise AmplitudeError(f"{path}: names no run folder, corner and commit")
    source = dict(zip(("run", "corner", "core", "commit"), named.groups()))

    heading = "| pin amplitude (mV) | " + " | ".join(label(side) for side in model.SIDES) + " |"
    sweep = {}
    for row in table_rows(text, heading, path):
        if len(row) != 1 + len(model.SIDES):
            raise AmplitudeError(f"{path}: garbled row {' | '.join(row)}")
        edges_mhz = {}
        for side, value in zip(model.SIDES, row[1:]):
            edges_mhz[side] = None if value in ("failed", "not run") else number(value, row, path)
        sweep[number(row[0], row, path)] = edges_mhz

    labels = {label(side): side for side in model.SIDES}
    checks = []
    for row in table_rows(text, "| pin amplitude (mV) | edge | model (MHz) | circuit (MHz) |",
                          path):
        if len(row) != 7 or row[1] not in labels:
            raise AmplitudeError(f"{path}: garbled row {' | '.join(row)}")
        circuit = None if row[3] == "failed" else number(row[3], row, path)
        checks.append((number(row[0], row, path), labels[row[1]], circuit))
    return sweep, checks, source


# Run

def prepare(run, folder, amplitudes):
    """Copies of the run's header and cells in folder, and an empty subfolder for each
    amplitude with its own .spiceinit."""
    setting = run_setting(run)
    os.makedirs(folder, exist_ok=True)
    for key, name in (("header", "header.spice"), ("netlist", "cells.spice")):
        copy = os.path.join(folder, name)
        shutil.copyfile(setting[key], copy)
        setting[key] = copy
    places = {}
    for amplitude in amplitudes:
        place = os.path.join(folder, f"{millivolts(amplitude)}mv")
        # a failed run must not leave an older waveform to be read
        shutil.rmtree(place, ignore_errors=True)
        os.makedirs(place)
        spice.write_spiceinit(place)
        places[amplitude] = place
    return setting, places


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.amplitude")
    parser.add_argument("--run", required=True,
                        help="run folder of a command bench at tt (header.spice, cells.spice)")
    parser.add_argument("--folder", default="build/amplitude", help="where the decks run")
    parser.add_argument("--output", default="doc/amplitude.md")
    args = parser.parse_args(argv)

    commit = commit_of(os.getcwd())
    try:
        setting, places = prepare(args.run, os.path.abspath(args.folder), AMPLITUDES)
    except (MeasureError, OSError) as error:
        print(f"prescaler.amplitude: {error}", file=sys.stderr)
        return 1

    def make_blocks(amplitude):
        return model.Blocks(places[amplitude], setting["header"], setting["netlist"],
                            setting["vdd"], amplitude)

    def make_trial(amplitude):
        return edges.simulated_trial(places[amplitude], setting["header"], setting["netlist"],
                                     setting["vdd"], amplitude)

    start = children_cpu()
    model_found = model_sweep(make_blocks)
    middle = children_cpu()
    checks = circuit_checks(model_found, make_trial)
    end = children_cpu()

    with open(args.output, "w") as handle:
        handle.write(report(setting, args.run, model_found, checks, commit,
                            (middle - start, end - middle), bench_figures(args.run)))
    print(f"{args.output}: model {(middle - start) / 60:.1f} CPU minutes, checks "
          f"{(end - middle) / 60:.1f}")

    failed = [found for found in model_found + checks if found.error]
    for found in failed:
        print(f"prescaler.amplitude: {millivolts(found.amplitude)} mV, {label(found.side)}: "
              f"{found.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
