import re
import shlex
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prescaler.spice import LATTICE_OFFSET  # noqa: E402
from prescaler.tolerance import spice_number  # noqa: E402

NS = 1e-9
PS = 1e-12
ENABLE = 2 * NS
LOCKED = ENABLE + 20 * NS


# deck reading

def deck(name):
    """A bench deck with continuation lines joined."""
    text = (ROOT / "bench" / f"{name}.spice").read_text()
    return re.sub(r"\n\+", " ", text)


def params(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{]+)(?=\s|$)", line[6:]):
                values[name] = spice_number(value)
    return values


def tran_stop(text):
    stops = re.findall(r"^\.tran\s+\S+\s+(\S+)", text, re.M)
    assert len(stops) == 1
    return spice_number(stops[0])


def steps(text, source):
    """Rising and falling step times of a pwl source that moves between 0 and {vdd}."""
    line = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\((.*)\)", text, re.M | re.I)
    assert line, f"no pwl source {source}"
    words = line.group(1).split()
    points = [(spice_number(words[i]), 0 if words[i + 1] == "0" else 1)
              for i in range(0, len(words), 2)]
    rises = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 0 and after == 1]
    falls = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 1 and after == 0]
    return rises, falls


def benches(config):
    with open(ROOT / config, "rb") as handle:
        return {item["name"]: item for item in tomllib.load(handle)["bench"]}


def post_args(bench):
    return shlex.split(benches("signoff/prescaler.toml")[bench]["post"])


def option(args, name):
    index = args.index(name)
    return args[index + 1]


def frequency_at(values, t):
    """Frequency of a steps.spice source at time t."""
    for name, until in (("f_one", "t_one"), ("f_two", "t_two"), ("f_three", "t_three")):
        if t < values[until]:
            return values[name]
    return values["f_four"]


# every deck that drives IN

@pytest.mark.parametrize("name", ["function", "chirp4", "chirp5", "mc", "lock", "power"])
def test_source_is_set_from_the_pin_amplitude_and_the_pin_printed(name):
    text = deck(name)
    source = text + (ROOT / "bench" / "chirp.spice").read_text() + (
        ROOT / "bench" / "steps.spice").read_text()
    assert "{source_gain * amp}" in source
    assert re.search(r"\{amp\}|[^_ ]amp\b \*", source) is None
    assert params(text)["amp"] == pytest.approx(0.3)
    assert "vpin_mv" in text


def test_harness_source_gain():
    text = (ROOT / "bench" / "harness.spice").read_text()
    gain = params(text)["source_gain"]
    assert 1.0 < gain < 1.06


# chirp

@pytest.mark.parametrize("name", ["chirp4", "chirp5"])
def test_chirp_timing(name):
    text = deck(name)
    values = params(text)
    assert values["t_dwell"] == pytest.approx(LOCKED + 100 * NS)
    # a slow chirp: 3 MHz a ns moves 30 MHz in a 10 ns lock transient, far inside the window
    assert (values["f_stop"] - values["f_start"]) / values["t_sweep"] <= 3e6 / NS * 1.001
    assert values["f_start"] == pytest.approx(2.85e9) and values["f_stop"] == pytest.approx(3.15e9)
    assert tran_stop(text) - values["t_dwell"] - values["t_sweep"] == pytest.approx(150 * NS + LATTICE_OFFSET)
    assert float(option(post_args(name), "--start")) * NS == pytest.approx(LOCKED)


# function

def test_function_windows():
    text = deck("function")
    args = post_args("function")
    start4, start5 = (float(option(args, flag)) * NS for flag in ("--start4", "--start5"))
    enables, disables = steps(text, "Ven")
    (mc_request,), _ = steps(text, "Vmc")
    cycle = 1 / 3e9
    assert start4 == pytest.approx(enables[0] - LATTICE_OFFSET + 20 * NS)
    assert start5 == pytest.approx(enables[1] - LATTICE_OFFSET + 20 * NS)

    # 100 periods counted from the first edge after the start, which may come a period late
    assert start4 + (100 + 1) * 4 * cycle <= mc_request < disables[0] < enables[1]
    assert start5 + (100 + 1) * 5 * cycle + cycle <= tran_stop(text)
    assert tran_stop(text) - (start5 + 101 * 5 * cycle) < 1 * NS


# lock

def test_lock_segments_follow_the_deck():
    text = deck("lock")
    values = params(text)
    args = post_args("lock")
    segments = [args[i + 1:i + 4] for i, word in enumerate(args) if word == "--segment"]
    enables, disables = steps(text, "Ven")
    (mc_request,), _ = steps(text, "Vmc")
    ends = disables + [tran_stop(text)]
    assert len(segments) == len(enables) == 4
    seen = set()
    for (ratio, enable, end), enable_deck, end_deck in zip(segments, enables, ends):
        ratio, enable, end = int(ratio), float(enable) * NS, float(end) * NS
        frequency = frequency_at(values, enable)
        assert frequency_at(values, end) == frequency
        seen.add((ratio, frequency))
        assert enable == pytest.approx(enable_deck - LATTICE_OFFSET)
        assert end <= end_deck

        # a lock at 20 ns still leaves ten locked periods and one to spare, and no more
        period = ratio / frequency
        assert end - enable >= 20 * NS + 11 * period
        assert end - enable < 20 * NS + 11 * period + 1 * NS

        # MC request rises between the /4 and /5 segments, while enabled
        assert (mc_request < enable) == (ratio == 5)
        assert not enable < mc_request < end
    assert seen == {(4, 2.85e9), (4, 3.15e9), (5, 2.85e9), (5, 3.15e9)}
    assert any(start < mc_request < stop for start, stop in zip(enables, disables))


# mc

def test_mc_edges_and_blocks_follow_the_deck():
    text = deck("mc")
    values = params(text)
    args = post_args("mc")
    rises, falls = steps(text, "Vmc")
    blocks = [float(word) * NS for word in args[args.index("--block") + 1:]]
    assert int(option(args, "--changes")) == len(rises) + len(falls) == 6
    assert blocks[0] >= LOCKED
    assert blocks[-1] < tran_stop(text)

    frequencies = set()
    for start, end in zip(blocks[0::2], blocks[1::2]):
        frequency = frequency_at(values, start)
        assert frequency_at(values, end - 1e-12) == frequency
        frequencies.add(frequency)
        up = [t for t in rises if start < t < end]
        down = [t for t in falls if start < t < end]
        assert len(up) == len(down) == 1

        # each new modulus held about ten output periods, up to the block's end
        assert up[0] < down[0]
        assert 9.5 <= (down[0] - up[0]) * frequency / 5 <= 11
        assert 9.5 <= (end - down[0]) * frequency / 4 <= 11
    assert frequencies == {2.85e9, 3.0e9, 3.15e9}


# trap's step lattice

def harness_decks():
    return sorted(path.stem for path in (ROOT / "bench").glob("*.spice")
                  if ".include bench/harness.spice" in path.read_text())


def pwl_points(text, values):
    """(time, level) of every pwl corner in a deck, each time evaluated with values."""
    points = []
    for body in re.findall(r"pwl\(([^)]*)\)", text, re.I):
        words = re.findall(r"\{[^}]*\}|\S+", body)
        assert len(words) % 2 == 0, body
        source = []
        for time, level in zip(words[0::2], words[1::2]):
            expression = re.fullmatch(r"\{\s*(\w+)\s*(?:\+\s*(\S+?))?\s*\}", time)
            if expression:
                t = values[expression.group(1)] + spice_number(expression.group(2) or "0")
            else:
                t = spice_number(time)
            source.append((t, level))
        points.append(source)
    return points


def lattice_scenarios(text):
    """The deck's parameter values, and once more for each alterparam of a time in them."""
    values = params(text)
    scenarios = [values]
    for name, value in re.findall(r"^\s*alterparam\s+(\w+)\s*=\s*(\S+)", text, re.M):
        if name in values:
            scenarios.append({**values, name: spice_number(value)})
    return scenarios


def assert_off_lattice(text):
    """Between edges trap steps at the .tran step, 20 ps, on a lattice that restarts 30 ps
    after each corner; a corner or stop time on it is reached about 1e-20 s short, and the
    step of that length stops the run (bench/harness.spice). An odd multiple of 10 ps is
    10 ps off that lattice, and a 40 ps edge keeps its end there too."""
    stops = [spice_number(stop) for stop in re.findall(r"^\s*\.?tran\s+20p\s+(\S+)", text, re.M)]
    assert re.search(r"^\.tran\s", text, re.M) is None or stops, "a .tran step other than 20 ps"
    times = list(stops)
    for values in lattice_scenarios(text):
        for source in pwl_points(text, values):
            times += [t for t, _ in source if t > 0]
            for (t, level), (after, next_level) in zip(source, source[1:]):
                if level != next_level:
                    assert after - t == pytest.approx(40 * PS, abs=1e-3 * PS), (t, after)
    assert times, "no pwl corner or stop time"
    for t in times:
        tens = t / (10 * PS)
        assert tens == pytest.approx(round(tens), abs=1e-6) and round(tens) % 2 == 1, t


def test_every_ci_deck_includes_the_harness():
    ci = {bench["deck"] for bench in benches("signoff/prescaler.toml").values() if "deck" in bench}
    assert {f"bench/{name}.spice" for name in harness_decks()} >= ci - {"bench/core_div.spice"}
    assert {"function", "mc", "lock", "chirp4", "chirp5", "power", "startup"} <= set(harness_decks())


@pytest.mark.parametrize("name", harness_decks() + ["harness"])
def test_corners_and_stop_lie_off_the_trap_step_lattice(name):
    text = deck(name)
    if name == "stability":
        assert ".ac " in text and "pwl(" not in text.lower() and ".tran" not in text
        return
    assert_off_lattice(text)


@pytest.mark.parametrize("ratio", [4, 5])
def test_sens_trial_lies_off_the_lattice(ratio):
    from prescaler import sens
    assert_off_lattice(sens.deck("header", "netlist", ratio, 0.13, "wave.txt"))


def test_trim_trials_lie_off_the_lattice():
    from prescaler import trim
    for search in trim.SEARCHES:
        assert_off_lattice(trim.deck(search, 3, 0, "header", "netlist", "wave.txt"))


@pytest.mark.parametrize("ratio", [4, 5])
@pytest.mark.parametrize("frequency", [0.3e9, 2.5e9, 2.62e9, 2.7e9, 3.24e9, 3.3e9, 3.5e9, 4.437e9, 7e9])
def test_edge_trials_lie_off_the_lattice(ratio, frequency):
    from prescaler import edges
    assert_off_lattice(edges.deck("trial", "header", "netlist", frequency, ratio))


# power

def test_power_windows():
    text = (ROOT / "bench" / "power.spice").read_text()
    windows = {name: (spice_number(start), spice_number(stop)) for name, start, stop in
               re.findall(r"meas tran (p[45]\w*) avg supply from=(\S+) to=(\S+)", text)}
    cycle = 1 / 3e9
    for name, (start, stop) in windows.items():
        ratio = int(name[1])
        periods = 40 if name in ("p4", "p5") else 10
        assert start >= LOCKED - 1e-12
        assert (stop - start) / (ratio * cycle) == pytest.approx(periods, abs=0.01)
    assert len(windows) == 6


# configurations outside CI

@pytest.mark.parametrize("config", ["characterisation/crossings.toml"])
def test_shared_benches_match_the_ci_configuration(config):
    ci = benches("signoff/prescaler.toml")
    for name, bench in benches(config).items():
        if name in ci:
            assert bench == ci[name], f"{config}: bench {name} differs from signoff/prescaler.toml"


def test_jitter_slopes_deck_lies_off_the_lattice():
    from prescaler import jitter
    nodes = [f"xdut.xcore.xring_node{index}" for index in range(1, 6)]
    assert_off_lattice(jitter.slopes_deck("header", "netlist", nodes))
