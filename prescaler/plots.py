"""The datasheet's figures, each a small PNG from one named run folder or record.

Run from the project's root: `python3 -m prescaler.plots KIND SOURCE --output PNG` (make plots).
"""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import numpy as np

from prescaler import amplitude, datasheet, jitter, measure, model, noise, power_codes
from prescaler.measure import MeasureError
from prescaler.tolerance import commit_of

SIZE = (6, 3.5)
DPI = 100
NS = 1e-9
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers, bottom first, with their colours; contacts and vias are too small to show
LAYOUT_LAYERS = (
    ("NWell", (31, 0), "#d9d2b0"),
    ("Activ", (1, 0), "#3c9e3c"),
    ("GatPoly", (5, 0), "#d62728"),
    ("Metal1", (8, 0), "#1f5fbf"),
    ("Metal2", (10, 0), "#9467bd"),
    ("Metal3", (30, 0), "#ff9f1c"),
    ("Metal4", (50, 0), "#17becf"),
    ("Metal5", (67, 0), "#8c564b"),
)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=DPI)
    size = os.path.getsize(path)
    if size > 100_000:
        raise MeasureError(f"{path}: {size} bytes, over 100 kB")
    return size


def run_label(run, bench, corner, commit):
    return f"{bench} bench, {corner}, commit {commit}, run folder {run}"


def deck_parameter(path, name):
    with open(path) as handle:
        found = re.search(rf"(?m)^\.param {name}=(\S+)", handle.read())
    if not found:
        raise MeasureError(f"{path}: no parameter {name}")
    return float(found[1])


# Output waveform

def waveform(run, output, commit):
    """OUT at the flip-flop's clock pin and the source, four output periods of each modulus."""
    deck = os.path.join(run, "run.sp")
    vdd = deck_parameter(deck, "vdd")
    with open(deck) as handle:
        corner = re.match(r"\* run at (\S+),", handle.readline())
    if not corner:
        raise MeasureError(f"{deck}: no corner on its first line")
    wave = measure.read_wave(os.path.join(run, "wave.txt"))
    for column in ("emf", "out"):
        if column not in wave:
            raise MeasureError(f"{run}/wave.txt: no column v({column})")
    t = wave["time"]

    # one window in each counted stretch of the function bench, starting on an output rise
    out_edges = measure.output_edges(t, wave["out"], vdd)
    windows = []
    for ratio, start in ((4, 100 * NS), (5, 300 * NS)):
        first = out_edges[out_edges >= start]
        if first.size < 5:
            raise MeasureError(f"{run}/wave.txt: fewer than five output edges after "
                               f"{start / NS:g} ns")
        windows.append((ratio, first[0] - 0.2 * NS, first[4] + 0.2 * NS))

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (ratio, start, end) in zip(axes, windows):
        inside = (t >= start) & (t <= end)
        axis.plot((t[inside] - start) / NS, wave["emf"][inside], color="#888888", lw=0.8,
                  label="IN, source EMF")
        axis.plot((t[inside] - start) / NS, wave["out"][inside], color="#1f5fbf", lw=1.2,
                  label="OUT")
        axis.set_title(f"/{ratio}, from {start / NS:.1f} ns", fontsize=9)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V", fontsize=8)
    figure.legend(*axes[0].get_legend_handles_labels(), fontsize=7, loc="upper right", ncol=2,
                  frameon=False)
    figure.suptitle("3.0 GHz, 300 mV at the pin", fontsize=9, x=0.3)
    figure.text(0.01, 0.01, run_label(run, "function", corner[1], commit),
                fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, output)


# Power against trim code

def power(record, output, trim_table="bench/trim.spice"):
    table, failed = power_codes.read_record(record)
    with open(trim_table) as handle:
        codes, default = datasheet.recorded_codes(handle.read())
    recorded = codes.get(0, default)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for ratio, colour in ((4, "#1f5fbf"), (5, "#d62728")):
        points = sorted((code, rows[ratio]) for code, rows in table.items() if ratio in rows)
        x = [code for code, _ in points]
        axis.plot(x, [row["total"] for _, row in points], color=colour, lw=1, label=f"/{ratio}")
        for code, row in points:
            axis.plot(code, row["total"], "o", color=colour,
                      markerfacecolor=colour if row["locked"] else "white")
    axis.axhline(0.7, color="#444444", ls="--", lw=0.8, label="limit, 0.7 mW")
    axis.axvline(recorded, color="#888888", ls=":", lw=0.8, label=f"recorded code {recorded}")
    for code in failed:
        axis.annotate("failed", (code, axis.get_ylim()[0]), fontsize=7)
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("supply power (mW)", fontsize=8)
    axis.set_xticks(range(8))
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("tt, 3.0 GHz, 300 mV (open marker: not locked)", fontsize=9)
    figure.text(0.01, 0.01, f"record {record}", fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, output)


# Phase noise

def jitter_quantities(run):
    """What the jitter bench measured, read back from its run folder."""
    vdd = deck_parameter(os.path.join(run, "header.spice"), "vdd")
    wave = measure.read_wave(os.path.join(run, "slopes.txt"))
    quantities = jitter.slopes(wave["time"], wave, vdd)
    quantities["vdd"] = vdd
    with open(os.path.join(run, "noise.log")) as handle:
        log = handle.read()
    for name in ("square_current", "rise_current", "fall_current"):
        quantities[name] = jitter.printed(log, name)
    frequency, amp = jitter.read_spectrum(os.path.join(run, "amp.txt"), ["onoise_spectrum"])
    _, squarer = jitter.read_spectrum(os.path.join(run, "squarer.txt"), ["inoise_spectrum"])
    _, stage = jitter.read_spectrum(os.path.join(run, "stage.txt"), ["inoise_spectrum"])
    quantities.update(frequency=frequency, amp_psd=amp ** 2, squarer_current=squarer ** 2,
                      stage_current=stage ** 2)
    return quantities


def phase_noise_curves(quantities, at):
    """One-sided output phase noise S_phi (rad^2/Hz) at each modulus, as the buffer's share
    and the locked ring's share, in the way that prescaler.jitter integrates them."""
    half = quantities["vdd"] / 2
    frequency = quantities["frequency"]
    squarer = quantities["squarer_current"]
    stage = quantities["stage_current"]
    ring_ramps = [[(half / rise, quantities["rise_current"]),
                   (half / fall, quantities["fall_current"])]
                  for rise, fall in quantities["node_slopes"]]

    curves = {}
    for ratio in jitter.RATIOS:
        f_out = jitter.FIN / ratio
        timing = noise.edge_timing(frequency, quantities["amp_psd"], quantities["amp_slope"],
                                   f_out, at) \
            + noise.ramp_timing(at, jitter.white_floor(squarer),
                                jitter.slow_part(frequency, squarer, at),
                                half / quantities["square_slope"], quantities["square_current"],
                                f_out)
        buffer = (2 * math.pi * f_out) ** 2 * timing
        free = noise.ring_phase_noise(at, f_out, jitter.white_floor(stage),
                                      jitter.slow_part(frequency, stage, at), ring_ramps)
        corner = noise.locking_corner(*jitter.LOCK_BAND, ratio)
        ring = noise.locked_phase_noise(at, np.zeros_like(at), free, ratio, corner)
        curves[ratio] = (buffer, ring, corner)
    return curves


def printed_jitter(run):
    with open(os.path.join(run, "command.log")) as handle:
        return jitter.printed(handle.read(), "jitter_ps")


def phase_noise(run, output, commit, recompute=False):
    if not recompute:
        raise MeasureError("the jitter bench writes no spectrum: --recompute rebuilds it from "
                           f"the .noise and slope files in {run}")
    at = np.logspace(4, 8, 161)
    curves = phase_noise_curves(jitter_quantities(run), at)

    # the curves must give the figure that the bench printed
    worst = max(math.sqrt(noise.integrate(at, buffer + ring)) / (2 * math.pi * jitter.FIN / ratio)
                for ratio, (buffer, ring, _) in curves.items())
    printed = printed_jitter(run)
    if abs(worst * 1e12 - printed) > 0.005 * printed + 1e-4:
        raise MeasureError(f"the curves give {worst * 1e12:.4g} ps rms, the bench printed "
                           f"{printed:.4g}")
    header = os.path.join(run, "header.spice")
    with open(header) as handle:
        corner = handle.readline().lstrip("* ").strip()

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for ratio, colour in ((4, "#1f5fbf"), (5, "#d62728")):
        buffer, ring, corner_hz = curves[ratio]
        axis.semilogx(at, 10 * np.log10((buffer + ring) / 2), color=colour, lw=1.4,
                      label=f"/{ratio}, {jitter.FIN / ratio / 1e6:.0f} MHz out")
        axis.semilogx(at, 10 * np.log10(ring / 2), color=colour, lw=0.7, ls="--",
                      label=f"/{ratio} ring share, corner {corner_hz / 1e6:g} MHz")
    axis.axvspan(*noise.BAND, color="#eeeeee", zorder=0, label="jitter band")
    axis.set_xlabel("offset (Hz)", fontsize=8)
    axis.set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6.5, loc="lower left")
    axis.set_title(f"locked output, 3.0 GHz in, 300 mV: estimate through the model, "
                   f"{printed:.3g} ps rms", fontsize=8.5)
    figure.text(0.01, 0.01, run_label(run, "jitter", corner, commit), fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, output)


# Lock range against amplitude

BAND_MHZ = (2850, 3150)


def lock_amplitude(record, output):
    """The model's four edges against pin amplitude, with the checks by transistors."""
    sweep, checks, source = amplitude.read_record(record)
    levels = sorted(sweep)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axhspan(*BAND_MHZ, color="#cccccc", zorder=0, label="input band")
    for ratio, colour in ((4, "#1f5fbf"), (5, "#d62728")):
        low, high = (amplitude.side_of(ratio, name) for name in ("low", "high"))
        both = [level for level in levels
                if sweep[level][low] is not None and sweep[level][high] is not None]
        axis.fill_between(both, [sweep[level][low] for level in both],
                          [sweep[level][high] for level in both], color=colour, alpha=0.07, lw=0)
        for side, style in ((low, "--"), (high, "-")):
            found = [level for level in levels if sweep[level][side] is not None]
            axis.plot(found, [sweep[level][side] for level in found], style, marker="o", ms=3,
                      color=colour, lw=1, label=f"/{ratio} {side.name} edge, model")

    shown = [(level, mhz) for level, _, mhz in checks if mhz is not None]
    if shown:
        axis.plot(*zip(*shown), "x", color="black", ms=7, mew=1.2, label="circuit, transistors")

    # each amplitude's failures as one line of text, since a failed edge has no point
    failed = {}
    for level in levels:
        failed[level] = [f"/{side.ratio} {side.name}" for side in model.SIDES
                         if sweep[level][side] is None]
    for level, side, mhz in checks:
        if mhz is None:
            failed.setdefault(level, []).append(f"check /{side.ratio} {side.name}")
    for level, names in failed.items():
        if names:
            axis.annotate("failed: " + ", ".join(names), (level, 220), fontsize=6, rotation=90,
                          va="bottom", ha="right")

    axis.set_yscale("log")
    # from the model's span end, 0.2 GHz, so the /4 low edge near 0.28 GHz shows
    axis.set_ylim(model.LOWEST / 1e6, 8000)
    ticks = (200, 300, 500, 1000, 2000, 3000, 5000, 8000)
    axis.set_yticks(ticks, [str(tick) for tick in ticks])
    axis.minorticks_off()
    axis.set_xlabel("pin amplitude (mV)", fontsize=8)
    axis.set_ylabel("input frequency (MHz)", fontsize=8)
    axis.set_xticks(levels)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, loc="center", ncol=2)
    axis.set_title(f"Lock range, model with the {source['core']} core, {source['corner']}",
                   fontsize=9)
    figure.text(0.01, 0.01, f"record {record}, run folder {source['run']}, commit "
                f"{source['commit']}", fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, output)


# Drawn core

def layer_names(pdk_root):
    """Layer names by (layer, datatype) from the kit's KLayout layer properties."""
    names = {}
    path = os.path.join(pdk_root, LAYER_FILE)
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        found = re.match(r"(\d+)/(\d+)", source or "")
        if name and found:
            names[(int(found[1]), int(found[2]))] = name.split(".")[0]
    return names


def layout(gds, output, commit, pdk_root=None):
    import klayout.db as db

    if not os.path.isfile(gds):
        raise MeasureError(f"{gds}: no such file (run make layout)")
    names = layer_names(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    for name, number, _ in LAYOUT_LAYERS:
        if names.get(number) != name:
            raise MeasureError(f"the kit names layer {number[0]}/{number[1]} "
                               f"{names.get(number)!r}, not {name}")
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    box = top.dbbox()

    plt = pyplot()
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch
    figure, axis = plt.subplots(figsize=SIZE)
    handles = []
    for name, (layer, datatype), colour in LAYOUT_LAYERS:
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * source.dbu, point.y * source.dbu)
                     for point in polygon.each_point_hull()] for polygon in region.each()]
        if not polygons:
            continue
        alpha = 0.5 if name.startswith("Metal") else 0.8
        axis.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour,
                                           linewidth=0.2, alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axis.set_xlim(box.left - 0.5, box.right + 0.5)
    axis.set_ylim(box.bottom - 0.5, box.top + 0.5)
    axis.set_aspect("equal")
    axis.set_xlabel("um", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(handles=handles, fontsize=6.5, loc="center left", bbox_to_anchor=(1.01, 0.5),
                frameon=False)
    axis.set_title(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, "
                   f"{box.width() * box.height():.0f} um2 (bounding box)", fontsize=9)
    figure.text(0.01, 0.01, f"{gds}, commit {commit}", fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prescaler.plots")
    parser.add_argument("kind", choices=("waveform", "power", "phase-noise", "layout",
                                         "lock-amplitude"))
    parser.add_argument("source", help="run folder, record or GDS that the figure is drawn from")
    parser.add_argument("--output", required=True)
    parser.add_argument("--commit", help="the run's commit, by default the checkout's")
    parser.add_argument("--recompute", action="store_true",
                        help="phase-noise: rebuild the curve from the jitter run's own files")
    args = parser.parse_args(argv)

    commit = args.commit or commit_of(".")
    try:
        if args.kind == "waveform":
            size = waveform(args.source, args.output, commit)
        elif args.kind == "power":
            size = power(args.source, args.output)
        elif args.kind == "lock-amplitude":
            size = lock_amplitude(args.source, args.output)
        elif args.kind == "phase-noise":
            size = phase_noise(args.source, args.output, commit, args.recompute)
        else:
            size = layout(args.source, args.output, commit)
    except (MeasureError, OSError, KeyError, ElementTree.ParseError) as error:
        print(f"prescaler.plots: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
