Written by prescaler/amplitude.py (`make amplitude`) on 2026-12-26.

# Lock range against input amplitude

The model's edges come from block runs of the gated chain (the core, the DAC at the recorded code and the buffer's INJ driver, fed one cycle of the pulse former's output at each trial frequency), bisected in log f from 3.0 GHz toward 0.2 or 7 GHz to a 10 MHz bracket and confirmed by chain trials 20, 40, 60 MHz further toward the band. Only the pulse former's source changes from row to row. The decks include copies of the header and cells of the signoff run folder build/signoff/s_model_tt/spec/model/tt (tt, 1.2 V), in which the core is extracted and the other blocks are schematics, at commit 71e8d66. Each edge is the middle of its bracket, in MHz.

| pin amplitude (mV) | /4 low | /4 high | /5 low | /5 high |
|---|---|---|---|---|
| 150 | 255.1 | 4084.7 | 406.3 | 4208.2 |
| 200 | 255.1 | 4139.1 | 397.8 | 4624.5 |
| 300 | 255.1 | 4118.6 | 389.5 | 4971.1 |
| 450 | 260.6 | 4152.9 | 397.8 | 4924.6 |

The model bench of that run folder printed 255.1, 4118.6, 389.5, 4971.1 MHz at 300 mV, and this sweep gives the same edges there.

## Checks by transistors

Each check brackets the circuit's edge to 10 MHz, starting from the model's, with the edge benches' fixed-frequency trials of the whole IP at the same pin amplitude and the same run folder. The difference is the model's edge less the circuit's, and the pin column is the least amplitude measured at the pin in the check's trials.

| pin amplitude (mV) | edge | model (MHz) | circuit (MHz) | difference (MHz) | trials | pin (mV) |
|---|---|---|---|---|---|---|
| 150 | /4 high | 4084.7 | 4089.7 | -5.0 | 3 | 150.4 |
| 150 | /5 high | 4208.2 | 4203.2 | +5.0 | 3 | 150.3 |
| 450 | /4 high | 4152.9 | 4147.9 | +5.0 | 3 | 452.2 |
| 450 | /5 high | 4924.6 | 4979.6 | -55.0 | 6 | 451.9 |

## Failures

None. Every model edge and every check was found.

The model's block runs took 74.1 CPU minutes and the checks 4.6, 78.7 in all, with at most 4 ngspice at a time.
