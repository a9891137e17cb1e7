# 4/5 dual-modulus prescaler, IHP SG13G2: datasheet

The prescaler divides the 2.85 to 3.15 GHz output of the synthesizer's static divide-by-8 by 4
or by 5 and clocks the modulus-control flip-flop of the pulse-swallow counters. It is built
from sg13_lv devices, runs from 1.08 to 1.32 V and draws 0.65 mW at tt, 1.2 V and 3.0 GHz.

The divider is an injection-locked ring of five identical current-starved stages. The input
buffer turns the input sine into a short pulse, INJ, once per input cycle. INJ drives an NMOS
in series with the pull-down of stages 1 to 4, so each of those stages can only fall while INJ
is high. Stage 5's injection gate is INJ5, which the modulus switch connects to INJ when MC is
high (every stage is gated, /5) and holds at VDD when MC is low (stage 5 is a plain inverter,
/4). A 3-bit trim DAC sets the ring current from a 10 uA reference, and the output buffer
squares stage 1's sense output and drives the flip-flop's clock pin.

```
            +--------+  INJ   +------------------- core -------------------+
 IN --||----| inbuf  |---+--->| ring: 5 stage cells, series injection NMOS |  TAP  +--------+  OUT
 (50 ohm)   +--------+   |    | stage 5's injection gate is INJ5 from modsw|------>| outbuf |----+--> CLK of the
                         +--->| modsw: INJ to INJ5 when MC high,           |       +--------+    |   swallow counter's
 IREF --->+---------+ PBIAS   |        INJ5 held high when MC low          |                     |   flip-flop
 TRIM2:0  | trimdac |-------->|                                            |<--- MC --- Q [DFF] <-+
 EN       +---------+ NBIAS   +--------------------------------------------+            D = MC request
```

The core (ring and modulus switch) is drawn and is simulated as extracted. The input buffer,
trim DAC and output buffer are schematics with estimated wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | 3 GHz input, AC-coupled on chip, not terminated (the driver is the on-chip divide-by-8) |
| OUT | output | divided clock for one sg13g2_dfrbp_1 clock pin, held low while EN is low |
| MC | input | modulus control from the flip-flop's Q: low divides by 4, high by 5 |
| EN | input | enable, high runs the prescaler; must rise after VDD and IREF have settled |
| TRIM2, TRIM1, TRIM0 | input | static 3-bit code of the ring current, 1.25 uA of DAC current a step above a 3.75 uA base |
| IREF | input | 10 uA drawn out of the pin by the user's reference |
| VDD, VSS | supply | core supply |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 105 C |
| input frequency | 2.85 to 3.15 GHz |
| input amplitude | 300 mV peak at the pin from a 50 ohm source (lock from 150 mV holds at tt and both ff corners only, see below) |
| reference | 10 uA out of IREF |
| load | one sg13g2_dfrbp_1 clock pin |
| trim code | the code recorded for the corner (trim table below) |

The corners are those of the specification: tt at 1.2 V and
27 C, ss at 1.08 V with -40 and 105 C, and ff at 1.32 V with -40 and 105 C, the passives and
HBTs at their worst case with ss and best case with ff.

## Using it

MC must come from a flip-flop clocked by OUT. The ring's output is taken at stage 1, which
rises just after stage 5 falls, so a modulus change launched by an OUT edge has most of an
output period to reach the switch. The new modulus holds from the second output period after
the launching edge, and the first period may have either length.

EN must rise after VDD and IREF have settled, and lock_time counts from that edge. With EN
tied high, lock after power-up takes longer than the lock_time limit. While EN is low the ring
nodes are held at 0 1 0 1 0, the buffer's bias leg is
open and OUT is low. The trim DAC stays biased, so at enable only the ring's PBIAS net has to
settle, and the DAC draws 21 to 36 uA with IREF in that state (standby block bench, schematic,
tt, ss_cold and ff_hot, codes 0, 4 and 7). A start-up switch shorts the buffer's feedback
resistor for the first 3 ns after EN, so the buffer's bias does not wait for the high-pass
time constant. The lock_time row below includes this settling.

TRIM2:0 are static. Process moves the ring's free-running rate by more than its lock range,
so one code is chosen for each corner and serves both moduli over the whole band. A recorded
code holds at its own corner's supply and temperature, so at ss the code is chosen for the
supply and temperature as well (Trim codes, below). The IP does not choose its code itself.

## Specification rows at each corner

Each row of the specification's limits is listed with the project's own row trim_recorded.
Every bench runs the whole IP with the core as extracted by signoff (capacitance only) inside
the schematics of the other blocks. The from column says so, or says model where the figure
is an estimate through the model. The jitter row is such an estimate, from .noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. A corner
marked no value is one at which the bench printed no figure, and its row counts as missed.
Stretch rows gate nothing.

<!-- rows: written by prescaler/datasheet.py from a signoff run -->

From the values file and logs of `signoff run signoff/prescaler.toml` at commit 71e8d66, written on 2026-12-26.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | bench | from |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 pulses | 0 | not run | not run | not run | not run | met | function | extracted core, other blocks schematic |
| function_corners | at most 0 pulses | 0 | 0 | 0 | 0 | 0 | met | function | extracted core, other blocks schematic |
| chirp_div4 | at most 0 pulses | 0 | 0 | 0 | 0 | 0 | met | chirp4 | extracted core, other blocks schematic |
| chirp_div5 | at most 0 pulses | 0 | 0 | 0 | 0 | 0 | met | chirp5 | extracted core, other blocks schematic |
| chirp_div4_mismatch | at most 0 pulses | 10 samples, worst 0 | not run | not run | not run | not run | met | chirp4 | extracted core, other blocks schematic |
| chirp_div5_mismatch | at most 0 pulses | 10 samples, worst 0 | not run | not run | not run | not run | met | chirp5 | extracted core, other blocks schematic |
| sensitivity_div4 | at most 150 mV | 75.28 | 264.9 | 148.7 | 78.24 | 118.8 | missed | sens4 | extracted core, other blocks schematic |
| sensitivity_div5 | at most 150 mV | 75.32 | 265 | 148.7 | 78.11 | 118.9 | missed | sens5 | extracted core, other blocks schematic |
| duty_div4 | at least 35, at most 65 % | 56.3 | 53.13 | 52.7 | 58.87 | 58.82 | met | chirp4 | extracted core, other blocks schematic |
| duty_div5 | at least 35, at most 65 % | 52.92 | 51.37 | 51.4 | 53.85 | 53.95 | met | chirp5 | extracted core, other blocks schematic |
| mc_response | at most 0 periods | 0 | 0 | 0 | 0 | 0 | met | mc | extracted core, other blocks schematic |
| lock_time | at most 20 ns | 4.18 | 38 | 6.859 | 4.527 | 6.396 | missed | lock | extracted core, other blocks schematic |
| power | at most 0.7 mW | 0.646 | not run | not run | not run | not run | met | power | extracted core, other blocks schematic |
| buffer_startup | at most 10 ns | 3.391 | 5.151 | 6.193 | 2.061 | 7.678 | met | startup | extracted core, other blocks schematic |
| buffer_stability | at most 1 dB | 1.704 | 5.045 | 3.464 | 0.2674 | 0.2215 | missed | stability | extracted core, other blocks schematic |
| model_agreement | at most 50 MHz | 35 | not run | not run | not run | not run | met | model | model |
| jitter | at most 1 ps rms (stretch) | 0.3726 | 0.1121 | 0.2631 | 0.4519 | 0.6669 | stretch, met | jitter | model |
| wide_lock_div4 | at least 0 MHz (stretch) | 200 | -120 | 160 | 200 | 200 | stretch, missed | edges4 | extracted core, other blocks schematic |
| wide_lock_div5 | at least 0 MHz (stretch) | 200 | -120 | 200 | 200 | 200 | stretch, missed | edges5 | extracted core, other blocks schematic |
| trim_recorded | at most 0 codes | 0 | no value | 0 | 0 | 0 | missed | trim | extracted core, other blocks schematic |
| mc_response_top | at most 0 periods | 0 | 0 | 0 | 0 | 0 | met | mc_top | extracted core, other blocks schematic |
| lock_time_top | at most 20 ns | 4.521 | 15.01 | 11.49 | 4.642 | 6.24 | met | lock_top | extracted core, other blocks schematic |
| model_window | at least 0 MHz | 868.6 | not run | not run | not run | not run | met | model | model |

<!-- end of rows -->

The rows that miss do so at the slow corners. At ss_cold the buffer's gain stage sits near
threshold and gives no pulse from 150 mV, and the last lock segment (/5 at 3.15 GHz, enabled
again after 7 ns low) is not locked at the end of its window, while from a long disable the
same case locks in 15.0 ns (lock_time_top). The gain stage also rolls off from about 100 MHz, so its gain
peaks above its 300 MHz value, most at the ss corners. At ss_cold no trim code holds /4 at
3.25 GHz, so the trim table keeps code 7 there and trim_recorded has no value. At ss_cold_bcs
(ss, -40 C, 1.08 V, best-case passives) the trim table keeps code 4, and the prescaler fails
inside the band there (/4 chirp, mc_top and lock_top benches, single runs).

## Trim codes

The recorded code for each corner is selected by corner_id in the trim table of the benches.
The trim bench bisects the codes for the highest one at which both moduli hold at 2.75 GHz
and the lowest at which /4 holds at 3.25 GHz. The recorded code must lie a third of the way
from the slow bound to the fast one in delay: the code whose one over the DAC current (3 units
of 1.25 uA plus the code) lies nearest that point, the lower code on a tie. The fast side gets
twice the room because a mismatch sample with a wide INJ pulse loses /5 there first, when a
stage armed in the tail of a pulse falls in it.

A recorded code holds at its own corner's supply and temperature. At ss no one code holds over
the whole supply and temperature range, so the code is chosen for the supply and temperature
as well as the process. The codes of the crossings are in the crossings record.

<!-- trim: written by prescaler/datasheet.py from a signoff run -->

From the values file and logs of `signoff run signoff/prescaler.toml` at commit 71e8d66, written on 2026-12-26.

| corner | corner_id | recorded code | codes that hold | middle | note |
|---|---|---|---|---|---|
| tt | 0 | 1 | 0 to 7 | 1 |  |
| ss_cold | 1 | 7 | none at 3.25 GHz, up to 7 at 2.75 GHz |  | /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range |
| ss_hot | 2 | 4 | 3 to 7 | 4 |  |
| ff_cold | 3 | 1 | 0 to 7 | 1 |  |
| ff_hot | 4 | 0 | 0 to 1 | 0 |  |

<!-- end of trim -->

## Power by block

At tt, 1.2 V, 3.0 GHz and 300 mV, with the recorded code 1, the IP draws the following,
in mW. Each block has its own zero-volt source in its supply, and the trim DAC's figure
includes the 10 uA of IREF. The figures are from the power-codes record (below), whose /5
total equals the power row's figure.

| block | /4 | /5 |
|---|---|---|
| inbuf | 0.499 | 0.524 |
| trimdac, with IREF | 0.034 | 0.034 |
| core | 0.065 | 0.052 |
| outbuf | 0.047 | 0.037 |
| total | 0.644 | 0.646 |

Most of the power is the input buffer's, and most of that is its INJ driver, which charges
the injection gates, the modulus switch and the wire once per input cycle.

![Supply power against trim code at tt](img/power_codes_tt.png)

Supply power against trim code at tt, 3.0 GHz and 300 mV, both moduli, from the power-codes
record (ngspice runs of the power bench's stimulus at codes 0 to 7 around the jitter bench's
run folder, tt, commit 71e8d66, extracted core in schematic blocks). An open marker is a
modulus that did not hold lock at that code. Both moduli hold at every code, as the trim
search's window at tt spans all eight. The power stays under the 0.7 mW limit at every code.

## Lock range at each corner

The edge benches (edges4, edges5) search outward from 2.7 and 3.3 GHz at 300 mV on a 20 MHz
grid and stop 200 MHz beyond, so "or lower" and "or higher" mark a search that reached its
bound with the modulus still locked.

<!-- lock range: written by prescaler/datasheet.py from a signoff run -->

From the values file and logs of `signoff run signoff/prescaler.toml` at commit 71e8d66, written on 2026-12-26.

| corner | /4 low (MHz) | /4 high (MHz) | /5 low (MHz) | /5 high (MHz) |
|---|---|---|---|---|
| tt | 2500 or lower | 3500 or higher | 2500 or lower | 3500 or higher |
| ss_cold | 2500 or lower | 3180 | 2500 or lower | 3180 |
| ss_hot | 2500 or lower | 3460 | 2500 or lower | 3500 or higher |
| ff_cold | 2500 or lower | 3500 or higher | 2500 or lower | 3500 or higher |
| ff_hot | 2500 or lower | 3500 or higher | 2500 or lower | 3500 or higher |

<!-- end of lock range -->

At ss_cold both high edges, at 3180 MHz, fall short of 3.3 GHz, though 30 MHz above the
band's top. Each trial allows 20 ns for lock after enable, and the trial of /4 at 3.2 GHz
runs 5.06 input cycles in its first judged period. The pulse former gives a full pulse on
every cycle there up to 3.25 GHz (pulse_former block bench), so the ring at code 7, the top of
the DAC, sets these edges. At ss_hot the /4 high edge is 3460 MHz.

### Lock range against input amplitude

![Lock range against pin amplitude at tt](img/lock_amplitude.png)

Lock range of both moduli against the amplitude at the pin, from 150 to 450 mV at tt and
1.2 V with the recorded code. The lines are the model's edges from block runs of the gated
chain with the extracted core, taken from a model bench run and swept at commit 71e8d66, and
listed in the amplitude record. The crosses are the circuit's high edges at 150 and
450 mV, bracketed from the model's by trials of the whole IP (extracted core in schematic
blocks).

The band stays far inside the lock range at every amplitude swept. The low edges move by at
most 17 MHz, and not steadily with amplitude, but the high edges come down as the amplitude
falls, /5's from 4971 MHz at 300 mV to 4208 MHz at 150 mV, so at the specification's least
input the nearest edge is /4's at 4085 MHz, 0.93 GHz above the band. The circuit agrees with
the model within 5 MHz at three of the four checks and within 55 MHz at the fourth, /5's high
edge at 450 mV (model 4925 MHz, circuit 4980 MHz).

## Waveforms and noise

![OUT and the input at tt, /4 and /5](img/waveform_tt.png)

OUT at the flip-flop's clock pin and the source's EMF (303.5 mV peak, which put 301.1 mV on the
pin), four output periods of each modulus at 3.0 GHz. Function bench, tt, commit 71e8d66, one
`signoff sim` run, extracted core in schematic blocks.

![Phase noise of the locked output at tt](img/phase_noise_tt.png)

Phase noise of the locked output at 3.0 GHz in, both moduli, rebuilt from the files of the
jitter bench's run (tt, commit 71e8d66) with the phase-noise part of the model. This is a
model estimate: the noise comes from .noise of the buffer, a copy of its first squarer and
one stage cell (schematics), and the slopes at the crossings from a transient of the IP with
the extracted core at /5. The dashed curves are the ring's share, high-passed by the locking
at the corner that the 2.85 to 3.15 GHz lock range guarantees, so it is an upper bound and it
dominates. Integrated from 10 kHz to 10 MHz (shaded), the curves give the bench's printed
0.373 ps rms.

## Drawn core

![Drawn core](img/core_layout.png)

The core as drawn by its klayout.db script (build/gds/core.gds at commit 7c20f0a), drawn
layers only. Five identical stage cells sit in a row between two dummy cells, with the
modulus switch under stage 5 and INJ on an H-tree to the four injected gates. Each injection
device is two 1 um fingers on a shared drain, which keeps the node between it and the
pull-down switch small. The bounding box is 42.04 by 15.68 um, or 659 um2.

## What changed from the reference design

The technique is the programmable injection-locked ring of Yu et al. ("Sub-mW Multi-GHz CMOS
Dual-Modulus Prescalers Based on Programmable Injection-Locked Frequency Dividers", IEEE RFIC
Symposium 2008), as the survey "Frequency dividers, part 3: injection-locked and parametric
frequency dividers" (S. Dinges, V. Kochemasov) describes it in its section on multi-modulus
prescalers based on injection-locked dividers. There an (N+1)-stage ring takes the input
directly on its first N stages, and a switch on the last stage either injects it there too,
giving N+1, or makes that stage an inverter when MC is low, giving N. Table 1 of the survey
lists the 4/5 version at 1.8 to 6 GHz and 0.22 mW from 1 V in 0.18 um CMOS. We keep the
five-stage ring, the switch on stage 5 and its polarity. The rest changed as follows.

Process and supply. The IP is built from sg13_lv devices at 1.08 to 1.32 V over -40 to
105 C, where the reference is 0.18 um CMOS at 1 V, because that is the kit and the supply of
the radar chip.

Series injection. The survey says that the input is applied directly to the stages, not how.
Our first ring had its injection devices in parallel with the pull-downs and divided by the
same ratio with MC low and high, because the four injected stages pull the ring to /5 almost
as hard as all five do (Design failures, "Injection in parallel with the pull-down does not
select the modulus"). With the injection device in series with each pull-down, an injected
stage can only fall while INJ is high, so the count of injected stages sets the modulus.

A narrow band and a trim per corner. The reference covers 1.8 to 6 GHz. Here one ring bias
must hold both moduli over 2.85 to 3.15 GHz at every corner, and across SG13G2's corners the
ring's delay moves by more than its lock range. A 3-bit DAC therefore sets the ring current,
and one code is recorded for each corner.

A pulse former in the input buffer. The survey describes no buffer. Ours is a self-biased
AC-coupled inverter followed by two squarers and an edge-triggered pulse former. The part of
each input cycle in which a gated stage may fall bounds how far the ring's delay may move, so
INJ is a pulse that starts at the input's rising crossing and ends a delay later, about 103 ps
at tt. The delay follows the corner's gate speed (about 145 ps at ss_cold and 70 ps at
ff_hot at 3.0 GHz, pulse_former block bench, schematic), as the ring needs, and not the
buffer's bias. The gate's weak edge side lengthens the ss_cold pulse, where the input's
falling crossing comes close to the delay's end, so /5 holds at the band's top there on the
ring's top code. Over 100 mismatch samples at tt INJ's width has a sigma of 6.0 ps, against
3.0 ps at the gate that ends the pulse (pulse_spread block bench, schematic).

The output and its load. OUT drives one sg13g2_dfrbp_1, the flip-flop that drives MC, and is
taken at stage 1 so that a modulus change launched by OUT has most of a period to reach the
switch.

Power. The IP draws 0.65 mW against the reference's 0.22 mW, for which the survey does not
say which blocks it covers. The core takes 0.05 to 0.065 mW of it, and the input buffer 0.50
to 0.53 mW, most of it in the driver that makes a full-swing INJ pulse from 300 mV at the pin.
