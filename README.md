# odile-prescaler

A 4/5 dual-modulus prescaler for the frequency synthesizer of a 24 GHz FMCW radar on IHP
SG13G2 (sg13_lv devices). It takes the 2.85 to 3.15 GHz output of the synthesizer's static
divide-by-8 and clocks the pulse-swallow counters' flip-flop, at under 0.7 mW. The divider is
a programmable injection-locked ring: five identical current-starved stages, the input
injected in series with the pull-down of stages 1 to 4, and stage 5 either injected too (/5)
or made a plain inverter (/4) by a transmission-gate modulus switch.

```
            +--------+  INJ   +------------------- core -------------------+
 IN --||----| inbuf  |---+--->| ring: 5 stage cells, series injection NMOS |  TAP  +--------+  OUT
 (50 ohm)   +--------+   |    | stage 5's injection gate is INJ5 from modsw|------>| outbuf |----+--> CLK of the
                         +--->| modsw: INJ to INJ5 when MC high,           |       +--------+    |   swallow counter's
 IREF --->+---------+ PBIAS   |        INJ5 held high when MC low          |                     |   flip-flop
 TRIM2:0  | trimdac |-------->|                                            |<--- MC --- Q [DFF] <-+
 EN       +---------+ NBIAS   +--------------------------------------------+            D = MC request
```

## Results

<!-- results: written by prescaler/results.py from the last signoff run -->

From `signoff run signoff/prescaler.toml` on 2026-12-23 (`make test`), schematic netlists (no layout is drawn yet). The tt figure is the typical corner's; the worst column is over every corner and sample that the row runs at.

| row | limit | tt | worst over corners | where | from | status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 pulses | 0.0 | 0 | tt | schematic | met |
| function_corners | at most 0 pulses | 0.0 | 291 | ff_hot | schematic | missed, pending |
| chirp_div4 | at most 0 pulses | 0.0 | 780 | ff_hot | schematic | missed, pending |
| chirp_div5 | at most 0 pulses | 0.0 | 738 | ff_hot | schematic | missed, pending |
| chirp_div4_mismatch | at most 0 pulses | samples only | 127 | tt sample 9 | schematic | missed, pending |
| chirp_div5_mismatch | at most 0 pulses | samples only | 0 | tt sample 9 | schematic | met |
| sensitivity_div4 | at most 150 mV | 174.5 | no value at ff_cold, ff_hot, ss_cold, ss_hot |  | schematic | missed, pending |
| sensitivity_div5 | at most 150 mV | 133.4 | no value at ff_cold, ff_hot, ss_cold, ss_hot |  | schematic | missed, pending |
| duty_div4 | at least 35, at most 65 % | 53.396 | 69.5542 | ss_cold | schematic | missed, pending |
| duty_div5 | at least 35, at most 65 % | 52.7844 | 62.1029 | ff_cold | schematic | met |
| mc_response | at most 0 periods | 0.0 | 293 | ff_hot | schematic | missed, pending |
| lock_time | at most 20 ns | 45.0 | 57 | ss_hot | schematic | missed, pending |
| power | at most 0.7 mW | 0.3726609 | 0.372661 | tt | schematic | met |
| buffer_startup | at most 10 ns | 3.16141 | 5.66377 | ss_hot | schematic | met |
| buffer_stability | at most 1 dB | 0.181728 | 3.34321 | ss_cold | schematic | missed, pending |
| model_agreement | at most 50 MHz | not measured | not built |  |  | not built |
| jitter | at most 1 ps rms (stretch) | not measured | not built |  |  | not built |
| wide_lock_div4 | at least 0 MHz (stretch) | not measured | not built |  |  | not built |
| wide_lock_div5 | at least 0 MHz (stretch) | not measured | not built |  |  | not built |
| trim_recorded | at most 0 codes | 0 | no value at ss_cold, ss_hot |  | schematic | missed, pending |

<!-- end of results -->

## How it works

Each stage cell is an inverter whose pull-up is starved by a PMOS on PBIAS and whose pull-down
runs through an NMOS gated by INJ, the buffered input. A falling edge of an injected stage can
only happen while INJ is high, so each of the injected stages takes one input cycle per output
period. With MC high all five stages are injected and the ring divides by 5. With MC low, INJ5
is held at VDD, stage 5 switches freely, and the ring divides by 4. A weak NBIAS device beside
each injection device keeps the ring running when INJ rests low. The injection device is kept
narrow (0.5 um), which shortens the part of the input cycle in which it can complete an edge
and is what lets one ring bias hold both moduli (see doc/failures.md).

The input buffer is a self-biased inverter behind a MIM coupling capacitor, with a start-up
switch across its feedback resistor for the first 2.7 ns after EN (inbuf_switch bench of
signoff/blocks.toml, tt, schematic). The trim DAC mirrors IREF through an 8-unit reference diode into a 25-unit base leg and 1, 2 and 4-unit legs, and makes
PBIAS and NBIAS from that current. The ring's output is taken at stage 1, which rises just
after stage 5 falls, so a modulus change launched by OUT has most of a period to reach the
switch. The output buffer squares it and drives the flip-flop, and holds OUT low while EN is
low. In the off state every DAC leg is open, the ring nodes are held at 0 1 0 1 0 and no node
floats.

The trim code for each corner is in bench/trim.spice, selected by the corner's corner_id.
Only the typical code (3) is chosen so far.

## Use

Two commands do everything, from the repository's root:

| command | what it does |
|---|---|
| `make sim` | the main job: the function bench at tt, printing its figures |
| `make test` | the CI run: pytest, then `signoff run signoff/prescaler.toml`, then the pending list |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

`make f0` measures the free-running frequency at every corner and crossing with one code and
writes doc/f0.md. It runs outside CI.

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | 3 GHz input from a 50 ohm source, AC-coupled, not terminated on chip |
| OUT | output | divided clock, drives one sg13g2_dfrbp_1 clock pin; low while disabled |
| MC | input | modulus control from the counters' flip-flop: 0 divides by 4, 1 by 5 |
| EN | input | high enables; low opens every DAC leg, holds the ring and pulls OUT low |
| TRIM2, TRIM1, TRIM0 | input | static 3-bit trim of the ring current, 1.25 uA a step above a 31.25 uA base |
| IREF | input | 10 uA drawn out of the pin by the user's reference |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Run times

The last CI run (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-23) took
3,875 s (65 minutes) on 8 cores, against the 30 minutes planned, and gave the same figures as
the results table. Earlier CI runs of the same circuit took 4,163 s on this machine and
2,266 s on another of 8 cores. The longest run of each bench in the last run, with the cores
shared by the other runs, was:

| bench | simulated | longest run |
|---|---|---|
| chirp4, chirp5 | 812 ns | 895 s, 862 s (ff_cold) |
| trim | 17 runs of 52 ns | 569 s |
| mc | 450 ns | 503 s |
| power | 3 runs of 170 ns | 393 s |
| function | 380 ns | 363 s |
| sens4, sens5 | up to 7 trials of 70 ns | 330 s, 298 s |
| lock | 240 ns | 226 s |
| startup | 32 ns | 22 s |
| stability | .ac | 2 s |

The two chirp mismatch rows alone add 20 chirp runs. A machine of 2 cores would take about
four times as long, past two hours, so the benches' run time has to come down before CI runs
on such a machine. The CI run prints its own wall time at its end.

## Known limits of this first cut

Every figure above is from schematic netlists with estimated wire loads. Only the typical
corner has a chosen trim code, so the ss and ff rows fail. The free-running frequency with no
input is set mostly by the injection devices' rest bias and spreads over 2 to 1 across corners
and crossings, which eight trim codes cannot cover (doc/f0.md). The trim DAC draws 55.6 uA at
code 7 (dac_load bench in signoff/blocks.toml, tt, schematic), over its 50 uA share of the power budget,
while the whole IP stays at 0.38 mW at code 7 in the CI run's power bench. The lock_time
figure of 45 ns at tt is the length of the /4 segment at 3.15 GHz, in which the ring did
not lock; it is a lower bound (doc/failures.md). The function, chirp, mc, lock and power
benches drive a 300 mV source through 50 ohm, and the pin sees 296 mV at tt (the function
bench's vpin_mv), a little under the specification's 300 mV. Every
open item is in signoff/pending with its figure and reason, and each design failure met so far
is in doc/failures.md.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: inbuf, trimdac, ring, modsw, core, outbuf and the top level, prescaler |
| bench/ | ngspice decks, the shared harness and the trim table |
| prescaler/ | measurements (measure.py), the benches' post scripts (post.py), the least-input search (sens.py) and the f0 survey (f0.py) |
| signoff/ | the signoff configuration, the locked limits, the pending list, the crossings (crossings.toml) and block runs outside CI (blocks.toml) |
| tests/ | pytest tests of the measurements, with their synthetic waveforms |
| doc/ | design review table, design failures, f0 survey |
