import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prescaler import edges, measure, model, spice  # noqa: E402
from prescaler.measure import MeasureError, WaveformError  # noqa: E402
from cases import synth  # noqa: E402

NS = 1e-9
PS = 1e-12
MHZ = 1e6
GHZ = 1e9
VDD = synth.VDD


# Adler's relation

def test_adler_textbook_case():
    # f0 = 1 GHz, Q = 10, I_inj/I_osc = 0.1: f0 K / 2Q = 5 MHz each side
    assert model.adler_half_range(1 * GHZ, 10, 0.1) == pytest.approx(5 * MHZ)
    low, high = model.adler_lock_range(1 * GHZ, 10, 0.1, ratio=4)
    assert (low, high) == (pytest.approx(3.98 * GHZ), pytest.approx(4.02 * GHZ))


def test_adler_range_grows_with_injection_and_shrinks_with_q():
    base = model.adler_half_range(1 * GHZ, 10, 0.1)
    assert model.adler_half_range(1 * GHZ, 10, 0.2) > base
    assert model.adler_half_range(1 * GHZ, 20, 0.1) < base


@pytest.mark.parametrize("f0, q, ratio", [(1e9, 0, 0.1), (0, 10, 0.1), (1e9, 10, 1.0),
                                          (1e9, 10, -0.1)])
def test_adler_outside_its_reach_fails(f0, q, ratio):
    with pytest.raises(MeasureError):
        model.adler_half_range(f0, q, ratio)


# The gated lock range on a made-up chain

class Chain:
    """A gated chain that holds /N between 1/wait and 1/fastest, and in /5 only up to the
    pulse former's last full pulse."""

    def __init__(self, wait4=2.4 * NS, wait5=1.38 * NS, fastest4=230 * PS, fastest5=150 * PS,
                 pulse_hz=4.77 * GHZ):
        self.wait = {4: wait4, 5: wait5}
        self.fastest = {4: fastest4, 5: fastest5}
        self.pulse_hz = pulse_hz
        self.calls = []

    def __call__(self, frequency_hz, ratio):
        self.calls.append((frequency_hz, ratio))
        high = 1 / self.fastest[ratio]
        if ratio == 5:
            high = min(high, self.pulse_hz)
        return 1 / self.wait[ratio] <= frequency_hz <= high


def edges_of(chain):
    return {side: model.model_edge(chain, side) for side in model.SIDES}


def side(name, ratio):
    return next(s for s in model.SIDES if s.name == name and s.ratio == ratio)


def test_model_finds_each_edge_to_the_resolution():
    found = edges_of(Chain())
    expected = {("low", 4): 1 / 2.4e-9, ("high", 4): 1 / 230e-12, ("low", 5): 1 / 1.38e-9,
                ("high", 5): 4.77e9}
    for (name, ratio), frequency in expected.items():
        edge = found[side(name, ratio)]
        assert abs(edge.holding_hz - edge.failing_hz) <= model.RESOLUTION
        assert min(edge.holding_hz, edge.failing_hz) <= frequency <= max(edge.holding_hz,
                                                                          edge.failing_hz)
        assert len(edge.trials) <= model.MODEL_TRIALS


@pytest.mark.parametrize("figure, changed, edge_name, ratio, way", [
    ("wait4", 2.0 * NS, "low", 4, +1),      # a shorter survived wait raises the low edge
    ("wait5", 1.6 * NS, "low", 5, -1),
    ("fastest4", 250 * PS, "high", 4, -1),  # a slower chain lowers the /4 high edge
    ("pulse_hz", 4.5 * GHZ, "high", 5, -1),  # an earlier dropped pulse lowers the /5 one
])
def test_each_edge_moves_with_its_own_block_figure(figure, changed, edge_name, ratio, way):
    base = edges_of(Chain())
    moved = edges_of(Chain(**{figure: changed}))
    for s in model.SIDES:
        shift = moved[s].middle_hz - base[s].middle_hz
        if (s.name, s.ratio) == (edge_name, ratio):
            assert shift * way > 50 * MHZ
        else:
            assert shift == 0


class IslandChain(Chain):
    """A chain whose /5 low edge is at 520 MHz, with an island below it that holds from 460
    to 475 MHz, where a plain bisection from 3 GHz ends."""

    def __init__(self):
        super().__init__(wait5=1 / (520 * MHZ))

    def __call__(self, frequency_hz, ratio):
        if ratio == 5 and 460 * MHZ <= frequency_hz <= 475 * MHZ:
            self.calls.append((frequency_hz, ratio))
            return True
        return super().__call__(frequency_hz, ratio)


def test_plain_bisection_ends_in_the_island():
    chain = IslandChain()
    edge = model.bisect_edge(lambda frequency_hz: chain(frequency_hz, 5), model.BAND_MIDDLE,
                             model.LOWEST)
    assert 455 * MHZ <= edge.middle_hz <= 480 * MHZ


def test_confirmation_lifts_the_edge_out_of_an_island():
    chain = IslandChain()
    edge = model.model_edge(chain, side("low", 5))
    assert edge.failing_hz <= 520 * MHZ <= edge.holding_hz
    assert abs(edge.holding_hz - edge.failing_hz) <= model.RESOLUTION
    # the last three trials are the confirmations, and they hold
    assert [verdict for _, verdict in edge.trials[-3:]] == [True, True, True]
    assert len(edge.trials) <= model.MODEL_TRIALS


def test_a_confirmed_edge_costs_three_trials_more_than_its_bisection():
    chain = Chain()
    plain = model.bisect_edge(lambda frequency_hz: chain(frequency_hz, 4), model.BAND_MIDDLE,
                              model.LOWEST)
    confirmed = model.model_edge(Chain(), side("low", 4))
    assert confirmed.middle_hz == plain.middle_hz
    assert len(confirmed.trials) == len(plain.trials) + len(model.CONFIRM_STEPS)


def test_chain_that_holds_at_the_span_end_fails():
    chain = Chain(wait4=10 * NS)
    with pytest.raises(model.NoEdge):
        model.model_edge(chain, side("low", 4))


def test_chain_that_never_holds_fails():
    with pytest.raises(model.NoHold):
        model.model_edge(lambda frequency_hz, ratio: False, side("high", 4))


def test_window_margin():
    found = {side("low", 4): 0.4e9, side("high", 4): 4.3e9, side("low", 5): 0.7e9,
             side("high", 5): 4.75e9}
    assert model.window_margin(found) == pytest.approx(1050 * MHZ)
    found[side("low", 5)] = 2.9e9
    assert model.window_margin(found) == pytest.approx(-150 * MHZ)


# Block results

def pulse_wave(path, frequency_hz, t_end, width=100 * PS, peak=VDD, columns=("time", "v(inj)",
                                                                             "v(emf)")):
    t = synth.time_grid(t_end, step=5 * PS)
    emf = 0.3 * np.sin(2 * np.pi * frequency_hz * t)
    phase = (t * frequency_hz) % 1
    inj = np.where(phase * (1 / frequency_hz) < width, peak, 0.0)
    data = {"time": t, "v(inj)": inj, "v(emf)": emf}
    return synth.write_wave(path, {name: data[name] for name in columns})


def test_last_cycle_is_one_closed_period(tmp_path):
    frequency = 3 * GHZ
    wave = measure.read_wave(pulse_wave(tmp_path / "pf.txt", frequency, model.SETTLE + 3 / frequency))
    times, volts = model.last_cycle(wave, frequency)
    assert times[0] == 0
    assert times[-1] == pytest.approx(1 / frequency)
    assert volts[-1] == volts[0]
    width, peak = model.pulse_width((times, volts), VDD)
    assert width == pytest.approx(100 * PS, abs=8 * PS)
    assert peak == pytest.approx(VDD)


def test_pulse_former_run_that_ends_early_fails(tmp_path):
    frequency = 3 * GHZ
    wave = measure.read_wave(pulse_wave(tmp_path / "pf.txt", frequency, 10 * NS))
    with pytest.raises(MeasureError, match="no whole input cycle"):
        model.last_cycle(wave, frequency)


def test_pulse_former_run_without_inj_fails(tmp_path):
    frequency = 3 * GHZ
    wave = measure.read_wave(pulse_wave(tmp_path / "pf.txt", frequency, model.SETTLE + 1 / frequency,
                                        columns=("time", "v(emf)")))
    with pytest.raises(WaveformError, match="inj"):
        model.last_cycle(wave, frequency)


def test_garbled_block_result_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text(" time v(out) v(inj)\n 1e-9 0.0 garbled\n")
    with pytest.raises(WaveformError):
        measure.read_wave(str(path))


def test_chain_deck_carries_what_the_trials_judge_needs():
    drive = (np.array([0, 50 * PS, 1 / 3e9]), np.array([VDD, 0.0, VDD]))
    text = model.chain_deck("h", "n", 3 * GHZ, 5, drive)
    assert ".save v(emf) v(pin_in) v(out)" in text
    assert "Btick tick 0 V=time*1e9" in text
    assert ".control" not in text
    start = float(re.search(r"Vcycles emf 0 sin\(0 \{amp\} \{fin\} (\S+)n\)", text).group(1)) * NS
    assert start == pytest.approx(model.PULSE_START)
    assert round(start / 10e-12) % 2 == 1
    assert f"time < {model.PULSE_START / NS:.5f}n ? {VDD:.5f}" in text
    stop = float(re.search(r"\.tran 20p (\S+)n", text).group(1)) * NS
    assert stop == pytest.approx(edges.stop_time(3 * GHZ, 5), abs=1e-14)


# Decks

def lines_of(path, pattern):
    return [line.split(";")[0].split() for line in (ROOT / path).read_text().splitlines()
            if re.match(pattern, line)]


def test_block_decks_use_the_harness_integration():
    harness = {" ".join(line) for line in lines_of("bench/harness.spice", r"\.options")}
    assert harness == {".options method=trap", ".options reltol=3e-4"}
    assert model.OPTIONS.split() == [".options", "method=trap", "reltol=3e-4"]
    assert lines_of("bench/harness.spice", r"\.include bench/source_gain") == [
        [".include", "bench/source_gain.spice"]]
    pulse_former = model.pulse_former_deck("h", "n", 3 * GHZ, 4, "w.txt")
    assert ".include bench/source_gain.spice" in pulse_former
    assert "source_gain=" not in pulse_former


def test_block_decks_copy_the_blocks_they_stand_in_for():
    deck = model.chain_deck("h", "n", 3 * GHZ, 4, (np.array([0, 1 / 3e9]), np.zeros(2)))
    for device in ("XMD", "XMIN", "XMIP"):
        copy = [line.split() for line in deck.splitlines() if line.startswith(device + " ")]
        inbuf = lines_of("circuit/inbuf.spice", device + " ")
        assert len(copy) == len(inbuf) == 1
        assert copy[0][5:] == inbuf[0][5:]
    wires = {line[0]: line[-1] for line in lines_of("circuit/prescaler.spice", r"XCW")}
    for text in (deck, model.pulse_former_deck("h", "n", 3 * GHZ, 4, "w.txt"),
                 model.plain_deck("h", "n", "w.txt")):
        for line in text.splitlines():
            if line.startswith("XCW"):
                name, value = line.split()[0], line.split()[-1]
                assert wires[name] == value


def test_block_decks_stay_off_the_step_lattice():
    text = model.pulse_former_deck("h", "n", 3.1 * GHZ, 5, "w.txt")
    stop = float(re.search(r"\.tran 20p (\S+)n", text).group(1)) * NS
    assert round(stop / 10e-12) % 2 == 1
    enable = re.search(r"Ven en 0 pwl\(0 0 (\S+)n 0 (\S+)n", text).groups()
    assert all(round(float(value) * NS / 10e-12) % 2 == 1 for value in enable)
    assert "Vmc mc 0 {vdd}" in text
    assert "Vmc mc 0 0" in model.pulse_former_deck("h", "n", 3.1 * GHZ, 4, "w.txt")


# The bench on made-up block runs and trials

class FakeBlocks:
    vdd = VDD

    def __init__(self, chain):
        self.chain = chain

    def plain_ring(self):
        return model.PlainRing(1.37 * GHZ)

    def pulse_former(self, frequency_hz, ratio):
        period = 1 / frequency_hz
        times = np.array([0, 10 * PS, 110 * PS, 120 * PS, period])
        return (times, np.array([0, VDD, VDD, 0, 0])), (times, np.array([VDD, 0, 0, VDD, VDD]))

    def chain_holds(self, frequency_hz, ratio):
        return self.chain(frequency_hz, ratio)


class Trials:
    def __init__(self, chain):
        self.chain = chain

    def __call__(self, frequency_hz, ratio):
        holds = self.chain(frequency_hz, ratio)
        return edges.Verdict(holds, "holds" if holds else "fails", 305.0, 50.0)


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"(\w+) = (\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_bench_prints_each_edge_both_ways():
    lines = []
    status = model.bench(FakeBlocks(Chain()), Trials(Chain(fastest4=226 * PS)), say=lines.append,
                         complain=lines.append)
    assert status == 0
    found = figures(lines)
    for s in model.SIDES:
        assert f"model_{s.figure}" in found and f"circuit_{s.figure}" in found
    # only the /4 high edge differs, by 1/226 ps - 1/230 ps, about 77 MHz
    assert found["edge_error_mhz"] == pytest.approx(1e-6 * (1 / 226e-12 - 1 / 230e-12), abs=10)
    assert found["window_margin_mhz"] > 1000
    assert found["f_free_mhz"] == pytest.approx(1370)
    assert found["tau_ps"] == pytest.approx(110, abs=2)


def test_bench_without_a_circuit_edge_fails_but_keeps_the_model():
    lines = []
    status = model.bench(FakeBlocks(Chain()), Trials(lambda frequency_hz, ratio: True),
                         say=lines.append, complain=lines.append)
    assert status == 1
    found = figures(lines)
    assert "edge_error_mhz" not in found
    assert "window_margin_mhz" in found
    assert any("end of the span" in line for line in lines)
