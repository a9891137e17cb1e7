import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import measure, post, results  # noqa: E402
from cases import synth  # noqa: E402


# pulses before a late first edge

def test_late_start_counts_the_missing_pulses():
    in_edges = synth.sine_edges(300e-9)
    on_time = synth.output_from_periods(in_edges, [4] * 110, first=2.0)
    assert post.counted_errors(in_edges, on_time, 4, 0.0, 100) == 0

    # dead for 10 periods after start, then clean
    late = synth.output_from_periods(in_edges, [4] * 110, first=42.0)
    assert post.counted_errors(in_edges, late, 4, 0.0, 100) == 10


def test_late_start_keeps_the_window_end():
    # the window spans 880 of the 899 input cycles, so it must not move with the late edge
    in_edges = synth.sine_edges(300e-9)
    late = synth.output_from_periods(in_edges, [4] * 230, first=42.0)
    assert post.counted_errors(in_edges, late, 4, 0.0, 220) == 10

    slipped = synth.output_from_periods(in_edges, [4] * 100 + [5] + [4] * 129, first=42.0)
    assert post.counted_errors(in_edges, slipped, 4, 0.0, 220) == 11


def test_dead_output_counts_every_period():
    in_edges = synth.sine_edges(300e-9)
    assert post.counted_errors(in_edges, np.array([]), 5, 10e-9, 100) == 100


# function bench figures from a file

def run_post(monkeypatch, tmp_path, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synth.VDD))
    status = post.main(argv)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def function_wave(path, fourth_ratio=4, fifth_ratio=5):
    t_end = 380e-9
    in_edges = synth.sine_edges(t_end)
    first = synth.output_from_periods(in_edges, [fourth_ratio] * 118, first=12.0)
    second = synth.output_from_periods(in_edges, [fifth_ratio] * 104, first=580.0)
    rises = np.concatenate((first, second))
    _, breakpoints = synth.clock(np.zeros(1), rises)
    t = synth.time_grid(t_end, breakpoints=breakpoints)
    vclk, _ = synth.clock(t, rises)
    synth.write_wave(path, {"time": t, "v(emf)": synth.sine(t, dc=0.0), "v(out)": vclk})


def test_function_clean(monkeypatch, tmp_path, capsys):
    function_wave(tmp_path / "wave.txt")
    status, figures = run_post(monkeypatch, tmp_path, capsys,
                               ["function", "--start4", "25", "--start5", "198"])
    assert status == 0
    assert figures == {"errors4": 0, "errors5": 0, "errors": 0}


def test_function_swapped_moduli_fail(monkeypatch, tmp_path, capsys):
    function_wave(tmp_path / "wave.txt", fourth_ratio=5, fifth_ratio=4)
    status, figures = run_post(monkeypatch, tmp_path, capsys,
                               ["function", "--start4", "25", "--start5", "198"])
    assert status == 0
    assert figures["errors4"] > 0 and figures["errors5"] > 0


def test_function_missing_wave_fails(monkeypatch, tmp_path, capsys):
    status, figures = run_post(monkeypatch, tmp_path, capsys,
                               ["function", "--start4", "25", "--start5", "198"])
    assert status == 1
    assert figures == {}


# chirp bench figures from a file

def chirp_wave(path, lengths, duty=0.5, columns="emf out"):
    """A 2.85 to 3.15 GHz chirp at emf and an output whose periods are lengths of its
    own cycles. columns names the saved nodes in their order."""
    t_end = 300e-9

    def source(t):
        return synth.chirp(t, 2.85e9, 3.15e9, 250e-9, dc=0.0)

    coarse = synth.time_grid(t_end)
    in_edges = measure.input_edges(coarse, source(coarse))
    rises = synth.output_from_periods(in_edges, lengths, first=12.0)
    _, breakpoints = synth.clock(np.zeros(1), rises, duty)
    t = synth.time_grid(t_end, breakpoints=breakpoints)
    nodes = {
        "emf": source(t),
        "out": synth.clock(t, rises, duty)[0],
        "pin_in": 0.6 + 0.296 / 0.3 * source(t),
        "inj": np.full(t.size, 0.4),
    }
    synth.write_wave(path, {"time": t} | {f"v({name})": nodes[name] for name in columns.split()})


CHIRP4 = ["chirp", "--ratio", "4", "--start", "25"]


@pytest.mark.parametrize("columns", ["emf out", "emf pin_in out", "out inj pin_in emf"])
def test_chirp_with_extra_columns(monkeypatch, tmp_path, capsys, columns):
    chirp_wave(tmp_path / "wave.txt", [4] * 240, duty=0.42, columns=columns)
    status, figures = run_post(monkeypatch, tmp_path, capsys, CHIRP4)
    assert status == 0
    assert figures["errors"] == 0
    assert figures["duty_worst_pct"] == pytest.approx(42.0, abs=0.5)


@pytest.mark.parametrize("step", [1, -1])
def test_chirp_counts_one_slip_once(monkeypatch, tmp_path, capsys, step):
    lengths = [4] * 240
    lengths[120] = 4 + step
    chirp_wave(tmp_path / "wave.txt", lengths, columns="emf pin_in out")
    status, figures = run_post(monkeypatch, tmp_path, capsys, CHIRP4)
    assert status == 0
    assert figures["errors"] == 1


@pytest.mark.parametrize("case", ["absent", "no output column", "truncated"])
def test_chirp_bad_wave_fails(monkeypatch, tmp_path, capsys, case):
    path = tmp_path / "wave.txt"
    chirp_wave(path, [4] * 240, columns="emf pin_in" if case == "no output column" else "emf out")
    if case == "absent":
        path.unlink()
    elif case == "truncated":
        path.write_text(path.read_text()[:-30])
    status, figures = run_post(monkeypatch, tmp_path, capsys, CHIRP4)
    assert status == 1
    assert figures == {}


# draw bench figures: the chirp's errors and the INJ pulses

def draw_wave(path, lengths, inj_width, inj5_width):
    chirp_wave(path, lengths, columns="emf out")
    wave = measure.read_wave(path)
    t = wave["time"]
    in_edges = measure.input_edges(t, wave["emf"])

    def train(width, peak):
        v = np.zeros(t.size)
        for edge in in_edges:
            v = np.where((t > edge) & (t < edge + width), peak, v)
        return v

    synth.write_wave(path, {"time": t, "v(emf)": wave["emf"], "v(out)": wave["out"],
                            "inj": train(inj_width, 1.15), "inj5": train(inj5_width, 1.1)})


DRAW5 = ["draw", "--ratio", "5", "--start", "25"]


def test_draw_prints_errors_and_pulses(monkeypatch, tmp_path, capsys):
    draw_wave(tmp_path / "wave.txt", [5] * 190, 105e-12, 98e-12)
    status, figures = run_post(monkeypatch, tmp_path, capsys, DRAW5)
    assert status == 0
    assert figures["errors"] == 0
    assert figures["inj_width_ps"] == pytest.approx(105, abs=7)
    assert figures["inj5_width_ps"] == pytest.approx(98, abs=7)
    assert figures["inj_peak_v"] == pytest.approx(1.15) and figures["inj5_peak_v"] == pytest.approx(1.1)


def test_draw_counts_a_slip(monkeypatch, tmp_path, capsys):
    lengths = [5] * 190
    lengths[100] = 6
    draw_wave(tmp_path / "wave.txt", lengths, 105e-12, 98e-12)
    status, figures = run_post(monkeypatch, tmp_path, capsys, DRAW5)
    assert status == 0
    assert figures["errors"] == 1


def test_draw_without_inj5_fails(monkeypatch, tmp_path, capsys):
    chirp_wave(tmp_path / "wave.txt", [5] * 190, columns="emf out inj")
    status, figures = run_post(monkeypatch, tmp_path, capsys, DRAW5)
    assert status == 1
    assert "inj5_width_ps" not in figures


# stability figures from an .ac sweep

def gain_file(path, pole, peak_db=0.0):
    frequency = np.logspace(6, np.log10(30e9), 400)
    ratio = frequency / pole
    gain = 20 * np.log10(10 * ratio / np.sqrt(1 + ratio**2))
    gain += peak_db * np.exp(-np.log(frequency / 2e9) ** 2)
    synth.write_wave(path, {"frequency": frequency, "gain": gain})


@pytest.mark.parametrize("pole", [20e6, 45e6])
def test_stability_pole(monkeypatch, tmp_path, capsys, pole):
    gain_file(tmp_path / "gain.txt", pole)
    status, figures = run_post(monkeypatch, tmp_path, capsys, ["stability"])
    assert status == 0
    # a one-pole high-pass: the -3 dB point against 300 MHz sits just above the pole
    assert figures["pole_mhz"] == pytest.approx(pole / 1e6, rel=0.03)
    # peaking is read against the gain at 300 MHz, still a little under the pass band
    ratio = 300e6 / pole
    assert figures["peaking_db"] == pytest.approx(-20 * np.log10(ratio / np.sqrt(1 + ratio**2)),
                                                  abs=0.01)


def test_stability_peaking(monkeypatch, tmp_path, capsys):
    gain_file(tmp_path / "gain.txt", 20e6, peak_db=1.5)
    status, figures = run_post(monkeypatch, tmp_path, capsys, ["stability"])
    assert status == 0
    assert figures["peaking_db"] == pytest.approx(1.5, abs=0.05)


def test_stability_short_sweep_fails(monkeypatch, tmp_path, capsys):
    frequency = np.logspace(7, 9, 50)
    synth.write_wave(tmp_path / "gain.txt", {"frequency": frequency, "gain": np.zeros(50)})
    status, _ = run_post(monkeypatch, tmp_path, capsys, ["stability"])
    assert status == 1


# modulus control figures

def test_mc_block_without_switch_fails(monkeypatch, tmp_path, capsys):
    t_end = 60e-9
    in_edges = synth.sine_edges(t_end)
    rises = synth.output_from_periods(in_edges, [4] * 40, first=2.0)
    _, breakpoints = synth.clock(np.zeros(1), rises)
    t = synth.time_grid(t_end, breakpoints=breakpoints)
    vclk, _ = synth.clock(t, rises)
    low = np.zeros_like(t)
    synth.write_wave(tmp_path / "wave.txt", {"time": t, "v(emf)": synth.sine(t, dc=0.0),
                                             "v(out)": vclk, "v(mc)": low, "mcb": low + synth.VDD})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synth.VDD))
    assert post.main(["mc", "--changes", "0", "--block", "5", "50"]) == 1
    assert "no MC switch in the block" in capsys.readouterr().err


# results table

LIMITS_TOML = """kind = "models"

[[spec]]
name = "duty"
figure = "chirp4.duty_worst_pct"
min = 35
max = 65
unit = "%"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 0.7
unit = "mW"

[[spec]]
name = "margin"
figure = "edges4.wide_margin_mhz"
min = 0
unit = "MHz"

[[spec]]
name = "sensitivity"
figure = "sens4.vmin_mv"
max = 150
unit = "mV"
"""

README_TEXT = f"# Prescaler\n\n## Results\n\n{results.BEGIN}\nold\n{results.END}\n\n## Use\n"

CELLS = {
    "core.schematic.spice": "* core\n.subckt core A B\nR1 A B 1k\n.ends core\n",
    "outbuf.schematic.spice": "* outbuf\n.subckt outbuf A B\nR1 A B 2k\n.ends outbuf\n",
    "inbuf.spice": "* inbuf, extracted by Magic\n.subckt inbuf A B\nR1 A B 3k\n.ends inbuf\n",
}


def project(root, values):
    """A project tree with the limits above, an empty pending list and values.csv."""
    (root / "signoff").mkdir()
    (root / "signoff/prescaler.limits.toml").write_text(LIMITS_TOML)
    (root / "signoff/prescaler.toml").write_text('include = "signoff/prescaler.limits.toml"\n')
    (root / "signoff/pending").write_text("# open items\n")
    (root / "README.md").write_text(README_TEXT)
    build = root / results.BUILD
    (build / "spec").mkdir(parents=True)
    (build / "netlists").mkdir()
    for name, text in CELLS.items():
        (build / "netlists" / name).write_text(text)
    if values is not None:
        (root / results.VALUES).write_text(values)
    return build


def sens_run(build, corner, pieces, log="vmin_mv = 140.5\n"):
    folder = build / "spec" / "sens4" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    if pieces is not None:
        (folder / "cells.spice").write_text("* The cells of bench sens4\n" + "\n".join(pieces))


def table_rows(root):
    text = (root / "README.md").read_text()
    assert text.startswith("# Prescaler\n") and text.endswith("\n## Use\n")
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "row":
            rows[cells[0]] = dict(zip(["limit", "tt", "worst", "where", "from", "status"], cells[1:]))
    return rows


VALUES_HEADER = "row,where,value,unit,netlist\n"


def test_results_carry_the_netlist_column(tmp_path):
    project(tmp_path, VALUES_HEADER
            + "duty,tt,52.1,%,configured\nduty,ss_cold,60.2,%,configured\n"
            + "power,tt,0.37,mW,schematic\n")
    assert results.main(tmp_path) == 0
    rows = table_rows(tmp_path)
    assert rows["duty"]["from"] == "configured"
    assert rows["duty"]["tt"] == "52.1" and rows["duty"]["worst"] == "60.2"
    assert rows["power"]["from"] == "schematic"
    assert rows["margin"]["worst"] == "not built" and rows["margin"]["from"] == ""


def test_results_log_rows_read_the_run_folders(tmp_path):
    build = project(tmp_path, VALUES_HEADER + "power,tt,0.37,mW,schematic\n")
    sens_run(build, "tt", [CELLS["core.schematic.spice"], CELLS["inbuf.spice"]])
    sens_run(build, "ss_cold", [CELLS["outbuf.schematic.spice"]], log="no lock\n")
    assert results.main(tmp_path) == 0
    row = table_rows(tmp_path)["sensitivity"]
    assert row["tt"] == "140.5" and row["worst"] == "no value at ss_cold"
    assert row["from"] == "schematic"


@pytest.mark.parametrize("case, expected", [
    ("extracted only", "configured"),
    ("foreign line", "unknown"),
    ("no cells file", "unknown"),
    ("runs differ", "unknown"),
])
def test_results_log_rows_never_guess_the_netlist(tmp_path, case, expected):
    build = project(tmp_path, VALUES_HEADER + "power,tt,0.37,mW,schematic\n")
    pieces = [CELLS["inbuf.spice"]]
    if case == "foreign line":
        pieces.append("XM1 d g s b sg13_lv_nmos w=1u l=0.13u")
    sens_run(build, "tt", None if case == "no cells file" else pieces)
    if case == "runs differ":
        sens_run(build, "ss_cold", [CELLS["core.schematic.spice"]])
    assert results.main(tmp_path) == 0
    assert table_rows(tmp_path)["sensitivity"]["from"] == expected


@pytest.mark.parametrize("values", [
    None,
    "row,where,value,unit\nduty,tt,52.1,%\n",
    VALUES_HEADER + "duty,tt,52.1,%\n",
    VALUES_HEADER + "duty,tt,fifty,%,schematic\n",
])
def test_results_bad_values_file_fails(tmp_path, capsys, values):
    project(tmp_path, values)
    assert results.main(tmp_path) == 1
    assert "prescaler.results" in capsys.readouterr().err
    assert (tmp_path / "README.md").read_text() == README_TEXT


@pytest.mark.parametrize("row, values, expected", [
    ({"min": 35, "max": 65}, [40.0, 63.0], (63.0, "b")),
    ({"min": 35, "max": 65}, [63.0, 40.0], (63.0, "a")),
    ({"min": 35, "max": 65}, [37.0, 60.0], (37.0, "a")),
    ({"min": 35, "max": 65}, [60.0, 37.0], (37.0, "b")),
    ({"min": 35, "max": 65}, [30.0, 64.0], (30.0, "a")),
    ({"max": 0.7}, [0.5, 0.6], (0.6, "b")),
    ({"max": 0.7}, [0.6, 0.5], (0.6, "a")),
    ({"min": 0}, [-20.0, 30.0], (-20.0, "a")),
    ({"min": 0}, [30.0, -20.0], (-20.0, "b")),
])
def test_results_worst_in_both_orders(row, values, expected):
    records = [{"value": value, "where": where} for value, where in zip(values, "ab")]
    assert results.worst(row, records) == expected


# bias settling with the ring's ripple

def bias_wave(path, start, tau, t_end=35e-9, enable=2e-9, final=0.4):
    t = synth.time_grid(t_end, step=5e-12)
    after = np.maximum(t - enable, 0.0)
    ripple = 0.005 * np.sin(2 * np.pi * synth.F_IN * t)
    pbias = final + (start - final) * np.exp(-after / tau) + ripple
    nbias = np.where(t < enable, 0.0, 0.45) + ripple
    synth.write_wave(path, {"time": t, "v(pbias)": pbias, "v(nbias)": nbias})


def window_settle(start, tau, final=0.4, span=1.33e-9, tolerance=0.005):
    # the window mean of an exponential is the exponential scaled by tau / span (e^(span / tau) - 1)
    scale = tau / span * (math.exp(span / tau) - 1)
    return tau * math.log(abs(start - final) * scale / tolerance)


@pytest.mark.parametrize("start, tau", [(0.45, 2e-9), (0.3, 3e-9)])
def test_bias_settle_reads_the_window_mean(monkeypatch, tmp_path, capsys, start, tau):
    bias_wave(tmp_path / "bias_code3.txt", start, tau)
    status, figures = run_post(monkeypatch, tmp_path, capsys,
                               ["bias_settle", "--code", "3", "--enable", "2"])
    assert status == 0
    assert figures["settle_pbias_ns_code3"] == pytest.approx(window_settle(start, tau) / 1e-9, abs=0.05)
    assert figures["pbias_v_code3"] == pytest.approx(0.4, abs=1e-4)
    # the step at EN is averaged out within one span
    assert figures["settle_nbias_ns_code3"] == pytest.approx(1.33 * (1 - 5 / 450), abs=0.05)
    assert figures["settle_pbias_ns"] == figures["settle_pbias_ns_code3"]


def test_bias_settle_ripple_alone_is_settled(monkeypatch, tmp_path, capsys):
    bias_wave(tmp_path / "bias_code0.txt", 0.4, 2e-9)
    status, figures = run_post(monkeypatch, tmp_path, capsys,
                               ["bias_settle", "--code", "0", "--enable", "2"])
    assert status == 0
    assert figures["settle_pbias_ns_code0"] == 0


def test_bias_settle_missing_code_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bias_wave(tmp_path / "bias_code0.txt", 0.45, 2e-9)
    assert post.main(["bias_settle", "--code", "0", "7", "--enable", "2"]) == 1
    assert "bias_code7.txt" in capsys.readouterr().err


def test_bias_settle_counts_a_net_still_moving(monkeypatch, tmp_path, capsys):
    bias_wave(tmp_path / "bias_code7.txt", 1.0, 20e-9)
    status, figures = run_post(monkeypatch, tmp_path, capsys,
                               ["bias_settle", "--code", "7", "--enable", "2"])
    assert status == 0
    assert figures["unsettled_nets"] == 1
    assert figures["settle_pbias_ns_code7"] == pytest.approx(33.0, abs=0.01)


def test_results_status_follows_the_figure_and_the_list(tmp_path):
    build = project(tmp_path, VALUES_HEADER
                    + "duty,tt,52.1,%,schematic\npower,tt,0.9,mW,schematic\n")
    sens_run(build, "tt", [CELLS["core.schematic.spice"]])
    sens_run(build, "ss_cold", [CELLS["core.schematic.spice"]], log="no lock\n")
    (tmp_path / "signoff/pending").write_text("# open items\nprescaler:spec:sensitivity  no lock\n")
    assert results.main(tmp_path) == 0
    rows = table_rows(tmp_path)
    assert rows["duty"]["status"] == "met"
    assert rows["power"]["status"] == "missed, not on the pending list"
    assert rows["sensitivity"]["status"] == "missed, pending"
