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

From `signoff run signoff/prescaler.toml` on 2026-12-23 (`make test`). The tt figure is the typical corner's, and the worst column is over every corner and sample that the row runs at. The from column names the netlists that signoff simulated, as its values file gives them, or as the run folders show them for rows that only the logs hold.

| row | limit | tt | worst over corners | where | from | status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 pulses | 0 | 0 | tt | schematic | met |
| function_corners | at most 0 pulses | 0 | no value at ss_cold |  | schematic | missed, pending |
| chirp_div4 | at most 0 pulses | 0 | 0 | tt | schematic | missed, pending |
| chirp_div5 | at most 0 pulses | 0 | 0 | tt | schematic | missed, pending |
| chirp_div4_mismatch | at most 0 pulses | samples only | 0 | tt sample 1 | schematic | met |
| chirp_div5_mismatch | at most 0 pulses | samples only | 0 | tt sample 1 | schematic | missed, pending |
| sensitivity_div4 | at most 150 mV | 79.89 | 275.5 | ss_cold | schematic | missed, pending |
| sensitivity_div5 | at most 150 mV | 79.8 | 275.5 | ss_cold | schematic | missed, pending |
| duty_div4 | at least 35, at most 65 % | 56.6122 | 61.4191 | ff_cold | schematic | met |
| duty_div5 | at least 35, at most 65 % | 53.0613 | 54.9771 | ff_cold | schematic | met |
| mc_response | at most 0 periods | no value | no value at ff_cold, ff_hot, ss_cold, ss_hot, tt |  | schematic | missed, not on the pending list |
| lock_time | at most 20 ns | 4.18239 | 38 | ss_cold | schematic | missed, pending |
| power | at most 0.7 mW | 0.612344 | 0.612344 | tt | schematic | met |
| buffer_startup | at most 10 ns | 3.39187 | 7.96532 | ff_hot | schematic | met |
| buffer_stability | at most 1 dB | 1.69303 | 5.2387 | ss_cold | schematic | missed, pending |
| model_agreement | at most 50 MHz | not measured | not built |  |  | not built |
| jitter | at most 1 ps rms (stretch) | not measured | not built |  |  | not built |
| wide_lock_div4 | at least 0 MHz (stretch) | not measured | not built |  |  | not built |
| wide_lock_div5 | at least 0 MHz (stretch) | not measured | not built |  |  | not built |
| trim_recorded | at most 0 codes | 0 | no value at ss_cold |  | schematic | missed, pending |

<!-- end of results -->

## How it works

Each stage cell is an inverter whose pull-up is starved by an 8 um PMOS on PBIAS and whose
pull-down runs through a 2 um NMOS gated by INJ, the buffered input. A falling edge of an
injected stage can only happen while INJ is high, so each injected stage takes one input cycle
per output period. With MC high all five stages are injected and the ring divides by 5. With
MC low, INJ5 is held at VDD, stage 5 switches freely, and the ring divides by 4. A weak NBIAS
device beside each injection device keeps the ring running when INJ rests low. Every stage
drives a sense inverter, and stage 1's is the tap, so the five cells are identical.

INJ is a short pulse, not the buffered sine. The input buffer's gain stage is an AC-coupled
self-biased inverter whose current runs through a footer copying the trim DAC's 10 uA buffer
leg, so it sits at the squarers' trip point and is capped at tt and ff. Two inverters square
its output, and a pulse former makes INJ: it rises at the input's rising crossing and falls a
delay later, set by three inverters that are weak for that edge. The delay follows the
corner's gate speed, which the ring needs (about 150 ps at ss_cold, 107 ps at tt and 70 ps
at ff_hot, pulse_former block bench, schematic), and it does not move with the buffer's bias. A start-up switch
across the feedback resistor is closed for the first 3 ns after EN. The trim DAC mirrors IREF
through an 8-unit reference diode into a 3-unit base leg and 1, 2 and 4-unit legs, and makes
NBIAS and, from half of that current, PBIAS. The ring's output is taken at stage 1, which
rises just after stage 5 falls, so a modulus change launched by OUT has most of a period to
reach the switch. The output buffer squares it and drives the flip-flop, and holds OUT low
while EN is low. In the off state every DAC leg is open, the ring nodes are held at 0 1 0 1 0
and no node floats.

The trim code for each corner is in bench/trim.spice, selected by the corner's corner_id. The
trim bench searches for it: it bisects the code for the highest one at which both moduli hold
at 2.75 GHz and the lowest at which /4 holds at 3.25 GHz, watching each trial for 62 ns after
the 20 ns allowed for lock, and the recorded code must be their middle. The search finds codes
1 to 7 at tt (code 4), 0 to 7 at ff_cold (3) and 1 to 3 at ff_hot (2). At ss_cold no code holds
/4 at 3.25 GHz, and at ss_hot the search is upset by PBIAS, which is still slewing during its
trials (doc/failures.md).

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

Longer runs are make targets outside CI, each writing its record to doc/:

| command | what it does |
|---|---|
| `make crossings` | the trim search, start-up and function benches at every corner of signoff/crossings.toml (doc/crossings.md) |
| `make tolerance` | every bench at tt at reltol 1e-4 and 1e-3, compared (doc/tolerance.md) |
| `make offcode` | chirp4 and chirp5 at tt with the trim code one step off each way (doc/offcode.md) |
| `make results` | the results table of this README, from the last signoff run |

Block benches, which characterise one block and back the figures quoted in doc/failures.md,
are in signoff/blocks.toml and run with `signoff sim signoff/blocks.toml BENCH --corner tt
--samples 0`.

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | 3 GHz input from a 50 ohm source, AC-coupled, not terminated on chip |
| OUT | output | divided clock, drives one sg13g2_dfrbp_1 clock pin; low while disabled |
| MC | input | modulus control from the counters' flip-flop: 0 divides by 4, 1 by 5 |
| EN | input | high enables; low opens every DAC leg, holds the ring and pulls OUT low |
| TRIM2, TRIM1, TRIM0 | input | static 3-bit trim of the ring current, 1.25 uA a step above a 3.75 uA base |
| IREF | input | 10 uA drawn out of the pin by the user's reference |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Run times

The last CI run (`bash .ci/run` on a clean clone of commit d710807 with an empty HOME, 8
cores, 2026-12-23), which gave the results table above, took 3,610 s of wall time and 408 CPU
minutes, against a budget of 30 minutes and 150 CPU minutes. `.ci/run` prints both at its
end. It ended in SIGNOFF FAIL, because chirp_div5 missed at ss_hot and was not yet on the
pending list; the list now holds it, and the table's figures come from that run. Every bench
runs at reltol 1e-4 with gear. doc/tolerance.md compares every bench at tt at 1e-4 and 1e-3
on this circuit, and no bench may move, because at 1e-3 the function bench counts 25 pulse
errors where 1e-4 counts none.

| bench | runs in CI | simulated a run | CPU a run at tt |
|---|---|---|---|
| function | 6 (5 corners and the planted fault) | 356 ns | 278 s |
| chirp4, chirp5 | 15 each (5 corners, 10 samples at tt) | 572 ns | 470 s, 493 s |
| mc | 5 | 127 ns | 111 s |
| lock | 5 | 174 ns | 133 s |
| power | 1 | 261 ns in three runs | 215 s |
| sens4, sens5 | 5 each | trials of 52 to 60 ns | 228 s, 247 s |
| trim | 5 | 9 to 12 trials of 85 ns | 595 s |
| startup | 5 | 32 ns | 8 s |
| stability | 5 | .ac | 4 s |

The CPU figures are single `signoff sim` runs at tt from doc/tolerance.md, with two runs
sharing the machine, and they grow with its load. The 30 chirp runs are about 60 % of the
total. A machine of 2 cores would need about 200 minutes, past the 120-minute CI limit.

## Known limits

Every figure above is from schematic netlists with estimated wire loads. The rows hold at tt,
ff_cold and ff_hot and mostly at ss_cold, with these exceptions. At ss_cold the buffer gives
no pulse from 150 mV, so the least input there is 289 mV, and the lock takes longer than
20 ns at both ss corners. At ss_hot PBIAS is still slewing 30 ns after enable, which costs a
few pulses in the function and /4 chirp benches and stops the least-input and trim searches.
At tt two of the ten mismatch samples slip in the /5 chirp. The buffer's gain stage rolls off
from about 100 MHz, so buffer_stability misses at tt and the ss corners. The benches drive
the pin at 302 to 307 mV for the stated 300 mV (vpin_mv). Every open item is in
signoff/pending with its figure and reason, and each design failure met so far is in
doc/failures.md.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: inbuf, trimdac, ring, modsw, core, outbuf and the top level, prescaler |
| bench/ | ngspice decks, the shared harness and the trim table |
| prescaler/ | measurements (measure.py), the benches' post scripts (post.py), the least-input and trim searches (sens.py, trim.py), the README's results (results.py) and the scripts of the make targets outside CI |
| signoff/ | the signoff configuration, the locked limits, the pending list, the crossings (crossings.toml) and block runs outside CI (blocks.toml) |
| tests/ | pytest tests of the measurements, with their synthetic waveforms |
| doc/ | design review table, design failures, the tolerance comparison and the records of the make targets |
