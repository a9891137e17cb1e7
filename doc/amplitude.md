Written by prescaler/amplitude.py (`make amplitude`) on 2026-12-25.

# Lock range against input amplitude

The model's edges come from block runs of the gated chain (the core, the DAC at the recorded code and the buffer's INJ driver, fed one cycle of the pulse former's output at each trial frequency), bisected in log f from 3.0 GHz toward 0.2 or 7 GHz to a 10 MHz bracket and confirmed by chain trials 20, 40, 60 MHz further toward the band. Only the pulse former's source changes from row to row. The decks include copies of the header and cells of the signoff run folder build/signoff/s_model_tt/spec/model/tt (tt, 1.2 V), in which the core is extracted and the other blocks are schematics, at commit 65332f8. Each edge is the middle of its bracket, in MHz.

| pin amplitude (mV) | /4 low | /4 high | /5 low | /5 high |
|---|---|---|---|---|
| 150 | 289.6 | 3984.5 | 451.6 | 4051.0 |
| 200 | 277.6 | 4118.6 | 423.9 | 4459.1 |
| 300 | 271.8 | 4132.3 | 432.9 | 4678.4 |
| 450 | 271.8 | 4132.3 | 432.9 | failed |

The model bench of that run folder printed 271.8, 4132.3, 432.9, 4678.4 MHz at 300 mV, and this sweep gives the same edges there.

## Checks by transistors

Each check brackets the circuit's edge to 10 MHz, starting from the model's, with the edge benches' fixed-frequency trials of the whole IP at the same pin amplitude and the same run folder. The difference is the model's edge less the circuit's, and the pin column is the least amplitude measured at the pin in the check's trials.

| pin amplitude (mV) | edge | model (MHz) | circuit (MHz) | difference (MHz) | trials | pin (mV) |
|---|---|---|---|---|---|---|
| 150 | /4 high | 3984.5 | 3999.5 | -15.0 | 6 | 153.2 |
| 150 | /5 high | 4051.0 | 4066.0 | -15.0 | 6 | 153.2 |
| 450 | /4 high | 4132.3 | 4147.3 | -15.0 | 6 | 459.7 |
| 450 | /5 high | failed | failed | | 0 |  |

## Failures

| pin amplitude (mV) | edge | run | what happened |
|---|---|---|---|
| 450 | /5 high | model | no edge within 24 trials |
| 450 | /5 high | check | no model edge to start from |

The model's block runs took 75.2 CPU minutes and the checks 3.8, 78.9 in all, with at most 4 ngspice at a time.
