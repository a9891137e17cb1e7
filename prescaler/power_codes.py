"""Supply power by block at every trim code, tt, 3.0 GHz and 300 mV, into doc/power_codes.md.

Run from the project's root: `python3 -m prescaler.power_codes --run FOLDER` (make power-codes).
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import resource
import sys

from prescaler import measure, spice, trim
from prescaler.measure import MeasureError
from prescaler.tolerance import commit_of

NS = 1e-9
HARNESS = "bench/harness.spice"
TOP = "circuit/prescaler.spice"
BLOCKS = ("inbuf", "trimdac", "core", "outbuf")
CODES = tuple(range(8))
RATIOS = (4, 5)
STOP = 147.01 * NS

# the power bench's windows, 40 periods of /4 and 40 of /5
POWER_WINDOWS = {4: (22 * NS, 75.333 * NS), 5: (80 * NS, 146.667 * NS)}
# /5 is judged from 85 ns, once the new modulus has surely taken over
LOCK_WINDOWS = {4: (22 * NS, 75 * NS), 5: (85 * NS, 146 * NS)}
SAVED = ("emf", "out") + trim.TRIM_PINS

DECK = """Power by block at code {code}, 3.0 GHz and 300 mV, /4 then /5
.include {header}
.include {netlist}
.param fin=3e9 amp=0.3 t_mc=75.51n
.include {harness}

Vsrc emf 0 sin(0 {{source_gain * amp}} {{fin}} 0)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {{vdd}})
Vmc mc_req 0 pwl(0 0 {{t_mc}} 0 {{t_mc + 4e-11}} {{vdd}})
Vcode code_probe 0 {{trim_code}}

.save v(vdd) i(vdd) {saves} {block_currents}
.tran 20p {stop:g}n

.control
set wr_singlescale
set wr_vecnames
alterparam trim_code = {code}
reset
let trial_code = @vcode[dc]
print trial_code
run
let total = -1000 * v(vdd) * i(vdd)
{blocks}
{measures}
wrdata {wave} {saves}
quit
.endc
.end
"""


class PowerError(MeasureError):
    pass


# Decks

def split_top(text):
    """The top level with a zero-volt source in each block's supply, named V<block>."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in BLOCKS:
            block = words[-1]
            if words.count("VDD") != 1:
                raise PowerError(f"{TOP}: instance of {block} has no single VDD port")
            lines.append(f"V{block} VDD vdd_{block} 0")
            line = " ".join(f"vdd_{block}" if word == "VDD" else word for word in words)
            found.add(block)
        lines.append(line)
    missing = set(BLOCKS) - found
    if missing:
        raise PowerError(f"{TOP}: no instance of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def split_harness(text, top_path):
    """The harness with the top level taken from top_path."""
    include = f".include {TOP}"
    if text.count(include) != 1:
        raise PowerError(f"{HARNESS}: no single line '{include}'")
    return text.replace(include, f".include {top_path}")


def deck(code, header, netlist, harness, wave):
    blocks, measures = [], []
    for block in BLOCKS:
        blocks.append(f"let {block} = 1000 * v(vdd) * i(v.xdut.v{block})")
    for ratio, (start, end) in POWER_WINDOWS.items():
        for name in ("total",) + BLOCKS:
            measures.append(f"meas tran {name}{ratio} avg {name} from={start / NS:g}n "
                            f"to={end / NS:g}n")
    return DECK.format(
        code=code, header=header, netlist=netlist, harness=harness, stop=STOP / NS, wave=wave,
        saves=" ".join(f"v({node})" for node in SAVED),
        block_currents=" ".join(f"i(v.xdut.v{block})" for block in BLOCKS),
        blocks="\n".join(blocks), measures="\n".join(measures))


# Reading a run

def measured(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise PowerError(f"{name}: {len(found)} values in the ngspice log, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise PowerError(f"{name}: {found[0]!r} is not a number") from None


def read_run(log, wave_path, code, vdd):
    """Power of each block and in all (mW), and whether each modulus held lock."""
    if trim.read_code(log, "trial_code") != code:
        raise PowerError(f"ngspice took another code than {code}")
    wave = measure.read_wave(wave_path)
    t = wave["time"]
    if trim.pin_code(t, wave, vdd) != code:
        raise PowerError(f"the trim pins do not read code {code}")
    in_edges = measure.input_edges(t, wave["emf"])
    out_edges = measure.output_edges(t, wave["out"], vdd)

    result = {}
    for ratio in RATIOS:
        power = {name: measured(log, f"{name}{ratio}") for name in ("total",) + BLOCKS}
        power["locked"] = measure.locked(in_edges, out_edges, ratio, *LOCK_WINDOWS[ratio])
        result[ratio] = power
    return result


def run_code(folder, code, header, netlist, harness, vdd):
    name = f"code{code}"
    wave = os.path.join(folder, name + ".txt")
    if os.path.exists(wave):
        os.remove(wave)
    try:
        log = spice.run(folder, name, deck(code, header, netlist, harness, name + ".txt"))
        return read_run(log, wave, code, vdd)
    except MeasureError as error:
        return {"error": str(error)}


# Run folder

def run_setting(run):
    """Header, cells, corner, vdd and core netlist of a command bench's signoff run folder."""
    header, cells = (os.path.join(run, name) for name in ("header.spice", "cells.spice"))
    for path in (header, cells):
        if not os.path.isfile(path):
            raise PowerError(f"{path}: no such file (a command bench's run folder is needed)")
    with open(header) as handle:
        text = handle.read()
    corner = re.match(r"\* (\S+)", text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    if not corner or not vdd:
        raise PowerError(f"{header}: no corner line or vdd parameter")
    with open(cells) as handle:
        core = re.search(r"(?m)^\* core, (\w+)", handle.read())
    return {"header": os.path.abspath(header), "netlist": os.path.abspath(cells),
            "corner": corner[1], "vdd": float(vdd[1]),
            "core": core[1] if core else "unknown"}


# Record

def report(setting, run, results, commit, cpu, date=None):
    lines = [f"Written by prescaler/power_codes.py (`make power-codes`) on "
             f"{date or datetime.date.today()}.", "",
             "# Supply power against trim code", "",
             f"Each code is one ngspice run of the power bench's stimulus (3.0 GHz, 300 mV at "
             f"the pin, /4 from 22 to 75.3 ns and /5 from 80 to 146.7 ns) at {setting['corner']}, "
             f"{setting['vdd']:g} V, with a zero-volt source in each block's supply. The decks "
             f"include the header and cells of the signoff run folder {run}, in which the core is "
             f"{setting['core']} and the other blocks are schematics, at commit {commit}. "
             "Power is in mW, and the blocks add up to the total, because the flip-flop and "
             "the drivers have their own supplies. Locked means that the modulus holds without "
             "a pulse error from 22 to 75 ns (/4) or 85 to 146 ns (/5). "
             f"The runs took {cpu:.0f} CPU s in all. Every run is recorded, whatever it gave.", "",
             "| code | modulus | total | " + " | ".join(BLOCKS) + " | locked |",
             "|---|---|---|" + "---|" * len(BLOCKS) + "---|"]
    for code in sorted(results):
        result = results[code]
        if "error" in result:
            lines.append(f"| {code} | | failed: {result['error']} |" + " |" * len(BLOCKS) + " |")
            continue
        for ratio in RATIOS:
            power = result[ratio]
            lines.append(f"| {code} | /{ratio} | {power['total']:.4f} | " +
                         " | ".join(f"{power[block]:.4f}" for block in BLOCKS) +
                         f" | {'yes' if power['locked'] else 'no'} |")
    return "\n".join(lines) + "\n"


def read_record(path):
    """The table of a record: {code: {ratio: {column: value}}}, and the codes that failed."""
    if not os.path.isfile(path):
        raise PowerError(f"{path}: no such file (run make power-codes)")
    with open(path) as handle:
        text = handle.read()
    heading = "| code | modulus | total | " + " | ".join(BLOCKS) + " | locked |"
    if heading not in text:
        raise PowerError(f"{path}: no table headed {heading}")
    table, failed = {}, {}
    for line in text[text.index(heading):].splitlines()[2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            code = int(cells[0])
            if cells[2].startswith("failed"):
                failed[code] = cells[2]
                continue
            ratio = int(cells[1].lstrip("/"))
            row = {name: float(cells[2 + index]) for index, name in enumerate(("total",) + BLOCKS)}
        except (ValueError, IndexError):
            raise PowerError(f"{path}: garbled row {line!r}") from None
        row["locked"] = cells[-1] == "yes"
        table.setdefault(code, {})[ratio] = row
    if not table:
        raise PowerError(f"{path}: the table has no rows")
    return table, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.power_codes")
    parser.add_argument("--run", required=True,
                        help="run folder of a command bench (header.spice, cells.spice)")
    parser.add_argument("--folder", default="build/power_codes", help="where the decks run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/power_codes.md")
    args = parser.parse_args(argv)

    commit = commit_of(os.getcwd())
    try:
        setting = run_setting(args.run)
        with open(TOP) as handle:
            top = split_top(handle.read())
        with open(HARNESS) as handle:
            harness_text = handle.read()
        folder = os.path.abspath(args.folder)
        os.makedirs(folder, exist_ok=True)
        top_path = os.path.join(folder, "prescaler_split.spice")
        harness_path = os.path.join(folder, "harness_split.spice")
        with open(top_path, "w") as handle:
            handle.write(top)
        with open(harness_path, "w") as handle:
            handle.write(split_harness(harness_text, top_path))
        spice.write_spiceinit(folder)
    except (MeasureError, OSError) as error:
        print(f"prescaler.power_codes: {error}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        runs = pool.map(lambda code: run_code(folder, code, setting["header"], setting["netlist"],
                                              harness_path, setting["vdd"]), CODES)
        results = dict(zip(CODES, runs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    with open(args.output, "w") as handle:
        handle.write(report(setting, args.run, results, commit,
                            usage.ru_utime + usage.ru_stime))
    for code, result in results.items():
        if "error" in result:
            print(f"prescaler.power_codes: code {code}: {result['error']}", file=sys.stderr)
    return 1 if any("error" in result for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
