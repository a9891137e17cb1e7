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
<!-- end of results -->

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

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: inbuf, trimdac, ring, modsw, core, outbuf and the top level, prescaler |
| bench/ | ngspice decks, the shared harness and the trim table |
| prescaler/ | measurements (measure.py), the benches' post scripts (post.py), the least-input search (sens.py) and the f0 survey (f0.py) |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, with their synthetic waveforms |
| doc/ | design review table, design failures, f0 survey |
