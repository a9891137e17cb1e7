import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import jitter, measure, noise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BAND = noise.BAND
AT = np.logspace(4, 7, 31)


def close(value, rel=1e-9):
    # no absolute tolerance, because the densities are far below pytest's default of 1e-12
    return pytest.approx(value, rel=rel, abs=0)


# edge timing of a sine

def test_timing_noise_of_a_sine_in_white_noise():
    # 300 mV at 3 GHz crosses at 2 pi f A; 10 nV/rtHz white up to 40 times the edge rate
    f_in, amplitude, density = 3e9, 0.3, 1e-8
    rate = f_in / 5
    top = 40 * rate
    frequency = np.logspace(0, math.log10(top), 400)
    frequency[-1] = top
    psd = np.full_like(frequency, density ** 2)
    slope = 2 * math.pi * f_in * amplitude

    timing = noise.edge_timing(frequency, psd, slope, rate, AT)

    # every edge sees density^2 * top of variance, spread over the Nyquist band rate / 2
    per_edge = density ** 2 * top / slope ** 2
    assert timing == close(np.full_like(AT, 2 * per_edge / rate), rel=1e-9)
    expected = math.sqrt(2 * per_edge / rate * (BAND[1] - BAND[0]))
    assert noise.timing_jitter(AT, timing) == close(expected, rel=1e-9)


def test_fold_brings_noise_near_a_harmonic_down_to_its_offset():
    rate = 1e9
    frequency = np.array([1e3, 1.99e9, 1.998e9, 2.002e9, 2.01e9, 1e11])
    psd = np.array([1e-30, 1e-30, 1e-20, 1e-20, 1e-30, 1e-30])
    folded = noise.fold(frequency, psd, rate, np.array([1e6]))
    # both sidebands of the second harmonic, 1e-20 each, over a floor near 1e-30
    assert folded[0] == close(2e-20, rel=1e-6)


def test_fold_rejects_frequencies_outside_the_nyquist_band():
    frequency = np.logspace(3, 11, 81)
    psd = np.ones_like(frequency)
    with pytest.raises(measure.MeasureError, match="Nyquist"):
        noise.fold(frequency, psd, 1e7, np.array([1e4, 6e6]))


def test_fold_rejects_data_that_end_inside_the_band():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError, match="end at 1e\\+06 Hz"):
        noise.fold(frequency, np.ones_like(frequency), 1e7, np.array([1e4, 2e6]))


def test_timing_noise_needs_a_slope():
    frequency = np.logspace(3, 11, 81)
    with pytest.raises(measure.MeasureError, match="slope"):
        noise.edge_timing(frequency, np.ones_like(frequency), 0.0, 6e8, AT)


def test_slope_of_a_sampled_sine_at_its_crossings():
    f_in, amplitude, offset = 3e9, 0.45, 0.6
    t = np.arange(0, 4e-9, 1e-12)
    v = offset + amplitude * np.sin(2 * math.pi * f_in * t)
    expected = 2 * math.pi * f_in * amplitude
    rises = jitter.crossings_after(t, v, offset, "rise", 1e-9, 0.05, "sine")
    falls = jitter.crossings_after(t, v, offset, "fall", 1e-9, 0.05, "sine")
    # the rise at exactly 1 ns is too close to the start for its slope
    assert rises.size == 8 and falls.size == 9
    assert jitter.slope_at(t, v, rises, "rise", "sine") == close(expected, rel=1e-3)
    assert jitter.slope_at(t, v, falls, "fall", "sine") == close(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        jitter.slope_at(t, v, rises, "fall", "sine")


def test_too_few_crossings_fail():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 + 0.45 * np.sin(2 * math.pi * 3e9 * t)
    with pytest.raises(measure.MeasureError, match="crossings"):
        jitter.crossings_after(t, v, 0.6, "rise", 3.9e-9, 0.05, "sine")


# integration

def test_integration_of_one_over_f_squared_into_jitter():
    # L(f) = -100 dBc/Hz at 1 MHz falling 20 dB a decade, on a grid of 5 points a decade
    frequency = np.logspace(3, 8, 26)
    level = 2 * 10 ** (-100 / 10) * 1e12
    phase = level / frequency ** 2
    carrier = 600e6

    variance = level * (1 / BAND[0] - 1 / BAND[1])
    assert noise.integrate(frequency, phase) == close(variance, rel=1e-9)
    expected = math.sqrt(variance) / (2 * math.pi * carrier)
    assert noise.jitter(frequency, phase, carrier) == close(expected, rel=1e-9)


def test_integration_of_a_flat_and_a_one_over_f_density():
    frequency = np.logspace(3, 8, 6)
    assert noise.integrate(frequency, np.full(6, 3e-15)) == close(3e-15 * (1e7 - 1e4))
    assert noise.integrate(frequency, 2e-9 / frequency) == close(2e-9 * math.log(1e3))


def test_integration_needs_the_whole_band():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(measure.MeasureError, match="cover"):
        noise.integrate(frequency, np.ones_like(frequency))


# locking

def test_suppression_at_and_far_from_the_corner():
    corner = 30e6
    assert noise.suppression(corner, corner) == close(0.5)
    assert noise.suppression(corner / 1000, corner) == close(1e-6, rel=1e-5)
    assert noise.suppression(corner * 1000, corner) == close(1 - 1e-6, rel=1e-9)


def test_locking_corner_from_the_chirp_band():
    assert noise.locking_corner(2.85e9, 3.15e9, 4) == close(37.5e6)
    assert noise.locking_corner(2.85e9, 3.15e9, 5) == close(30e6)
    with pytest.raises(measure.MeasureError):
        noise.locking_corner(3.15e9, 2.85e9, 5)


@pytest.mark.parametrize("ratio", [4, 5])
def test_input_phase_noise_is_divided_by_n_squared_inside_the_lock_range(ratio):
    at = np.array([1e3, 1e4])
    corner = 1e9
    locked = noise.locked_phase_noise(at, np.full(2, 1e-10), np.zeros(2), ratio, corner)
    assert locked == close(np.full(2, 1e-10 / ratio ** 2), rel=1e-8)


def test_locked_output_follows_the_ring_far_above_the_corner():
    at = np.array([1e12])
    locked = noise.locked_phase_noise(at, np.array([1e-10]), np.array([3e-12]), 5, 1e6)
    assert locked[0] == close(3e-12, rel=1e-9)


# ring and ramps

def test_ring_white_noise_gives_period_jitter_as_one_over_f_squared():
    f0, white = 600e6, 4e-24
    ramps = [[(70e-12, 60e-6), (30e-12, 200e-6)]] * 5
    period = 5 * (white * 70e-12 / (2 * 60e-6 ** 2) + white * 30e-12 / (2 * 200e-6 ** 2))
    phase = noise.ring_phase_noise(AT, f0, white, np.zeros_like(AT), ramps)
    assert phase == close(2 * f0 ** 3 * period / AT ** 2, rel=1e-12)


def test_ring_slow_noise_weights_each_stage_by_its_ramps():
    f0 = 600e6
    ramps = [[(70e-12, 60e-6), (30e-12, 200e-6)], [(50e-12, 60e-6), (30e-12, 200e-6)]]
    slow = 1e-20 * 1e4 / AT
    weight = (70e-12 / 60e-6 + 30e-12 / 200e-6) ** 2 + (50e-12 / 60e-6 + 30e-12 / 200e-6) ** 2
    phase = noise.ring_phase_noise(AT, f0, 0.0, slow, ramps)
    assert phase == close(f0 ** 4 * weight * slow / AT ** 2, rel=1e-12)


def test_ramp_timing_of_one_edge():
    white, duration, current, rate = 9e-24, 20e-12, 150e-6, 600e6
    slow = np.full_like(AT, 1e-21)
    timing = noise.ramp_timing(AT, white, slow, duration, current, rate)
    per_edge = white * duration / (2 * current ** 2)
    assert timing == close(2 * per_edge / rate + (duration / current) ** 2 * 1e-21)


def test_thermal_ratio_of_a_resistor():
    resistance, kelvin = 291.7e3, 300.15
    onoise = math.sqrt(4 * noise.BOLTZMANN * kelvin * resistance)
    assert noise.thermal_ratio(onoise, resistance, kelvin) == close(1.0)
    assert noise.thermal_ratio(onoise / 2, resistance, kelvin) == close(0.25)


# the bench's figure and its inputs

@pytest.mark.parametrize("shares, worst", [
    ({4: (0.03e-12, 0.40e-12, 37.5e6), 5: (0.04e-12, 0.30e-12, 30e6)}, 0.4011),
    ({4: (0.03e-12, 0.30e-12, 37.5e6), 5: (0.04e-12, 0.40e-12, 30e6)}, 0.402),
])
def test_jitter_is_the_worse_ratio(shares, worst):
    quantities = {"node_slopes": [(8e9, 18e9)] * 5, "amp_slope": 1e10, "square_slope": 3e10,
                  "rise_current": 60e-6, "fall_current": 200e-6,
                  "stage_current": np.array([4e-24, 5e-24]), "thermal_ratio": 1.0, "pin": 0.306}
    text = jitter.report(quantities, shares, 0.02e-12)
    assert text.splitlines()[0] == f"jitter_ps = {worst:.4g}"
    assert "estimate from .noise" in text


def write(path, text):
    path.write_text(text)
    return str(path)


def test_missing_noise_result_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        jitter.read_spectrum(str(tmp_path / "amp.txt"), ["onoise_spectrum"])


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("frequency onoise_spectrum\n", "no data"),
    ("1e3 1e-8\n1e4 1e-8\n", "numbers"),
    ("frequency onoise_spectrum\n1e3 nan\n1e4 1e-8\n", "NaN"),
    ("frequency onoise_spectrum\n1e3 1e-8\n1e4 garbled\n", "could not convert|garbled"),
    ("frequency onoise_spectrum\n1e3 1e-8\n1e4 -1e-8\n", "negative"),
    ("frequency inoise_spectrum\n1e3 1e-8\n1e4 1e-8\n", "no column onoise_spectrum"),
    ("frequency onoise_spectrum\n1e4 1e-8\n1e3 1e-8\n", "not increasing"),
])
def test_garbled_noise_result_fails(tmp_path, text, match):
    path = write(tmp_path / "amp.txt", text)
    with pytest.raises(measure.MeasureError, match=match):
        jitter.read_spectrum(path, ["onoise_spectrum"], least_points=2)


def test_short_noise_result_fails(tmp_path):
    path = write(tmp_path / "amp.txt", "frequency onoise_spectrum\n1e3 1e-8\n1e4 1e-8\n")
    with pytest.raises(measure.MeasureError, match="2 points"):
        jitter.read_spectrum(path, ["onoise_spectrum"])


@pytest.mark.parametrize("log, match", [
    ("amp_bias = 6.4e-01\n", None),
    ("nothing here\n", "0 times"),
    ("amp_bias = 6.4e-01\namp_bias = 6.5e-01\n", "2 times"),
    ("amp_bias = nan\n", "not finite"),
    ("amp_bias = garbled\n", "not a number"),
])
def test_printed_values(log, match):
    if match is None:
        assert jitter.printed(log, "amp_bias") == close(0.64)
    else:
        with pytest.raises(measure.MeasureError, match=match):
            jitter.printed(log, "amp_bias")


def test_ring_nodes_of_either_netlist():
    extracted = "".join(f"X{index} xring_node{index} a b VSS m\n" for index in range(1, 6))
    assert jitter.ring_nodes(".subckt core INJ\n" + extracted)[0] == "xdut.xcore.xring_node1"
    assert jitter.ring_nodes(".subckt ring INJ INJ5 EN\n.ends ring\n")[4] == "xdut.xcore.xring.node5"
    with pytest.raises(measure.MeasureError, match="neither"):
        jitter.ring_nodes(".subckt core INJ\n" + extracted.replace("xring_node4", "x4") + ".ends\n")


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert jitter.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_estimate_of_white_noise_by_hand():
    top = 30e9
    frequency = np.logspace(3, math.log10(top), 200)
    frequency[-1] = top
    flat = np.ones_like(frequency)
    vdd, amp_noise, amp_slope = 1.2, (50e-9) ** 2, 1e10
    square_white, square_slope, square_current = 9e-24, 3e10, 150e-6
    stage_white, rise, fall, rise_current, fall_current = 4e-24, 8e9, 2e10, 60e-6, 200e-6
    quantities = {
        "vdd": vdd, "frequency": frequency, "amp_psd": amp_noise * flat,
        "amp_slope": amp_slope, "squarer_current": square_white * flat,
        "square_slope": square_slope, "square_current": square_current,
        "stage_current": stage_white * flat, "node_slopes": [(rise, fall)] * 5,
        "rise_current": rise_current, "fall_current": fall_current,
    }
    shares, inj = jitter.estimate(quantities)

    span = BAND[1] - BAND[0]
    square_ramp = vdd / 2 / square_slope
    period = 5 * stage_white / 2 * (vdd / 2 / rise / rise_current ** 2
                                    + vdd / 2 / fall / fall_current ** 2)
    for ratio in (4, 5):
        rate = 3e9 / ratio
        buffer = math.sqrt(span / rate * (2 * top * amp_noise / amp_slope ** 2
                                          + square_white * square_ramp / square_current ** 2))
        corner = 150e6 / ratio
        phase = 2 * rate ** 3 * period / corner * (math.atan(BAND[1] / corner)
                                                   - math.atan(BAND[0] / corner))
        ring = math.sqrt(phase) / (2 * math.pi * rate)
        assert shares[ratio][0] == close(buffer, rel=1e-6)
        assert shares[ratio][1] == close(ring, rel=1e-3)
        assert shares[ratio][2] == close(corner)
    rate = 3e9
    assert inj == close(math.sqrt(span / rate * (2 * top * amp_noise / amp_slope ** 2
                                                 + square_white * square_ramp
                                                 / square_current ** 2)), rel=1e-6)


# the bench's copies of circuit devices

def subcircuit(text, name):
    """Device lines of one .subckt, as lists of words."""
    block = re.search(rf"^\.subckt\s+{name}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    assert block, f"no subcircuit {name}"
    return [line.split() for line in block.group(1).splitlines()[1:]
            if line.strip() and not line.startswith("*")]


def size(words):
    """Model and geometry of a MOSFET line; ng is 1 where the line leaves it out."""
    geometry = dict(word.lower().split("=") for word in words if "=" in word)
    geometry.setdefault("ng", "1")
    model = [word for word in words[1:] if "=" not in word][-1]
    return model, geometry


def devices(lines):
    return {words[0].upper(): words for words in lines}


def circuit(name, block):
    return devices(subcircuit((ROOT / "circuit" / f"{name}.spice").read_text(), block))


def test_noise_deck_copies_the_first_squarer_and_its_load():
    inbuf = circuit("inbuf", "inbuf")
    deck = devices(line.split() for line in jitter.NOISE.splitlines() if line.startswith("XM"))
    pairs = [("XMS1N", "XMQN"), ("XMS1N", "XMHN"), ("XMS1P", "XMQP"), ("XMS1P", "XMHP"),
             ("XMS2N", "XMQLN"), ("XMS2P", "XMQLP")]
    for original, copy in pairs:
        assert size(deck[copy]) == size(inbuf[original]), f"{copy} is not sized as inbuf's {original}"


def test_noise_deck_copies_the_injection_load():
    ring, stage = circuit("ring", "ring"), circuit("ring", "ring_stage")
    modsw = circuit("modsw", "modsw")
    deck = devices(line.split() for line in jitter.NOISE.splitlines() if line.startswith("X"))

    # injection gates: the ring's stages by the net on their INJ pin, the deck's by their gate
    ports = re.search(r"^\.subckt\s+ring_stage\s+(.*)$", (ROOT / "circuit" / "ring.spice").read_text(),
                      re.M | re.I).group(1).upper().split()
    pin = ports.index("INJ") + 1
    stages = [words for words in ring.values() if words[-1] == "ring_stage"]
    expected = sorted(words[pin].lower() for words in stages if words[pin].upper() != "VSS")
    gates = [words for name, words in deck.items() if name.startswith("XMG")]
    assert sorted(words[2] for words in gates) == expected == ["inj"] * 4 + ["inj5"]
    for words in gates:
        assert size(words) == size(stage["XMINJ"]), f"{words[0]} is not sized as the ring's XMINJ"

    for name in ("XMPASSN", "XMPASSP"):
        assert size(deck[name]) == size(modsw[name]), f"{name} is not sized as in modsw"
