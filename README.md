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

From `signoff run signoff/prescaler.toml` on 2026-12-26 (`make test`). The tt figure is the typical corner's, and the worst column is over every corner and sample that the row runs at. The from column names the netlists that signoff simulated, as its values file gives them, or as the run folders show them for rows that only the logs hold.

| row | limit | tt | worst over corners | where | from | status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 pulses | 0 | 0 | tt | schematic | met |
| function_corners | at most 0 pulses | 0 | 0 | tt | schematic | met |
| chirp_div4 | at most 0 pulses | 0 | 0 | tt | schematic | met |
| chirp_div5 | at most 0 pulses | 0 | 0 | tt | schematic | met |
| chirp_div4_mismatch | at most 0 pulses | samples only | 0 | tt sample 1 | schematic | met |
| chirp_div5_mismatch | at most 0 pulses | samples only | 0 | tt sample 1 | schematic | met |
| sensitivity_div4 | at most 150 mV | 75.28 | 264.9 | ss_cold | schematic | missed, pending |
| sensitivity_div5 | at most 150 mV | 75.32 | 265 | ss_cold | schematic | missed, pending |
| duty_div4 | at least 35, at most 65 % | 56.3037 | 58.8678 | ff_cold | schematic | met |
| duty_div5 | at least 35, at most 65 % | 52.9182 | 53.9531 | ff_hot | schematic | met |
| mc_response | at most 0 periods | 0 | 0 | tt | schematic | met |
| lock_time | at most 20 ns | 4.18005 | 38 | ss_cold | schematic | missed, pending |
| power | at most 0.7 mW | 0.645995 | 0.645995 | tt | schematic | met |
| buffer_startup | at most 10 ns | 3.39129 | 7.67765 | ff_hot | schematic | met |
| buffer_stability | at most 1 dB | 1.70358 | 5.04469 | ss_cold | schematic | missed, pending |
| model_agreement | at most 50 MHz | 35 | 35 | tt | schematic | met |
| jitter | at most 1 ps rms (stretch) | 0.3726 | 0.6669 | ff_hot | schematic | stretch, printed only |
| wide_lock_div4 | at least 0 MHz (stretch) | 200 | -120 | ss_cold | schematic | stretch, printed only |
| wide_lock_div5 | at least 0 MHz (stretch) | 200 | -120 | ss_cold | schematic | stretch, printed only |
| trim_recorded | at most 0 codes | 0 | no value at ss_cold |  | schematic | missed, pending |
| mc_response_top | at most 0 periods | 0 | 0 | tt | schematic | met |
| lock_time_top | at most 20 ns | 4.52146 | 15.0142 | ss_cold | schematic | met |
| model_window | at least 0 MHz | 868.635 | 868.635 | tt | schematic | met |

<!-- end of results -->

In every row the core is the drawn layout, extracted by signoff (capacitance only), and the
input buffer, trim DAC and output buffer are schematics with estimated wire loads; signoff
names such a run "schematic" because of those blocks. The model rows, model_agreement and
model_window, come from the model bench, whose block runs use the extracted core too. The
mismatch rows run ten samples of the first draw at tt. signoff/mismatch.toml runs twenty
samples of a second draw of the /5 chirp (`--seed 2`), and signoff/draw.toml runs /5 on a
40 ns chirp over the first 64 samples of the first draw, printing INJ's and INJ5's width and
lowest peak in each. In the CI run of commit 71e8d66 (extracted core in schematic blocks)
every sample of both held with no pulse error, and in the draw INJ was 87.4 to 122.8 ps wide
(sigma 6.2 ps) with its lowest peak at 1.10 V, and INJ5 at 85.4 to 121.0 ps and 1.03 V. The
widest sample lies 4 to 8 ps inside the nominal ring's /5 wide edge at tt (doc/failures.md). A third draw of thirty samples each of chirp4 and
chirp5 at tt, on the tree of commit 7c20f0a with the earlier buffer, gave no pulse error. The
table is from the CI run on a clean clone of commit 71e8d66 (below).

## How it works

Each stage cell is an inverter whose pull-up is starved by an 8 um PMOS on PBIAS and whose
pull-down runs through a 2 um NMOS gated by INJ, the buffered input, drawn as two fingers on
a shared drain so that the node under the pull-down switch stays small. A falling edge of an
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
corner's gate speed, which the ring needs (about 145 ps at ss_cold, 103 ps at tt and 70 ps
at ff_hot at 3.0 GHz, pulse_former block bench, schematic), and it does not move with the
buffer's bias. The gate that ends the pulse is strong on its delay side, so its output ends
sharply, and weak on its edge side, which lengthens the pulse at ss_cold alone, where the
input's falling crossing comes only 10 ps after the delay's end. Over 100 mismatch samples of
the buffer alone at tt INJ's width has a sigma of 6.0 ps and pulse_b's, at the gate, 3.0 ps
(pulse_spread block bench, schematic). A start-up switch
across the feedback resistor is closed for the first 3 ns after EN. The trim DAC mirrors IREF
through an 8-unit reference diode into a 3-unit base leg and 1, 2 and 4-unit legs, and makes
NBIAS and, from half of that current, the PBIAS diode's voltage. The legs and both diodes stay
biased while EN is low, so at enable only the ring's PBIAS net has to move: for 2.2 to 2.9 ns
a fast diode at the starving devices' length sets it, and then it is joined to the diode.
PBIAS then settles within 2.2 to 4.0 ns of EN (lock bench), except at ss_hot. The ring's
output is taken at stage 1, which rises just after stage 5 falls, so a modulus change
launched by OUT has most of a period to reach the switch. The output buffer squares it and
drives the flip-flop, and holds OUT low while EN is low. In the off state the ring nodes are
held at 0 1 0 1 0, no node floats, and the DAC draws 21 to 36 uA with IREF (standby block bench,
schematic, tt, ss_cold and ff_hot, codes 0, 4 and 7), which the IP spends to meet its lock time.

The core (ring and modulus switch) is drawn by layout/core.py, a klayout.db script that
`make layout` runs: five identical stage cells in a row between two dummy cells, the modulus
switch under stage 5, and INJ on an H-tree to the four injected gates. It measures 659 um2
(core.area_um2 of the CI run).
Every row runs the core as extracted by signoff (capacitance only), inside the schematics of
the other blocks, and signoff/core.toml holds the core's DRC, LVS and its own bench, in which
the extracted core divides 3.0 GHz by 4 and by 5 fed by the buffer and biased by the DAC.

Two faults are planted by signoff's faults check, each in a copy of the project. The first,
open_injection, leaves stage 3's injection gate off the INJ tree in layout/core.py and must
fail the LVS of core. The second, modulus_polarity, exchanges MC and mcb at the modulus
switch's pass gates in circuit/modsw.spice and layout/core.py together, so the patched core
still matches by LVS and the function bench has to catch it. In the faults check of the last
CI run the function bench on the extracted core at tt counts 125 pulse errors (32 at /4, 93 at
/5), against none without it.

The trim code for each corner is in bench/trim.spice, selected by the corner's corner_id. The
trim bench searches for it: it bisects the code for the highest one at which both moduli hold
at 2.75 GHz and the lowest at which /4 holds at 3.25 GHz, watching each trial for 62 ns after
the 20 ns allowed for lock, and the recorded code must lie a third of the way from the slow
bound to the fast one in delay: the code whose delay, one over the DAC current (three units of
base and the code), lies nearest that point, the lower one on a tie. A mismatch sample whose
INJ pulse is wide loses /5 on the fast side first, because a stage armed in the tail of a pulse
can fall in it, so the fast side gets twice the room (doc/failures.md). On the extracted core
the search finds codes 0 to 7 at tt (code 1), 3 to 7 at ss_hot (4), 0 to 7 at ff_cold (1)
and 0 to 1 at ff_hot (0). At ss_cold no code holds /4 at 3.25 GHz, and the table keeps 7 there
(doc/failures.md). A recorded code holds at its own corner's supply and temperature. At ss no
one code holds over the whole supply and temperature range, so the code is chosen for the
supply and temperature as well as the process. The crossings' codes are in doc/crossings.md.

The jitter row is an estimate from .noise through the phase-noise part of the model
(prescaler/noise.py), because ngspice has no periodic noise analysis and its devices are
silent in transient. The jitter bench runs .noise of the buffer's gain stage at its bias
point, of a copy of the first squarer and of one stage cell (the schematic stage, since the extracted core is flat), each at its switching point, and
takes the slopes at the crossings from 16 ns of the IP (extracted core) at /5, 3.0 GHz and 300 mV. Every output
edge is gated by one INJ edge in N, so the buffer's noise reaches the output as timing noise
sampled at f_in/N. The ring's own phase noise comes from the stage's noise current
integrated over its ramps, flicker included, and the locking suppresses it as a first-order
high-pass. We take that corner from the 2.85 to 3.15 GHz band of the chirp rows (37.5 MHz
at /4 and 30 MHz at /5 at the output), the least lock range they guarantee, so the ring's
share is an upper bound and it dominates the figure. The later gates of the pulse former,
the output buffer and the DAC's noise on PBIAS are left out.

The edge benches, edges4 and edges5, show how far each modulus locks beyond 2.7 to 3.3 GHz at
300 mV, for the stretch rows wide_lock_div4 and wide_lock_div5. Two searches run side by side
on a 20 MHz grid, one down from 2.7 GHz and one up from 3.3 GHz. When the start holds, the next
trial is 200 MHz further out, and if that holds too the search stops and prints the 200 MHz as
a bound, with a line saying so. A start that fails sends the search inward, by 20, 40, 80 and
160 MHz at most, and the margin then comes out negative. Each trial enables the prescaler with
the input present, allows 20 ns for lock and then judges 24 output periods with the lock
measure. ngspice runs in pipe mode and is paused once an output period, so a failing trial ends
within two periods of its first bad one. In single `signoff sim` runs on the extracted core both moduli hold at 2.5
and 3.5 GHz at tt, in 4 trials each. At ss_cold both high edges come out at 3180 MHz
(wide_margin_mhz -120, CI run of 71e8d66): the trial of /4 at 3.2 GHz fails in its first
period after the 20 ns allowance, which runs 5.06 input cycles. The pulse former gives a full
pulse on every cycle there to 3.25 GHz (139 ps at 300 mV, pulse_former block bench), so these
edges are the ring's at code 7, the DAC's top.

The lock-range model (prescaler/model.py) gives the four lock edges from block runs at tt with
the recorded code, and the model bench holds them against the whole circuit. A pulse can only
hold a fall back, never hasten it, so the pull is one-sided and each edge has its own cause.
Adler's symmetric range about N times the ring's own frequency does not apply. The plain
ring (INJ held high, extracted core, model bench of the CI run of 71e8d66) runs at 1349 MHz,
which puts N f0 at 5.4 GHz for /4 and 6.7 GHz for /5, above both high edges. The block that sets every
edge is the gated chain: the drawn core, biased by the DAC at the recorded code and driven by
the buffer's INJ driver, whose input is one cycle of the pulse former's output replayed from a
run of the buffer at that input frequency and amplitude. The driver is kept because INJ's
source impedance matters when a stage arms in the tail of a pulse. Each edge is where the chain
stops keeping its modulus over 24 output periods, bisected in log frequency to 10 MHz between
the band's middle and 0.2 or 7 GHz. Below a low edge the chain holds again in islands some
tens of MHz wide, so the search confirms each edge by chain trials 20, 40 and 60 MHz further
toward the band, and bisects again above one that fails. The chain runs are judged by the edge benches' judge and
stop at their first bad period, as the circuit's trials do. The /4 high edge is the chain's fastest /4 cycle, whose
long interval (a gated fall, two rises and stage 5's free fall) has to land in the next pulse.
The /5 high edge is where the pulse former stops giving a pulse the chain accepts on every cycle.
Each low edge is the longest wait that an armed stage survives. Its node shares charge with its
pull-down at arming and droops, and its successor, held low only by the leak, flips early.
Then the bench brackets the circuit's edge from the model's prediction with the trials of the
edge benches, to 10 MHz, and prints edge_error_mhz, the worst difference. In the
CI run of commit 71e8d66 (tt, extracted core) the model gave 255 to 4119 MHz at /4 and 389 to
4971 MHz at /5, and the circuit 270 to 4154 MHz and 414 to 5006 MHz, so edge_error_mhz was
35 MHz, with the model 15 to 35 MHz below the circuit at every edge.
The model row model_window holds the model's margin beyond 2.75 to 3.25 GHz, the window that
the trim search keeps at the recorded code, at 0 MHz or more (869 MHz in that run). The
planted fault reference_units draws the DAC's reference diode with half its units, so every
leg doubles. In the faults check of that CI run the patched trim search gave code_error 0 at
tt and ff_cold, 2 at ss_hot and 4 at ss_cold, and found no code at ff_hot. The entry on
trim_recorded counts as no catch, because that row misses at ss_cold without the fault too,
and the entry on model_window is not caught on the two-finger core: the model's chain ran
faster (plain ring at 1670 MHz), and its edges lay at 813 and 5107 MHz at /4 and 1537 and 6191
MHz at /5, all outside 2.75 to 3.25 GHz (window_margin_mhz 1213, both in signoff/pending).

## Use

Two commands do everything, from the repository's root:

| command | what it does |
|---|---|
| `make sim` | the main job: one bench at one corner, printing its figures (`make sim BENCH=chirp4 CORNER=ss_cold`; the function bench at tt by default) |
| `make test` | the CI run: pytest, the core's layout, `signoff run` of signoff/prescaler.toml, signoff/core.toml, signoff/mismatch.toml (with `--seed 2`) and signoff/draw.toml, then the pending list |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

Longer runs are make targets outside CI, each writing its record to doc/:

| command | what it does |
|---|---|
| `make crossings` | the trim search, start-up and function benches at every corner of characterisation/crossings.toml (doc/crossings.md) |
| `make tolerance` | every bench at tt with gear at reltol 1e-4 and with trap at 3e-4, compared (doc/tolerance.md) |
| `make offcode` | chirp4 and chirp5 at tt with the trim code one step off each way (doc/offcode.md) |
| `make results` | the results table of this README, from the last signoff run |
| `make datasheet` | the per-corner tables of doc/datasheet.md, from the signoff run in the checkout `RUN` (default `.`) |
| `make power-codes` | power by block at trim codes 0 to 7 at tt (doc/power_codes.md) |
| `make amplitude` | the model's four lock edges at tt from 150 to 450 mV at the pin, with the circuit's high edges at 150 and 450 mV (doc/amplitude.md) |
| `make source-gain` | the pin_load bench at every corner and crossing (characterisation/pin.toml), setting the harness's source for each corner so that the pin sees the stated amplitude (bench/source_gain.spice) |
| `make plots` | the datasheet's figures in doc/img/, each from its own `signoff sim` run, record or the drawn core |

Block benches, which characterise one block and back the figures quoted in doc/failures.md,
are in characterisation/blocks.toml and run with
`signoff sim characterisation/blocks.toml BENCH --corner tt --samples 0`. CI runs every
configuration in signoff/, so the crossings' and the block benches' configurations are kept in
characterisation/, where only these make targets and single `signoff sim` runs use them.

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | 3 GHz input from a 50 ohm source, AC-coupled, not terminated on chip |
| OUT | output | divided clock, drives one sg13g2_dfrbp_1 clock pin; low while disabled |
| MC | input | modulus control from the counters' flip-flop: 0 divides by 4, 1 by 5 |
| EN | input | high enables, after VDD and IREF have settled; low holds the ring, opens the buffer's bias leg and pulls OUT low, while the DAC stays biased |
| TRIM2, TRIM1, TRIM0 | input | static 3-bit trim of the ring current, 1.25 uA a step above a 3.75 uA base |
| IREF | input | 10 uA drawn out of the pin by the user's reference |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Run times

The last CI run (`bash .ci/run` on a clean clone of commit 71e8d66 with an empty HOME, 8 cores,
2026-12-26) took 3,185 s of wall time and 346 CPU minutes, against a budget of 30 minutes and
150 CPU minutes, so it is over both (ci-budget in signoff/pending). It ended in SIGNOFF OPEN
for signoff/prescaler.toml and SIGNOFF PASS for signoff/core.toml, signoff/mismatch.toml and
signoff/draw.toml. Its spec check took 1,722 s, its faults check 754 s, the spec check of
signoff/mismatch.toml 364 s and that of signoff/draw.toml 256 s. The CI run of commit 65332f8,
with the buffer before and without the mc_top and lock_top benches, ended in the same
verdicts in 3,516 s and 394 CPU minutes, and one of commit 7a3a4be, which changes records,
documents and the draw bench's script but no circuit, in 3,163 s and 354 CPU minutes.
The run of commit 9f7b4c0 before them, without
signoff/draw.toml, took 2,906 s and 315 CPU minutes.
The run of commit 3ede972 before it, with a model bench run on a
copy sharing the machine for its last 20 minutes, took 3,445 s and 360 CPU minutes and ended
in SIGNOFF FAIL for prescaler.toml, because reference_units_model was not caught and was not
yet in signoff/pending.
Against the run of commit 85de1c3, 2,811 s and 333 CPU minutes, the model bench's searches
reach down to 0.2 GHz and confirm each edge with three more chain runs. That run added
signoff/mismatch.toml to the run of commit 9aae3d2, 2,141 s and 262 CPU minutes, and its spec
check of chirp5 at tt and over the twenty samples of the second draw took 517 s of the wall
time. A CI run of commit e9a1428,
which changes only a comment and a test, gave the same value in every row in 2,046 s and 247
CPU minutes. The one before it, of commit
b717d1c, whose faults check failed on a layout build, took 2,182 s and 267 CPU minutes. Against
the run of commit 52b7835, 1,311 s and 149 CPU minutes, these add edges4 and edges5 and jitter
at five corners, the model bench, and the reference_units faults, which run the trim bench at
five corners and the model bench once more. The run of 52b7835 followed one of commit 3541bdb
with the lock bench at trap, which took 1,198 s and 139 CPU minutes, and one of commit a685579,
1,455 s and 169. Those two differ only by 10 ps moves of some request edges, and the benches of
3541bdb at tt took the time points of the trap runs in doc/tolerance.md to within 0.2 % (data
rows of the run folders; the folders of a685579 were not kept). The CPU figure so moves by
about a fifth with the machine's state. Before the harness moved to trap and the chirp sweep to
100 ns, a run took 3,918 s and 408 CPU minutes.

Every bench but lock integrates with trap at reltol 3e-4, set in bench/harness.spice. At tt it
gives the figures of gear at 1e-4 in less than half the time (doc/tolerance.md), while gear at
1e-3 lost the /5 lock in scratch decks, not kept. Trap steps at the .tran step of 20 ps
between edges, and a request edge or stop time on that lattice was reached about 1e-20 s
short, a step that did not converge. So every deck that includes the harness, and every trial
deck of the least-input and trim searches, starts each request edge 10 ps after its round time
and stops at an odd multiple of 10 ps. The lock bench runs at gear 1e-4 (bench/exact.spice).
Under trap 3e-4 at tt the second output period of its first /5 segment is 5.50 input cycles,
on the lock measure's half-cycle bound, so t_lock_ns moved by one output period, 4.72 ns
against 4.18 ns at gear 1e-4 (doc/tolerance.md). Single runs of the lock bench at tt on
scratch copies of the harness, not kept, gave 4.18 ns at gear 1e-5 and 1e-6 and at trap 1e-5. On the
two-finger core the lock bench at gear 1e-4 gives 4.72 ns at tt as well (CI run of 3ede972).
At ss_cold the lock bench's last segment is not locked within its 38 ns at gear 1e-4 in the
last CI run, because the ring gives one edge 1.6 ns after enable and the next only at 21.5 ns,
and runs five cycles a period from about 27 ns, while trap 3e-4 locked it in 20.2 ns in the
run of 3541bdb, on an earlier buffer. The start-up there moves with the integration
because the buffer's gain stage sits near threshold.

| bench | runs in CI | simulated a run | CPU a run at tt, trap 3e-4 (gear 1e-4) |
|---|---|---|---|
| function | 6 (5 corners and the planted fault) | 356 ns | 112 s (277 s) |
| chirp4, chirp5 | 15 each (5 corners, 10 samples at tt) | 372 ns | 127 s (294 s), 105 s (270 s) |
| chirp5 (signoff/mismatch.toml) | 21 (tt and 20 samples of the second draw) | 372 ns | as chirp5 |
| draw5 (signoff/draw.toml) | 64 samples of the first draw | 80 ns | about 32 s, from the 256 s that the 64 samples took on 8 cores in the CI run of 71e8d66 |
| mc | 5 | 127 ns | 43 s (93 s) |
| lock | 5 | 174 ns | 54 s (131 s), run at gear 1e-4 |
| mc_top | 5 | 99 ns | 34 s, one run at commit 71e8d66 with the machine shared |
| lock_top | 5 | 40 ns | 15 s, as mc_top |
| power | 1 | 261 ns in three runs | 94 s (229 s) |
| sens4, sens5 | 5 each | trials of 52 to 60 ns | 123 s (260 s), 134 s (290 s) |
| trim | 5 | 9 to 12 trials of 85 ns | 275 s (637 s) |
| startup | 5 | 32 ns | 9 s (12 s) |
| stability | 5 | .ac | 3 s (4 s) |
| core_div (signoff/core.toml) | 3 | 146 ns | 56 s (139 s) |
| edges4, edges5 | 5 each | 4 to 8 trials of up to 52 ns | 100 to 120 s, single runs |
| jitter | 5 | 16 ns and .noise | 13 to 15 s, single runs |
| model | 1 at tt, 1 under the reference_units fault | 45 buffer runs of 32 ns and three input cycles, 42 chain runs and 21 trials (CI run of 3ede972, tt) | 19.4 min, single run |
| trim under reference_units | 5 | as trim | as trim |

The CPU figures are single `signoff sim` runs at tt from doc/tolerance.md of commit 155e47f,
with several runs sharing the machine, so they grow with its load. Those of the edge, jitter
and model benches are from single `signoff sim` runs at tt while they were built; the model's
is of commit 960cfaf, with the amplitude sweep sharing the machine, before its searches
reached 0.2 GHz and confirmed each edge. Those of core_div are from one run of the change that
moved it to trap. At the last run's 315 CPU minutes a machine of 2 cores would need about 160
minutes, over the 120-minute CI limit.

## Known limits

Every row runs the drawn core as extracted, inside the schematics of the other blocks. In the
last CI run the rows hold at every corner with these exceptions. At ss_cold the buffer gives
no pulse from 150 mV, so the least input there is 264.9 mV at /4 and 265 mV at /5, and the
last lock segment, /5 at 3.15 GHz enabled again after 7 ns low, is not locked 38 ns after
enable, because the ring stalls after its first edge while INJ's mean is still moving; from a
long disable the same case locks in 15.0 ns (lock_time_top). /5 at the band's top at ss_cold
holds from 290 mV at the pin but not from 280 mV (mc_top and lock_top on a copy), so the
margin there is 10 to 20 mV (doc/failures.md). The buffer's gain stage rolls off from about 100 MHz, so
buffer_stability misses at tt and the ss corners. The trim search finds no code at ss_cold or
at the crossing ss_cold_bcs, and the window sits low in the code range at ff_hot (codes 0 to
1) and the crossings ff_hot_wcs (0 to 1) and ss_hot_high (0 to 3) (doc/crossings.md).
At ss_cold_bcs (ss, -40 C, 1.08 V, best-case passives) the trim table keeps code 4, and there
the prescaler fails inside the band (41 pulse errors on the /4 chirp, 20 bad periods in
mc_top, /5 at 3.15 GHz not locked from enable; single runs of commit 71e8d66's tree); an
earlier buffer gave no INJ pulse there at 3.15 GHz, which is not rerun on this one.
The DAC stays biased while EN is low and draws 21 to 36 uA with IREF there (standby block
bench, schematic). The harness sets the 50 ohm source for each corner (bench/source_gain.spice,
`make source-gain`), from the pin's least ratio over the band with /5 locked. The buffer's
kick-back on the pin moves with the modulus and the phase, so the benches' pins read 298.3 to
301.4 mV for the stated 300 mV at the five corners (vpin_mv, CI run of 71e8d66).
The model is checked against the circuit only at tt and 300 mV. The amplitude sweep's checks
by transistors agree within 5 MHz at three of its four high edges and within 55 MHz at /5's
at 450 mV, and its low edges, which it does not check, do not move steadily with amplitude
(doc/amplitude.md). Near a
low edge the lock is marginal over some tens of MHz, where trials fail late and not in order
of frequency, so a low edge moves by that much between runs that bracket it from different
predictions. The reference_units fault's entry on trim_recorded counts as no catch while that
row misses at ss_cold, its entry on model_window is not caught on the two-finger core, and CI
runs over its budget (signoff/pending). At tt the widest INJ pulse of the 64-sample draw lies
4 to 8 ps inside the ring's /5 wide edge at the recorded code, so a draw with a sample wider by
about one sigma could lose /5 (doc/failures.md).
Every open item is in signoff/pending with its figure and reason, and each design failure met
so far is in doc/failures.md.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: inbuf, trimdac, ring, modsw, core, outbuf and the top level, prescaler |
| layout/ | core.py, the klayout.db script that draws the core into build/gds/core.gds |
| bench/ | ngspice decks, the shared harness and the trim table |
| prescaler/ | measurements (measure.py), the benches' post scripts (post.py), the least-input, trim and lock-edge searches (sens.py, trim.py, edges.py), the lock-range model and its bench (model.py), the jitter estimate (jitter.py, noise.py), the README's results (results.py), the datasheet's tables and figures (datasheet.py, plots.py) and the scripts of the make targets outside CI |
| signoff/ | the signoff configurations that CI runs (prescaler.toml, core.toml for the drawn core, mismatch.toml for a second draw of the /5 chirp and draw.toml for 64 samples of the first draw on a short /5 chirp), the locked limits and the pending list |
| characterisation/ | configurations run outside CI: the crossings (crossings.toml) and the block benches (blocks.toml) |
| tests/ | pytest tests of the measurements, with their synthetic waveforms, and the planted faults (tests/faults/) |
| doc/ | the datasheet and its figures, design review table, design failures, the tolerance comparison and the records of the make targets |
