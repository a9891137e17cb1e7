# Integration tolerance

The reference integration is gear 1e-4 (method and reltol), and trap 3e-4 is faster. A bench may run at trap 3e-4 only where every figure that it prints at tt agrees with the run at gear 1e-4. The runs below were made by `make tolerance` on two copies of the project that differ only in the harness's method and reltol lines, at commit 155e47f with uncommitted changes. Each is one `signoff sim` at tt on schematic netlists, as signoff names them, with the core extracted (the first line of its netlist), without mismatch samples, with several runs sharing the machine at a time. CPU time is that of signoff and its ngspice runs, and it grows with the machine's other load, so the count of accepted time points is given too. Both copies set bench/exact.spice like the harness, so a bench that includes it is compared too; the last column says which setting CI runs it at.

Pulse counts and codes must be equal. Every other figure must agree within 1% of its value at gear 1e-4, or within an absolute floor where that is larger (0.05 ns, 1 mV, 0.01 mW, 0.5 points of duty, 0.05 dB, 1 MHz, 1 mV on figures in volts).

## Benches

| bench | simulated | CPU at gear 1e-4 | CPU at trap 3e-4 | time points at gear 1e-4 | time points at trap 3e-4 | figures agree | in CI |
|---|---|---|---|---|---|---|---|
| function | 356 ns | 277 s | 112 s | 40055 | 18175 | yes | trap 3e-4 |
| chirp4 | 372 ns | 294 s | 127 s | 42586 | 19202 | yes | trap 3e-4 |
| chirp5 | 372 ns | 270 s | 105 s | 41762 | 19034 | yes | trap 3e-4 |
| mc | 127 ns | 93 s | 43 s | 14388 | 6557 | yes | trap 3e-4 |
| lock | 174 ns | 131 s | 54 s | 18590 | 8945 | no | gear 1e-4 |
| power | 261 ns | 229 s | 94 s | 29458 | 13393 | yes | trap 3e-4 |
| startup | 32 ns | 12 s | 9 s | 1674 | 1622 | yes | trap 3e-4 |
| stability | 0 ns | 4 s | 3 s | 0 | 0 | yes | trap 3e-4 |
| sens4 | 366 ns | 260 s | 123 s | 35455 | 18731 | yes | trap 3e-4 |
| sens5 | 418 ns | 290 s | 134 s | 39404 | 21314 | yes | trap 3e-4 |
| trim | 765 ns | 637 s | 275 s | 85860 | 39318 | yes | trap 3e-4 |
| all | | 2499 s | 1078 s | | | | |

## Figures

### function

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| errors | 0 | 0 | yes |
| errors4 | 0 | 0 | yes |
| errors5 | 0 | 0 | yes |
| vpin_high | 0.30741 | 0.30737 | yes |
| vpin_low | -0.30668 | -0.30656 | yes |
| vpin_mv | 306.68 | 306.56 | yes |

### chirp4

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| duty_worst_pct | 56.646 | 56.623 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.61 | yes |
| vpin_start_high | 0.30751 | 0.30747 | yes |
| vpin_start_low | -0.30675 | -0.30664 | yes |
| vpin_stop_high | 0.30734 | 0.30725 | yes |
| vpin_stop_low | -0.30659 | -0.30661 | yes |

### chirp5

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| duty_worst_pct | 53.095 | 53.068 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.55 | yes |
| vpin_start_high | 0.30751 | 0.30748 | yes |
| vpin_start_low | -0.30677 | -0.30666 | yes |
| vpin_stop_high | 0.30734 | 0.30722 | yes |
| vpin_stop_low | -0.30659 | -0.30655 | yes |

### mc

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| bad_periods | 0 | 0 | yes |
| switch_delay_ns | 0.2498 | 0.24995 | yes |
| vpin_mv | 306.59 | 306.6 | yes |
| vpin_start_high | 0.30751 | 0.30746 | yes |
| vpin_start_low | -0.30676 | -0.30666 | yes |
| vpin_stop_high | 0.30734 | 0.30723 | yes |
| vpin_stop_low | -0.30659 | -0.3066 | yes |

### lock

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| settle_inj_ns | 10.5 | 10.65 | no |
| settle_nbias_ns | 0 | 0 | yes |
| settle_pbias_ns | 3.5035 | 3.5035 | yes |
| t_lock_ns | 4.1834 | 4.7172 | no |
| unlocked_segments | 0 | 0 | yes |
| unsettled_nets | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.57 | yes |
| vpin_start_high | 0.30751 | 0.30747 | yes |
| vpin_start_low | -0.30677 | -0.30664 | yes |
| vpin_stop_high | 0.30738 | 0.30724 | yes |
| vpin_stop_low | -0.30659 | -0.30657 | yes |

### power

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| p4 | 0.60855 | 0.60974 | yes |
| p4_code0 | 0.60578 | 0.60622 | yes |
| p4_code7 | 0.62477 | 0.62533 | yes |
| p5 | 0.61247 | 0.61233 | yes |
| p5_code0 | 0.6099 | 0.61061 | yes |
| p5_code7 | 0.64703 | 0.64573 | yes |
| p_code0_mw | 0.6099 | 0.61061 | yes |
| p_code7_mw | 0.64703 | 0.64573 | yes |
| p_mw | 0.61247 | 0.61233 | yes |
| vpin_high | 0.30741 | 0.30737 | yes |
| vpin_low | -0.30668 | -0.30656 | yes |
| vpin_mv | 306.68 | 306.56 | yes |

### startup

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| bias_v | 0.64429 | 0.64429 | yes |
| settle_ns | 3.383 | 3.4008 | yes |

### stability

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| gain_3ghz_db | 5.192 | 5.192 | yes |
| gain_mid_db | 15.437 | 15.437 | yes |
| peaking_db | 1.6946 | 1.6946 | yes |
| pole_mhz | 29.008 | 29.008 | yes |

### sens4

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| vmin_mv | 79.9 | 79.89 | yes |
| vpin_mv | 79.9 | 79.89 | yes |

### sens5

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| vmin_mv | 79.89 | 79.8 | yes |
| vpin_mv | 79.89 | 79.8 | yes |

### trim

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| code | 1 | 1 | yes |
| code_error | 0 | 0 | yes |
| code_high | 3 | 3 | yes |
| code_high_div4 | 7 | 7 | yes |
| code_high_div5 | 3 | 3 | yes |
| code_low | 0 | 0 | yes |
| recorded_code | 1 | 1 | yes |
| vpin_mv | 306.9 | 307 | yes |

