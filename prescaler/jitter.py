"""Additive output jitter, estimated from .noise through the phase-noise model.

Run by signoff as a command bench: `python3 -m prescaler.jitter`.
"""

import math
import os
import re
import sys

import numpy as np

from prescaler import measure, noise, sens, spice

NS = 1e-9
FIN = 3e9
AMPLITUDE = 0.3
RATIOS = (4, 5)
LOCK_BAND = (2.85e9, 3.15e9)

SLOPES_FROM = 12 * NS
STOP = 16 * NS
SLOPE_STEP = 3e-12
LEAST_CROSSINGS = 2
THERMAL_TOLERANCE = 0.1

FREQUENCY = np.logspace(math.log10(noise.BAND[0]), math.log10(noise.BAND[1]), 121)

NOISE = """Jitter bench: .noise of the input buffer, its first squarer and a ring stage
.include {header}
.include {netlist}
{stage_include}
.include bench/trim.spice

* supplies, reference and the trim DAC at the corner's code
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Iref iref 0 10u
Vtrim2 trim2 0 {{trim2 * vdd}}
Vtrim1 trim1 0 {{trim1 * vdd}}
Vtrim0 trim0 0 {{trim0 * vdd}}
Xdac iref en trim2 trim1 trim0 pbias nbias ibuf vdd 0 trimdac

* buffer at its bias point
* The source resistor is made noiseless, because its noise belongs to the input signal
* and the row asks for the noise that the divider adds.
Vsrc emf 0 dc 0 ac 1
Rsource emf pin_in 50 noisy=0
Xbuf pin_in inj en ibuf vdd 0 inbuf

* injection gates and the modulus switch on INJ
XMG1 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG2 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG3 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG4 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG5 0 inj5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMPASSN inj5 vdd inj 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPASSP inj5 0 inj vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCW inj 0 cparasitic c=6f

* first squarer at its switching point
* A copy of the buffer's first squarer with its input tied to its output, loaded by the
* second squarer. The buffer's own squarer does not sit at its trip point at every corner.
Isquarer 0 squarer dc 0 ac 1
XMQN squarer squarer 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQP squarer squarer vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQLN squarer_load squarer 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMQLP squarer_load squarer vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* squarer's falling current, input as amp stands at the crossing, output at VDD/2
Vsquare_in square_in 0 {square_input:.6f}
XMHN square_out square_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP square_out square_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vsquare_out square_out 0 {{vdd / 2}}

* ring stage at its switching point, INJ high
* With its input tied to its output the stage loads its node with a stage's gates, as
* the next stage does in the ring.
Istage 0 stage dc 0 ac 1
Xstage stage stage vdd 0 vdd stage_sense pbias nbias vdd 0 ring_stage

* charging currents, inputs and INJ as they stand at the ring's crossings, output at VDD/2
Vrise_in rise_in 0 {rise_input:.6f}
Vrise_inj rise_inj 0 {rise_inj:.6f}
Xrise rise_in rise_out rise_inj 0 vdd rise_sense pbias nbias vdd 0 ring_stage
Vrise rise_out 0 {{vdd / 2}}
Vfall_in fall_in 0 {fall_input:.6f}
Vfall_inj fall_inj 0 {fall_inj:.6f}
Xfall fall_in fall_out fall_inj 0 vdd fall_sense pbias nbias vdd 0 ring_stage
Vfall fall_out 0 {{vdd / 2}}

* poly resistor check
Icheck 0 check dc 0 ac 1
XRcheck check 0 0 rhigh w=0.5u l=90u b=0

.control
set wr_singlescale
set wr_vecnames
op
let amp_bias = v(xbuf.amp)
let squarer_trip = v(squarer)
let stage_trip = v(stage)
let square_current = -i(vsquare_out)
let rise_current = i(vrise)
let fall_current = -i(vfall)
print amp_bias squarer_trip stage_trip square_current rise_current fall_current
noise v(xbuf.amp) Vsrc dec 10 1k 1t
setplot previous
wrdata amp.txt onoise_spectrum
noise v(squarer) Isquarer dec 10 1k 1t
setplot previous
wrdata squarer.txt onoise_spectrum inoise_spectrum
noise v(stage) Istage dec 10 1k 1t
setplot previous
wrdata stage.txt onoise_spectrum inoise_spectrum
noise v(check) Icheck dec 1 1meg 10meg
setplot previous
wrdata check.txt onoise_spectrum inoise_spectrum
quit
.endc
.end
"""

SLOPES = """Jitter bench: slopes at the crossings, /5 at {fin_ghz:g} GHz and {amp_mv:g} mV at the pin
.include {header}
.include {netlist}
.param fin={fin:.6g} amp={amp:.6g}
.include bench/harness.spice

Vsrc emf 0 sin(0 {{source_gain * amp}} {{fin}} 0)
Ven en_req 0 pwl(0 0 0.51n 0 0.55n {{vdd}})
Vmc mc_req 0 {{vdd}}

.save v(pin_in) v(xdut.xinbuf.amp) v(xdut.xinbuf.square) v(xdut.inj) v(xdut.xcore.inj5) {saves}
.tran 20p {stop_ns:.2f}n

.control
set wr_singlescale
set wr_vecnames
run
let amp = v(xdut.xinbuf.amp)
let square = v(xdut.xinbuf.square)
let inj = v(xdut.inj)
let inj5 = v(xdut.xcore.inj5)
{lets}
wrdata slopes.txt v(pin_in) amp square inj inj5 {names}
quit
.endc
.end
"""


def ring_nodes(netlist_text):
    """Probe names of the five ring nodes in the core as netlisted, extracted or schematic."""
    if re.search(r"^\.subckt\s+ring\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        return [f"xdut.xcore.xring.node{index}" for index in range(1, 6)]
    if all(re.search(rf"\bxring_node{index}\b", netlist_text) for index in range(1, 6)):
        return [f"xdut.xcore.xring_node{index}" for index in range(1, 6)]
    raise measure.MeasureError("the netlist holds neither the ring's schematic nor its five "
                               "extracted nodes xring_node1 to xring_node5")


def slopes_deck(header, netlist, nodes):
    names = [f"node{index}" for index in range(1, len(nodes) + 1)]
    return SLOPES.format(
        header=header, netlist=netlist, fin=FIN, amp=AMPLITUDE, fin_ghz=FIN / 1e9,
        amp_mv=AMPLITUDE * 1e3, stop_ns=spice.off_lattice(STOP) / NS,
        saves=" ".join(f"v({node})" for node in nodes),
        lets="\n".join(f"let {name} = v({node})" for name, node in zip(names, nodes)),
        names=" ".join(names))


def noise_deck(header, netlist, netlist_text, levels):
    has_stage = re.search(r"^\.subckt\s+ring_stage\s", netlist_text, re.MULTILINE | re.IGNORECASE)
    stage_include = "" if has_stage else ".include circuit/ring.spice"
    return NOISE.format(header=header, netlist=netlist, stage_include=stage_include, **levels)


# ngspice results

def printed(log, name):
    """A value that the deck printed as 'name = number'; fails if it is absent or not a number."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{name}: printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{name}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def read_spectrum(path, columns, least_points=10):
    """Frequency and the named columns of a .noise result written by wrdata (per root Hz)."""
    wave = measure.read_wave(path)
    frequency = wave["frequency"]
    if frequency.size < least_points:
        raise measure.WaveformError(f"{path}: {frequency.size} points, {least_points} needed")
    if frequency[0] <= 0:
        raise measure.WaveformError(f"{path}: frequencies must be positive")
    spectra = []
    for column in columns:
        density = wave[column]
        if np.any(density <= 0):
            raise measure.WaveformError(f"{path}: {column} holds zero or negative values")
        spectra.append(density)
    return (frequency, *spectra)


def crossings_after(t, v, level, edge, start, hysteresis, name, least=LEAST_CROSSINGS):
    """Times of v's crossings of level after start, at least least of them."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    times = measure.crossings(t, v, level, hysteresis, edge)
    times = times[(times - SLOPE_STEP >= max(start, t[0])) & (times + SLOPE_STEP <= t[-1])]
    if times.size < least:
        raise measure.MeasureError(f"{name}: {times.size} {edge} crossings of {level:.3f} V "
                                   f"after {start / NS:g} ns, {least} needed")
    return times


def slope_at(t, v, times, edge, name):
    """Median slope (V/s, positive) of v at the given crossing times."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    slopes = (np.interp(times + SLOPE_STEP, t, v) - np.interp(times - SLOPE_STEP, t, v)) \
        / (2 * SLOPE_STEP)
    slope = float(np.median(slopes))
    if (slope <= 0) if edge == "rise" else (slope >= 0):
        raise measure.MeasureError(f"{name}: the {edge} slope has the wrong sign")
    return abs(slope)


def level_at(t, v, times):
    return float(np.median(np.interp(times, t, v)))


def white_floor(current_psd):
    """A node's white noise current: the lowest density of its spectrum."""
    return float(np.min(current_psd))


def slow_part(frequency, current_psd, at):
    """The noise current above the white floor (flicker) at the frequencies at."""
    return np.maximum(noise.interpolate(frequency, current_psd, at) - white_floor(current_psd), 0.0)


# transient

def slopes(t, wave, vdd):
    """Slopes and driving levels at the crossings at VDD/2 from the transient's waveforms."""
    level = vdd / 2
    hysteresis = 0.1 * vdd

    # INJ rises as amp rises through the first squarer's trip and square falls
    amp_times = crossings_after(t, wave["amp"], level, "rise", SLOPES_FROM, 0.05 * vdd, "amp")
    square_times = crossings_after(t, wave["square"], level, "fall", SLOPES_FROM, hysteresis,
                                   "square")
    found = {
        "amp_slope": slope_at(t, wave["amp"], amp_times, "rise", "amp"),
        "square_slope": slope_at(t, wave["square"], square_times, "fall", "square"),
        "square_input": level_at(t, wave["amp"], square_times),
    }

    # each node's own slopes; its input is the node before it
    node_slopes, rise_inputs, rise_injs, fall_inputs, fall_injs = [], [], [], [], []
    for index in range(1, 6):
        node = wave[f"node{index}"]
        before = wave[f"node{(index - 2) % 5 + 1}"]
        inj = wave["inj5" if index == 5 else "inj"]
        rises = crossings_after(t, node, level, "rise", SLOPES_FROM, hysteresis, f"node{index}")
        falls = crossings_after(t, node, level, "fall", SLOPES_FROM, hysteresis, f"node{index}")
        node_slopes.append((slope_at(t, node, rises, "rise", f"node{index}"),
                            slope_at(t, node, falls, "fall", f"node{index}")))
        rise_inputs.append(level_at(t, before, rises))
        rise_injs.append(level_at(t, inj, rises))
        fall_inputs.append(level_at(t, before, falls))
        fall_injs.append(level_at(t, inj, falls))
    found.update(node_slopes=node_slopes, rise_input=float(np.median(rise_inputs)),
                 rise_inj=float(np.median(rise_injs)), fall_input=float(np.median(fall_inputs)),
                 fall_inj=float(np.median(fall_injs)))
    return found


# estimate

def estimate(quantities, at=FREQUENCY):
    """Buffer and ring shares (s rms over 10 kHz to 10 MHz) for each ratio, and the INJ edges'."""
    vdd = quantities["vdd"]
    half = vdd / 2
    frequency = quantities["frequency"]
    amp_psd = quantities["amp_psd"]
    squarer_psd = quantities["squarer_current"]
    stage_psd = quantities["stage_current"]

    square_ramp = (half / quantities["square_slope"], quantities["square_current"])
    ring_ramps = [[(half / rise, quantities["rise_current"]),
                   (half / fall, quantities["fall_current"])]
                  for rise, fall in quantities["node_slopes"]]

    def buffer_timing(rate):
        return noise.edge_timing(frequency, amp_psd, quantities["amp_slope"], rate, at) \
            + noise.ramp_timing(at, white_floor(squarer_psd), slow_part(frequency, squarer_psd, at),
                                *square_ramp, rate)

    shares = {}
    for ratio in RATIOS:
        f_out = FIN / ratio
        corner = noise.locking_corner(*LOCK_BAND, ratio)

        # The output takes one INJ edge in N, so it samples the buffer's noise at f_in / N.
        buffer = noise.timing_jitter(at, buffer_timing(f_out))

        free = noise.ring_phase_noise(at, f_out, white_floor(stage_psd),
                                      slow_part(frequency, stage_psd, at), ring_ramps)
        locked = noise.locked_phase_noise(at, np.zeros_like(at), free, ratio, corner)
        shares[ratio] = (buffer, noise.jitter(at, locked, f_out), corner)
    return shares, noise.timing_jitter(at, buffer_timing(FIN))


# runs

def simulate(folder, header, netlist, vdd, kelvin):
    with open(netlist) as handle:
        netlist_text = handle.read()

    # slopes at the crossings
    spice.run(folder, "slopes", slopes_deck(header, netlist, ring_nodes(netlist_text)))
    wave = measure.read_wave(os.path.join(folder, "slopes.txt"))
    t = wave["time"]
    quantities = slopes(t, wave, vdd)
    quantities["vdd"] = vdd
    quantities["pin"] = sens.pin_amplitude(t, wave["pin_in"], SLOPES_FROM, t[-1])

    # noise at the bias points, currents at the crossings
    levels = {name: quantities[name]
              for name in ("square_input", "rise_input", "rise_inj", "fall_input", "fall_inj")}
    log = spice.run(folder, "noise", noise_deck(header, netlist, netlist_text, levels))
    for name in ("amp_bias", "squarer_trip", "stage_trip"):
        value = printed(log, name)
        if not 0.1 * vdd < value < 0.9 * vdd:
            raise measure.MeasureError(f"{name} is {value:.3f} V, off its switching region")
        quantities[name] = value
    for name in ("square_current", "rise_current", "fall_current"):
        quantities[name] = printed(log, name)
        if quantities[name] <= 0:
            raise measure.MeasureError(f"{name} is not positive")

    frequency, amp = read_spectrum(os.path.join(folder, "amp.txt"), ["onoise_spectrum"])
    squarer = read_spectrum(os.path.join(folder, "squarer.txt"), ["inoise_spectrum"])
    stage = read_spectrum(os.path.join(folder, "stage.txt"), ["inoise_spectrum"])
    check = read_spectrum(os.path.join(folder, "check.txt"),
                          ["onoise_spectrum", "inoise_spectrum"], least_points=1)
    if not (np.array_equal(frequency, squarer[0]) and np.array_equal(frequency, stage[0])):
        raise measure.WaveformError("the .noise runs do not share their frequencies")
    quantities.update(frequency=frequency, amp_psd=amp ** 2, squarer_current=squarer[1] ** 2,
                      stage_current=stage[1] ** 2)

    # A resistor whose model made no noise would hide the feedback resistor's share.
    onoise, inoise = check[1][0], check[2][0]
    ratio = noise.thermal_ratio(onoise, onoise / inoise, kelvin)
    if abs(ratio - 1) > THERMAL_TOLERANCE:
        raise measure.MeasureError(f"the rhigh check reads {ratio:.3f} of 4kTR")
    quantities["thermal_ratio"] = ratio
    return quantities


def report(quantities, shares, inj):
    worst = max(math.hypot(buffer, ring) for buffer, ring, _ in shares.values())
    lines = [f"jitter_ps = {worst * 1e12:.4g}"]
    for ratio, (buffer, ring, corner) in shares.items():
        lines.append(f"buffer{ratio}_ps = {buffer * 1e12:.4g}")
        lines.append(f"ring{ratio}_ps = {ring * 1e12:.4g}")
        lines.append(f"corner{ratio}_mhz = {corner / 1e6:.4g}")
    rises, falls = zip(*quantities["node_slopes"])
    lines += [
        f"inj_edge_ps = {inj * 1e12:.4g}",
        f"amp_slope_v_per_ns = {quantities['amp_slope'] * NS:.4g}",
        f"square_slope_v_per_ns = {quantities['square_slope'] * NS:.4g}",
        f"ring_rise_v_per_ns = {np.median(rises) * NS:.4g}",
        f"ring_fall_v_per_ns = {np.median(falls) * NS:.4g}",
        f"rise_current_ua = {quantities['rise_current'] * 1e6:.4g}",
        f"fall_current_ua = {quantities['fall_current'] * 1e6:.4g}",
        f"stage_white_pa = {math.sqrt(white_floor(quantities['stage_current'])) * 1e12:.4g}",
        f"rhigh_thermal_ratio = {quantities['thermal_ratio']:.4g}",
        f"vpin_mv = {quantities['pin'] * 1e3:.4g}",
        "note: jitter_ps is an estimate from .noise through the phase-noise model, because "
        "ngspice has no periodic noise analysis and its devices are silent in transient",
        "note: the ring share is an upper bound, its locking corner taken from the 2.85 to 3.15 "
        "GHz band that the chirp rows hold, the least lock range they guarantee",
        "note: noise of the buffer, its first squarer and one ring stage from .noise of their "
        "schematics, slopes from a transient of the IP at /5, 3.0 GHz and 300 mV",
    ]
    return "\n".join(lines)


def main(argv=None):
    try:
        header, netlist, folder, vdd = spice.environment()
        try:
            kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except (KeyError, ValueError):
            raise measure.MeasureError("SIGNOFF_TEMP is not set: run this through signoff") from None
        spice.write_spiceinit(folder)
        quantities = simulate(folder, header, netlist, vdd, kelvin)
        shares, inj = estimate(quantities)
    except measure.MeasureError as error:
        print(f"prescaler.jitter: {error}", file=sys.stderr)
        return 1

    print(report(quantities, shares, inj))
    return 0


if __name__ == "__main__":
    sys.exit(main())
