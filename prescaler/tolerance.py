"""Every bench at tt with the harness at two integration settings, compared in doc/tolerance.md.

Run from the project's root: `python3 -m prescaler.tolerance` (make tolerance).
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

HARNESS = "bench/harness.spice"
EXACT = "bench/exact.spice"
CONFIG = "signoff/prescaler.toml"
NETLIST = re.compile(r"(?m)^Not a sign-off\. (Schematic|Configured|Extracted)")
RELTOL_LINE = re.compile(r"^\.options[ \t]+reltol[ \t]*=[ \t]*\S+[ \t]*$", re.I | re.M)
METHOD_LINE = re.compile(r"^\.options[ \t]+method[ \t]*=[ \t]*\S+[ \t]*$", re.I | re.M)
METHODS = ("gear", "trap")

# Agreement: counts equal, any other figure within RELATIVE of the tighter run or within
# the floor of its unit, whichever is larger.
COUNTS = ("errors", "bad_periods", "unlocked_segments", "code", "code_error", "recorded_code")
RELATIVE = 0.01
FLOORS = {"_ns": (0.05, "0.05 ns"), "_mv": (1.0, "1 mV"), "_mw": (0.01, "0.01 mW"),
          "_pct": (0.5, "0.5 points of duty"), "_db": (0.05, "0.05 dB"), "_mhz": (1.0, "1 MHz"),
          "_v": (0.001, "1 mV on figures in volts")}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


class ToleranceError(RuntimeError):
    pass


# Project copies

def one_line(pattern, text, what, path=HARNESS):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ToleranceError(f"{path} holds {len(found)} '.options {what}=' lines, expected one")


def set_reltol(text, reltol, path=HARNESS):
    """The text with its one reltol line set to reltol."""
    one_line(RELTOL_LINE, text, "reltol", path)
    return RELTOL_LINE.sub(f".options reltol={reltol}", text)


def parse_setting(text):
    """'gear,1e-4' as (method, reltol)."""
    method, comma, reltol = text.partition(",")
    if not comma or method not in METHODS:
        raise ToleranceError(f"setting {text!r} is not METHOD,RELTOL with METHOD in {METHODS}")
    spice_number(reltol)
    return method, reltol


def read_setting(path):
    """(method, reltol) of a file's one method line and one reltol line."""
    with open(path) as handle:
        text = handle.read()
    one_line(METHOD_LINE, text, "method", path)
    one_line(RELTOL_LINE, text, "reltol", path)
    return (METHOD_LINE.search(text).group(0).split("=")[1].strip(),
            RELTOL_LINE.search(text).group(0).split("=")[1].strip())


def set_integration(text, setting, path=HARNESS):
    """The text with its one method line and its one reltol line set."""
    method, reltol = setting
    one_line(METHOD_LINE, text, "method", path)
    return METHOD_LINE.sub(f".options method={method}", set_reltol(text, reltol, path))


def change_lines(folder, path, change, lines):
    """Rewrite folder/path by change, which may alter at most lines lines."""
    target = os.path.join(folder, path)
    with open(target) as handle:
        text = handle.read()
    changed = change(text)
    before, after = text.splitlines(), changed.splitlines()
    if len(before) != len(after) or sum(a != b for a, b in zip(before, after)) > lines:
        raise ToleranceError(f"the change to {path} touched more than {lines} lines")
    with open(target, "w") as handle:
        handle.write(changed)


def build_layout(folder):
    """Build the drawn layout in a copy, whose build/ folder is not copied."""
    makefile = os.path.join(folder, "Makefile")
    if not os.path.isfile(makefile):
        return
    with open(makefile) as handle:
        if not re.search(r"^layout:", handle.read(), re.M):
            return
    done = subprocess.run(["make", "-s", "layout"], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise ToleranceError(f"make layout failed in {folder}: {done.stderr.strip()[-300:]}")


def copy_changed(root, folder, path, change, lines=1):
    """Copy the project's working tree to folder, with at most lines lines of path changed,
    and build its layout."""
    ignore = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")
    shutil.copytree(root, folder, ignore=ignore)
    change_lines(folder, path, change, lines)
    build_layout(folder)


def copy_project(root, folder, setting):
    """Copy the project's working tree to folder with the harness's method and reltol set,
    and bench/exact.spice set alike, so a bench that includes it runs at the setting too."""
    copy_changed(root, folder, HARNESS, lambda text: set_integration(text, setting), 2)
    if os.path.isfile(os.path.join(folder, EXACT)):
        change_lines(folder, EXACT, lambda text: set_integration(text, setting, EXACT), 2)


def runs_exact(root, bench):
    """Whether a bench's deck, or the module of a command bench, includes bench/exact.spice."""
    if "deck" in bench:
        path = os.path.join(root, bench["deck"])
    else:
        match = re.search(r"-m\s+([\w.]+)", bench.get("command", ""))
        if not match:
            raise ToleranceError(f"{bench['name']}: neither a deck nor a python -m command")
        path = os.path.join(root, *match.group(1).split(".")) + ".py"
    with open(path) as handle:
        return f".include {EXACT}" in handle.read()


# Simulated time

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ToleranceError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def simulated_time(deck):
    """Transient time in seconds that a deck asks for, and its number of transient runs.

    Each control-block `run` repeats the .tran line, each `tran` command adds its own stop
    time, and foreach loops multiply what they hold. Any other loop fails.
    """
    default = None
    other = False
    total, runs = 0.0, 0
    loops = []
    control = False
    for line in deck.splitlines():
        words = line.strip().lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif words[0] == ".tran":
            if len(words) < 3:
                raise ToleranceError(f"unread .tran line: {line.strip()}")
            default = spice_number(words[2])
        elif words[0] in (".ac", ".dc", ".op", ".noise", ".tf", ".pz", ".sp"):
            other = True
        elif control:
            repeat = 1
            for count in loops:
                repeat *= count
            if words[0] == "foreach":
                if len(words) < 3:
                    raise ToleranceError(f"unread foreach line: {line.strip()}")
                loops.append(len(words) - 2)
            elif words[0] in ("while", "repeat", "dowhile", "if"):
                raise ToleranceError(f"cannot count the runs of a '{words[0]}' block")
            elif words[0] == "end":
                if not loops:
                    raise ToleranceError("'end' without foreach")
                loops.pop()
            elif words[0] == "run":
                if default is None:
                    if other:
                        continue
                    raise ToleranceError("'run' with no analysis line")
                total += repeat * default
                runs += repeat
            elif words[0] == "tran":
                if len(words) < 3:
                    raise ToleranceError(f"unread tran command: {line.strip()}")
                total += repeat * spice_number(words[2])
                runs += repeat
    if default is not None and runs == 0 and ".control" not in deck.lower():
        total, runs = default, 1
    return total, runs


def stopped_run(directory, name, text):
    """Simulated time and time points of a pipe-mode trial that ended at a stop condition,
    from the waveform it wrote last. ngspice prints no row count for a run that is paused
    and never resumed to its end."""
    if not re.search(r"condition met: stop", text):
        return None
    written = re.findall(r"-> wrdata (\S+)", text)
    if not written:
        raise ToleranceError(f"{name}: stopped early and wrote no waveform")
    path = os.path.join(directory, written[-1])
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle.readlines()[1:] if line.strip()]
        end = float(rows[-1][0])
    except (OSError, IndexError, ValueError):
        raise ToleranceError(f"{name}: stopped early, and its waveform {written[-1]} "
                             f"cannot be read") from None
    return end, len(rows)


def run_folder_time(folder):
    """Simulated time and time points of every deck that ngspice ran under folder, checked
    against the count of transient solutions in each deck's log."""
    total = 0.0
    points = 0
    decks = 0
    for directory, _, names in os.walk(folder):
        for name in sorted(names):
            stem, extension = os.path.splitext(name)
            log = os.path.join(directory, stem + ".log")
            if extension not in (".sp", ".spice") or not os.path.isfile(log):
                continue
            with open(os.path.join(directory, name)) as handle:
                seconds, runs = simulated_time(handle.read())
            with open(log) as handle:
                text = handle.read()
            solved = text.count("Initial Transient Solution")
            if solved != runs:
                raise ToleranceError(f"{name}: {runs} transient runs planned, {solved} in its log")
            rows = [int(count) for count in re.findall(r"^No\. of Data Rows : (\d+)", text, re.M)]
            stopped = stopped_run(directory, name, text) if runs == 1 and not rows else None
            if stopped:
                seconds, rows = stopped[0], [stopped[1]]
            if len(rows) < runs:
                raise ToleranceError(f"{name}: {runs} transient runs but {len(rows)} row counts")
            total += seconds
            points += sum(rows) if runs else 0
            decks += 1
    if decks == 0:
        raise ToleranceError(f"no deck with a log under {folder}")
    return total, points


# Runs

def read_figures(output, bench, corner):
    """Figures from signoff sim's line 'BENCH CORNER: name=value, ...'. A figure printed
    more than once comes as 'low..high' and is kept as the pair."""
    lines = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.M)
    if len(lines) != 1:
        raise ToleranceError(f"{bench}: {len(lines)} figure lines in signoff's output, expected one")
    figures = {}
    for item in lines[0].split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise ToleranceError(f"{bench}: unread figure {item!r}")
        try:
            ends = tuple(float(end) for end in value.split(".."))
            figures[name.strip()] = ends[0] if len(ends) == 1 else ends
        except ValueError:
            raise ToleranceError(f"{bench}: figure {name.strip()} is {value!r}") from None
    if not figures:
        raise ToleranceError(f"{bench}: no figures")
    return figures


def core_netlist(out):
    """'extracted' or 'schematic', from the first line of the core netlist that a run used."""
    try:
        with open(os.path.join(out, "netlists", "core.spice")) as netlist:
            first = netlist.readline()
    except OSError:
        return None
    return "extracted" if "extracted" in first.lower() else "schematic"


def netlist_words(netlists, cores):
    """The sentence's words for the netlists of a set of runs."""
    words = f"{' and '.join(sorted(netlists - {None}) or ['unknown'])} netlists, as signoff names them"
    cores = sorted(cores - {None}) or ["unknown"]
    return words + f", with the core {' or '.join(cores)} (the first line of its netlist)"


def simulate(folder, bench, corner):
    """One `signoff sim` in a project copy: figures, CPU seconds and simulated seconds."""
    out = os.path.join("build", "tolerance", bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", out]
    log_path = os.path.join(folder, "build", f"tolerance.{bench}.log")
    os.makedirs(os.path.dirname(log_path), exist_ok=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as log:
        output = log.read()
    netlist = NETLIST.search(output)
    result = {"cpu": usage.ru_utime + usage.ru_stime, "status": process.returncode,
              "log": log_path, "netlist": netlist[1].lower() if netlist else None,
              "core": core_netlist(os.path.join(folder, out))}
    try:
        result["figures"] = read_figures(output, bench, corner)
        result["simulated"], result["points"] = run_folder_time(os.path.join(folder, out))
    except ToleranceError as error:
        result["error"] = str(error)
    return result


# Comparison

def margin(name, value):
    floor = next((floor for suffix, (floor, _) in FLOORS.items() if name.endswith(suffix)), 0.0)
    return max(RELATIVE * abs(value), floor)


def is_count(name):
    return name in COUNTS or name.startswith("errors")


def agrees(name, tight, loose):
    if isinstance(tight, tuple) or isinstance(loose, tuple):
        return (isinstance(tight, tuple) and isinstance(loose, tuple) and len(tight) == len(loose)
                and all(agrees(name, a, b) for a, b in zip(tight, loose)))
    if is_count(name):
        return tight == loose
    return abs(tight - loose) <= margin(name, tight)


def compare(tight, loose):
    """Per figure (name, tight, loose, agrees), and whether the bench agrees as a whole."""
    rows = []
    for name in sorted(set(tight) | set(loose)):
        if name in tight and name in loose:
            rows.append((name, tight[name], loose[name], agrees(name, tight[name], loose[name])))
        else:
            rows.append((name, tight.get(name), loose.get(name), False))
    return rows, bool(rows) and all(row[3] for row in rows)


# Report

def number(value):
    if value is None:
        return "missing"
    if isinstance(value, tuple):
        return "..".join(f"{end:.5g}" for end in value)
    return f"{value:.5g}"


def label(setting):
    method, reltol = setting
    return f"{method} {reltol}"


def report(results, settings, corner, commit, ci_setting=None):
    tight, loose = (label(setting) for setting in settings)
    runs = [run for first, second, _, _ in results.values() for run in (first, second)]
    netlists = netlist_words({run.get("netlist") for run in runs}, {run.get("core") for run in runs})
    lines = [
        "# Integration tolerance",
        "",
        f"The reference integration is {tight} (method and reltol), and {loose} is faster. "
        f"A bench may run at {loose} only where every figure that it prints at {corner} "
        f"agrees with the run at {tight}. The runs below were made by `make tolerance` on two "
        "copies of the project that differ only in the harness's method and reltol lines, at "
        f"commit {commit}. Each is one `signoff sim` at {corner} on {netlists}, "
        "without mismatch samples, "
        "with several runs sharing the machine at a time. CPU time is that of signoff and its "
        "ngspice runs, and it grows with the machine's other load, so the count of accepted "
        "time points is given too. A lock-edge trial that stops at its first bad period counts "
        "the time and points up to its stop, read from the waveform that it wrote last. Both copies set bench/exact.spice like the harness, so "
        "a bench that includes it is compared too; the last column says which setting CI "
        "runs it at.",
        "",
        "Pulse counts and codes must be equal. Every other figure must agree within "
        f"{RELATIVE:.0%} of its value at {tight}, or within an absolute floor where that "
        "is larger (" + ", ".join(text for _, text in FLOORS.values()) + ").",
        "",
        "## Benches",
        "",
        f"| bench | simulated | CPU at {tight} | CPU at {loose} | time points at {tight} "
        f"| time points at {loose} | figures agree | in CI |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for bench, (first, second, rows, same) in results.items():
        if "error" in first or "error" in second:
            verdict = "no comparison, a run failed"
        else:
            verdict = "yes" if same else "no"
        simulated = first.get("simulated")
        lines.append(f"| {bench} | {'unknown' if simulated is None else f'{simulated * 1e9:.0f} ns'} "
                     f"| {first['cpu']:.0f} s | {second['cpu']:.0f} s | {first.get('points', 'unknown')} "
                     f"| {second.get('points', 'unknown')} | {verdict} "
                     f"| {(ci_setting or {}).get(bench, 'unknown')} |")
    total_first = sum(item[0]["cpu"] for item in results.values())
    total_second = sum(item[1]["cpu"] for item in results.values())
    lines += [f"| all | | {total_first:.0f} s | {total_second:.0f} s | | | | |", ""]

    lines += ["## Figures", ""]
    for bench, (first, second, rows, same) in results.items():
        lines += [f"### {bench}", ""]
        for result, setting in ((first, tight), (second, loose)):
            if "error" in result:
                lines += [f"The run at {setting} failed: {result['error']}.", ""]
        if not rows:
            continue
        lines += [f"| figure | {tight} | {loose} | agrees |", "|---|---|---|---|"]
        for name, value_first, value_second, same_figure in rows:
            lines.append(f"| {name} | {number(value_first)} | {number(value_second)} | "
                         f"{'yes' if same_figure else 'no'} |")
        lines.append("")
    return "\n".join(lines)


def bench_entries(root):
    with open(os.path.join(root, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    return {bench["name"]: bench for bench in config.get("bench", [])}


def commit_of(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.tolerance")
    parser.add_argument("--bench", action="append", help="default: every bench of the configuration")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tight", default="gear,1e-4", help="METHOD,RELTOL of the reference")
    parser.add_argument("--loose", default="trap,3e-4", help="METHOD,RELTOL to compare")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--scratch", help="folder for the copies, outside the repository")
    parser.add_argument("--output", default="doc/tolerance.md")
    args = parser.parse_args(argv)

    root = os.getcwd()
    commit = commit_of(root)
    try:
        entries = bench_entries(root)
        benches = args.bench or list(entries)
        if not benches:
            raise ToleranceError(f"{CONFIG} lists no bench")
        unknown = [name for name in benches if name not in entries]
        if unknown:
            raise ToleranceError(f"{CONFIG} has no bench {', '.join(unknown)}")
        in_ci = {HARNESS: label(read_setting(os.path.join(root, HARNESS)))}
        if os.path.isfile(os.path.join(root, EXACT)):
            in_ci[EXACT] = label(read_setting(os.path.join(root, EXACT)))
        ci_setting = {name: in_ci[EXACT if runs_exact(root, entries[name]) else HARNESS]
                      for name in benches}
        scratch = os.path.realpath(args.scratch or tempfile.mkdtemp(prefix="prescaler-tolerance-"))
        if os.path.commonpath([scratch, os.path.realpath(root)]) == os.path.realpath(root):
            raise ToleranceError(f"{scratch} is inside the repository")
        settings = (parse_setting(args.tight), parse_setting(args.loose))
        if settings[0] == settings[1]:
            raise ToleranceError("the two settings are the same")
        copies = {}
        for setting in settings:
            copies[setting] = os.path.join(scratch, "_".join(setting))
            copy_project(root, copies[setting], setting)
    except (ToleranceError, OSError) as error:
        print(f"prescaler.tolerance: {error}", file=sys.stderr)
        return 1
    print(f"copies in {scratch}")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench in benches:
            for setting in settings:
                jobs[(bench, setting)] = pool.submit(simulate, copies[setting], bench, args.corner)
        for (bench, setting), job in jobs.items():
            result = job.result()
            print(f"{bench} at {label(setting)}: {result['cpu']:.0f} s CPU"
                  + (f", {result['error']}" if "error" in result else ""))

    results = {}
    failed = False
    for bench in benches:
        first, second = jobs[(bench, settings[0])].result(), jobs[(bench, settings[1])].result()
        if "error" in first or "error" in second:
            failed = True
            rows, same = [], False
        else:
            rows, same = compare(first["figures"], second["figures"])
        results[bench] = (first, second, rows, same)

    with open(args.output, "w") as handle:
        handle.write(report(results, settings, args.corner, commit, ci_setting) + "\n")
    print(f"wrote {args.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
