Written by prescaler/amplitude.py (`make amplitude`) on 2026-12-24.

# Lock range against input amplitude

The model's edges come from block runs of the gated chain (the core, the DAC at the recorded code and the buffer's INJ driver, fed one cycle of the pulse former's output at each trial frequency), bisected in log f from 3.0 GHz toward 0.3 or 7 GHz to a 10 MHz bracket. Only the pulse former's source changes from row to row. The decks include copies of the header and cells of the signoff run folder build/signoff/s_model_tt/spec/model/tt (tt, 1.2 V), in which the core is extracted and the other blocks are schematics, at commit 05b02b0. Each edge is the middle of its bracket, in MHz.

| pin amplitude (mV) | /4 low | /4 high | /5 low | /5 high |
|---|---|---|---|---|
| 150 | 403.7 | 4051.0 | 734.2 | 4077.9 |
| 200 | 396.5 | 4306.8 | 659.1 | 4466.5 |
| 300 | 396.5 | 4321.1 | 714.6 | 4780.1 |
| 450 | 369.0 | 4328.3 | 653.2 | 4701.6 |

The model bench of that run folder printed 396.5, 4321.1, 714.6, 4780.1 MHz at 300 mV, and this sweep gives the same edges there.

## Checks by transistors

Each check brackets the circuit's edge to 10 MHz, starting from the model's, with the edge benches' fixed-frequency trials of the whole IP at the same pin amplitude and the same run folder. The difference is the model's edge less the circuit's, and the pin column is the least amplitude measured at the pin in the check's trials.

| pin amplitude (mV) | edge | model (MHz) | circuit (MHz) | difference (MHz) | trials | pin (mV) |
|---|---|---|---|---|---|---|
| 150 | /4 high | 4051.0 | 4066.0 | -15.0 | 6 | 153.1 |
| 150 | /5 high | 4077.9 | 4082.9 | -5.0 | 3 | 153.2 |
| 450 | /4 high | 4328.3 | 4313.3 | +15.0 | 3 | 459.7 |
| 450 | /5 high | 4701.6 | 4646.6 | +55.0 | 6 | 459.6 |

## Failures

None. Every model edge and every check was found.

The model's block runs took 57.1 CPU minutes and the checks 5.7, 62.8 in all, with at most 4 ngspice at a time.
