Written by prescaler/amplitude.py (`make amplitude`) on 2026-12-25.

# Lock range against input amplitude

The model's edges come from block runs of the gated chain (the core, the DAC at the recorded code and the buffer's INJ driver, fed one cycle of the pulse former's output at each trial frequency), bisected in log f from 3.0 GHz toward 0.2 or 7 GHz to a 10 MHz bracket and confirmed by chain trials 20, 40, 60 MHz further toward the band. Only the pulse former's source changes from row to row. The decks include copies of the header and cells of the signoff run folder build/signoff/s_model_tt/spec/model/tt (tt, 1.2 V), in which the core is extracted and the other blocks are schematics, at commit 7c20f0a. Each edge is the middle of its bracket, in MHz.

| pin amplitude (mV) | /4 low | /4 high | /5 low | /5 high |
|---|---|---|---|---|
| 150 | 277.6 | 4024.3 | 462.8 | 4071.2 |
| 200 | 289.6 | 4208.2 | 478.7 | 4466.5 |
| 300 | 283.6 | 4208.2 | 451.6 | 4772.2 |
| 450 | 309.7 | 4208.2 | 500.4 | 4701.6 |

The model bench of that run folder printed 283.6, 4208.2, 451.6, 4772.2 MHz at 300 mV, and this sweep gives the same edges there.

## Checks by transistors

Each check brackets the circuit's edge to 10 MHz, starting from the model's, with the edge benches' fixed-frequency trials of the whole IP at the same pin amplitude and the same run folder. The difference is the model's edge less the circuit's, and the pin column is the least amplitude measured at the pin in the check's trials.

| pin amplitude (mV) | edge | model (MHz) | circuit (MHz) | difference (MHz) | trials | pin (mV) |
|---|---|---|---|---|---|---|
| 150 | /4 high | 4024.3 | 4039.3 | -15.0 | 6 | 153.2 |
| 150 | /5 high | 4071.2 | 4076.2 | -5.0 | 3 | 153.2 |
| 450 | /4 high | 4208.2 | 4233.2 | -25.0 | 6 | 459.8 |
| 450 | /5 high | 4701.6 | 4636.6 | +65.0 | 6 | 459.7 |

## Failures

None. Every model edge and every check was found.

The model's block runs took 89.9 CPU minutes and the checks 6.1, 96.0 in all, with at most 4 ngspice at a time.
