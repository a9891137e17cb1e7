# Integration tolerance

The reference integration is gear 1e-4 (method and reltol), and trap 3e-4 is faster. A bench may run at trap 3e-4 only where every figure that it prints at tt agrees with the run at gear 1e-4. The runs below were made by `make tolerance` on two copies of the project that differ only in the harness's method and reltol lines, at commit 308e6c7 with uncommitted changes. Each is one `signoff sim` at tt without mismatch samples, with several runs sharing the machine at a time. CPU time is that of signoff and its ngspice runs, and it grows with the machine's other load, so the count of accepted time points is given too. Both copies set bench/exact.spice like the harness, so a bench that includes it is compared too; the last column says which setting CI runs it at.

Pulse counts and codes must be equal. Every other figure must agree within 1% of its value at gear 1e-4, or within an absolute floor where that is larger (0.05 ns, 1 mV, 0.01 mW, 0.5 points of duty, 0.05 dB, 1 MHz, 1 mV on figures in volts).

## Benches

| bench | simulated | CPU at gear 1e-4 | CPU at trap 3e-4 | time points at gear 1e-4 | time points at trap 3e-4 | figures agree | in CI |
|---|---|---|---|---|---|---|---|
| function | 356 ns | 312 s | 127 s | 40030 | 18181 | yes | gear 1e-4 |
| chirp4 | 372 ns | 354 s | 151 s | 42570 | 19198 | yes | trap 3e-4 |
| chirp5 | 372 ns | 328 s | 133 s | 41775 | 19039 | yes | trap 3e-4 |
| mc | 127 ns | 115 s | 46 s | 14380 | 6557 | yes | gear 1e-4 |
| lock | 174 ns | 147 s | 60 s | 18562 | 8952 | no | gear 1e-4 |
| power | 261 ns | 236 s | 96 s | 29440 | 13397 | yes | trap 3e-4 |
| startup | 32 ns | 10 s | 11 s | 1669 | 1624 | yes | trap 3e-4 |
| stability | 0 ns | 3 s | 3 s | 0 | 0 | yes | trap 3e-4 |
| sens4 | 366 ns | 274 s | 122 s | 35466 | 18736 | yes | trap 3e-4 |
| sens5 | 418 ns | 303 s | 149 s | 39622 | 21355 | yes | trap 3e-4 |
| trim | 765 ns | 646 s | 264 s | 85839 | 39342 | yes | trap 3e-4 |
| all | | 2728 s | 1161 s | | | | |

## Figures

### function

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| errors | 0 | 0 | yes |
| errors4 | 0 | 0 | yes |
| errors5 | 0 | 0 | yes |
| vpin_high | 0.30742 | 0.30736 | yes |
| vpin_low | -0.30668 | -0.30656 | yes |
| vpin_mv | 306.68 | 306.56 | yes |

### chirp4

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| duty_worst_pct | 56.63 | 56.612 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.61 | yes |
| vpin_start_high | 0.30751 | 0.30747 | yes |
| vpin_start_low | -0.30678 | -0.30664 | yes |
| vpin_stop_high | 0.30732 | 0.30725 | yes |
| vpin_stop_low | -0.30659 | -0.30661 | yes |

### chirp5

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| duty_worst_pct | 53.082 | 53.061 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.54 | yes |
| vpin_start_high | 0.30751 | 0.30749 | yes |
| vpin_start_low | -0.30677 | -0.30673 | yes |
| vpin_stop_high | 0.30733 | 0.30722 | yes |
| vpin_stop_low | -0.30659 | -0.30654 | yes |

### mc

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| bad_periods | 0 | 0 | yes |
| switch_delay_ns | 0.24982 | 0.25015 | yes |
| vpin_mv | 306.59 | 306.6 | yes |
| vpin_start_high | 0.3075 | 0.30748 | yes |
| vpin_start_low | -0.30676 | -0.30675 | yes |
| vpin_stop_high | 0.30733 | 0.30725 | yes |
| vpin_stop_low | -0.30659 | -0.3066 | yes |

### lock

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| settle_inj_ns | 9.2198 | 9.5898 | no |
| settle_nbias_ns | 0 | 0 | yes |
| settle_pbias_ns | 3.5235 | 3.5235 | yes |
| t_lock_ns | 4.1824 | 4.1843 | yes |
| unlocked_segments | 0 | 0 | yes |
| unsettled_nets | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.57 | yes |
| vpin_start_high | 0.3075 | 0.30747 | yes |
| vpin_start_low | -0.30678 | -0.30664 | yes |
| vpin_stop_high | 0.30736 | 0.30723 | yes |
| vpin_stop_low | -0.30659 | -0.30658 | yes |

### power

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| p4 | 0.60857 | 0.60977 | yes |
| p4_code0 | 0.60569 | 0.60613 | yes |
| p4_code7 | 0.62468 | 0.62532 | yes |
| p5 | 0.61242 | 0.61234 | yes |
| p5_code0 | 0.61008 | 0.61055 | yes |
| p5_code7 | 0.647 | 0.6453 | yes |
| p_code0_mw | 0.61008 | 0.61055 | yes |
| p_code7_mw | 0.647 | 0.6453 | yes |
| p_mw | 0.61242 | 0.61234 | yes |
| vpin_high | 0.30742 | 0.30736 | yes |
| vpin_low | -0.30668 | -0.30656 | yes |
| vpin_mv | 306.68 | 306.56 | yes |

### startup

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| bias_v | 0.64428 | 0.64428 | yes |
| settle_ns | 3.3942 | 3.3919 | yes |

### stability

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| gain_3ghz_db | 5.1949 | 5.1949 | yes |
| gain_mid_db | 15.438 | 15.438 | yes |
| peaking_db | 1.693 | 1.693 | yes |
| pole_mhz | 29.016 | 29.016 | yes |

### sens4

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| vmin_mv | 79.9 | 79.89 | yes |
| vpin_mv | 79.9 | 79.89 | yes |

### sens5

| figure | gear 1e-4 | trap 3e-4 | agrees |
|---|---|---|---|
| vmin_mv | 79.9 | 79.8 | yes |
| vpin_mv | 79.9 | 79.8 | yes |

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

