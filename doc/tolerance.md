# Integration tolerance

The reference integration is gear 1e-4 (method and reltol), and trap 3e-4 is faster. A bench may run at trap 3e-4 only where every figure that it prints at tt agrees with the run at gear 1e-4. The runs below were made by `make tolerance` on two copies of the project that differ only in the harness's method and reltol lines, at commit d9deb1b. Each is one `signoff sim` at tt without mismatch samples, with several runs sharing the machine at a time. CPU time is that of signoff and its ngspice runs, and it grows with the machine's other load, so the count of accepted time points is given too. Both copies set bench/exact.spice like the harness, so a bench that includes it is compared too; the last column says which setting CI runs it at.

Pulse counts and codes must be equal. Every other figure must agree within 1% of its value at gear 1e-4, or within an absolute floor where that is larger (0.05 ns, 1 mV, 0.01 mW, 0.5 points of duty, 0.05 dB, 1 MHz, 1 mV on figures in volts).

## Benches

| bench | simulated | CPU at gear 1e-4 | CPU at trap 3e-4 | time points at gear 1e-4 | time points at trap 3e-4 | figures agree | in CI |
|---|---|---|---|---|---|---|---|
| function | 356 ns | 413 s | 164 s | 40043 | 18161 | yes | trap 3e-4 |
| chirp4 | 372 ns | 420 s | 184 s | 42616 | 19197 | yes | trap 3e-4 |
| chirp5 | 372 ns | 335 s | 134 s | 41786 | 19037 | yes | trap 3e-4 |
| mc | 127 ns | 112 s | 43 s | 14404 | 6553 | yes | trap 3e-4 |
| lock | 174 ns | 151 s | 68 s | 18554 | 8942 | yes | trap 3e-4 |
| power | 261 ns | 263 s | 109 s | 29444 | 13399 | yes | trap 3e-4 |
| startup | 32 ns | 11 s | 10 s | 1668 | 1623 | yes | trap 3e-4 |
| stability | 0 ns | 3 s | 3 s | 0 | 0 | yes | trap 3e-4 |
| sens4 | 366 ns | 312 s | 136 s | 35632 | 18744 | yes | trap 3e-4 |
| sens5 | 418 ns | 338 s | 158 s | 39737 | 21357 | yes | trap 3e-4 |
| trim | 765 ns | 751 s | 327 s | 85833 | 39366 | yes | trap 3e-4 |
| all | | 3110 s | 1335 s | | | | |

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
| duty_worst_pct | 56.638 | 56.613 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.61 | yes |
| vpin_start_high | 0.30751 | 0.30747 | yes |
| vpin_start_low | -0.30678 | -0.30663 | yes |
| vpin_stop_high | 0.30734 | 0.30725 | yes |
| vpin_stop_low | -0.30659 | -0.30661 | yes |

### chirp5

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| duty_worst_pct | 53.068 | 53.058 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.55 | yes |
| vpin_start_high | 0.30751 | 0.3075 | yes |
| vpin_start_low | -0.30677 | -0.30668 | yes |
| vpin_stop_high | 0.30734 | 0.30722 | yes |
| vpin_stop_low | -0.30659 | -0.30655 | yes |

### mc

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| bad_periods | 0 | 0 | yes |
| switch_delay_ns | 0.24981 | 0.24988 | yes |
| vpin_mv | 306.6 | 306.6 | yes |
| vpin_start_high | 0.3075 | 0.3075 | yes |
| vpin_start_low | -0.30677 | -0.30669 | yes |
| vpin_stop_high | 0.30734 | 0.30723 | yes |
| vpin_stop_low | -0.3066 | -0.3066 | yes |

### lock

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| settle_inj_ns | 9.9098 | 9.8698 | yes |
| settle_nbias_ns | 0 | 0 | yes |
| settle_pbias_ns | 3.5335 | 3.5235 | yes |
| t_lock_ns | 4.1826 | 4.1845 | yes |
| unlocked_segments | 0 | 0 | yes |
| unsettled_nets | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.31 | yes |
| vpin_start_high | 0.30751 | 0.30747 | yes |
| vpin_start_low | -0.30679 | -0.30663 | yes |
| vpin_stop_high | 0.30738 | 0.30713 | yes |
| vpin_stop_low | -0.30659 | -0.30631 | yes |

### power

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| p4 | 0.60858 | 0.60973 | yes |
| p4_code0 | 0.60578 | 0.60616 | yes |
| p4_code7 | 0.62465 | 0.62539 | yes |
| p5 | 0.61245 | 0.61234 | yes |
| p5_code0 | 0.6102 | 0.61052 | yes |
| p5_code7 | 0.64701 | 0.64573 | yes |
| p_code0_mw | 0.6102 | 0.61052 | yes |
| p_code7_mw | 0.64701 | 0.64573 | yes |
| p_mw | 0.61245 | 0.61234 | yes |
| vpin_high | 0.30742 | 0.30738 | yes |
| vpin_low | -0.30665 | -0.30656 | yes |
| vpin_mv | 306.65 | 306.56 | yes |

### startup

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| bias_v | 0.64428 | 0.64428 | yes |
| settle_ns | 3.3885 | 3.4005 | yes |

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
| vmin_mv | 79.9 | 79.88 | yes |
| vpin_mv | 79.9 | 79.88 | yes |

### sens5

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| vmin_mv | 79.9 | 79.82 | yes |
| vpin_mv | 79.9 | 79.82 | yes |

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

