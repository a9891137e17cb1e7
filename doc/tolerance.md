# Integration tolerance

The harness integrates with gear at reltol 1e-4. A looser reltol of 1e-3 is faster, and a bench may use it only where every figure that it prints at tt agrees with the run at 1e-4. The runs below were made by `make tolerance` on two copies of the project that differ only in the harness's reltol line, at commit 18b5d3e with uncommitted changes. Each is one `signoff sim` at tt without mismatch samples, with two runs sharing the machine at a time. CPU time is that of signoff and its ngspice runs, and it grows with the machine's other load, so the count of accepted time points is given too.

Pulse counts and codes must be equal. Every other figure must agree within 1% of its value at reltol 1e-4, or within an absolute floor where that is larger (0.05 ns, 1 mV, 0.01 mW, 0.5 points of duty, 0.05 dB, 1 MHz, 1 mV on figures in volts).

## Benches

| bench | simulated | CPU at 1e-4 | CPU at 1e-3 | time points at 1e-4 | time points at 1e-3 | figures agree |
|---|---|---|---|---|---|---|
| function | 356 ns | 278 s | 99 s | 40817 | 17862 | no |
| chirp4 | 572 ns | 470 s | 168 s | 66913 | 28672 | no |
| chirp5 | 572 ns | 493 s | 185 s | 65651 | 28660 | no |
| mc | 127 ns | 111 s | 40 s | 14629 | 6414 | no |
| lock | 174 ns | 133 s | 50 s | 18807 | 8770 | no |
| power | 261 ns | 215 s | 80 s | 29969 | 13141 | no |
| startup | 32 ns | 8 s | 7 s | 1663 | 1619 | yes |
| stability | 0 ns | 4 s | 4 s | 0 | 0 | yes |
| sens4 | 366 ns | 228 s | 104 s | 33477 | 18462 | no |
| sens5 | 418 ns | 247 s | 35 s | 37466 | unknown | no comparison, a run failed |
| trim | 765 ns | 595 s | 229 s | 87347 | 38473 | no |
| all | | 2782 s | 1000 s | | | |

## Figures

### function

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| errors | 0 | 25 | no |
| errors4 | 0 | 0 | yes |
| errors5 | 0 | 25 | no |
| vpin_high | 0.30741 | 0.30729 | yes |
| vpin_low | -0.30669 | -0.30657 | yes |
| vpin_mv | 306.69 | 306.57 | yes |

### chirp4

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| duty_worst_pct | 60.188 | 60.967 | no |
| errors | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.49 | yes |
| vpin_start_high | 0.3075 | 0.30739 | yes |
| vpin_start_low | -0.30676 | -0.30665 | yes |
| vpin_stop_high | 0.30734 | 0.30716 | yes |
| vpin_stop_low | -0.30659 | -0.30649 | yes |

### chirp5

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| duty_worst_pct | 54.687 | 64.763 | no |
| errors | 0 | 67 | no |
| vpin_mv | 306.59 | 306.48 | yes |
| vpin_start_high | 0.30749 | 0.30739 | yes |
| vpin_start_low | -0.30677 | -0.30663 | yes |
| vpin_stop_high | 0.30733 | 0.30717 | yes |
| vpin_stop_low | -0.30659 | -0.30648 | yes |

### mc

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| bad_periods | 0 | 6 | no |
| switch_delay_ns | 0.24378 | 0.24911 | yes |
| vpin_mv | 306.59 | 306.5 | yes |
| vpin_start_high | 0.3075 | 0.3074 | yes |
| vpin_start_low | -0.30675 | -0.30664 | yes |
| vpin_stop_high | 0.30734 | 0.30719 | yes |
| vpin_stop_low | -0.30659 | -0.3065 | yes |

### lock

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| settle_inj_ns | 7.127 | 16.97 | no |
| settle_nbias_ns | 7.1535 | 5.8135 | no |
| settle_pbias_ns | 31.244 | 31.574 | no |
| t_lock_ns | 14.784 | 40 | no |
| unlocked_segments | 0 | 1 | no |
| unsettled_nets | 0 | 0 | yes |
| vpin_mv | 306.59 | 306.5 | yes |
| vpin_start_high | 0.30749 | 0.30738 | yes |
| vpin_start_low | -0.30676 | -0.30665 | yes |
| vpin_stop_high | 0.30735 | 0.30721 | yes |
| vpin_stop_low | -0.30659 | -0.3065 | yes |

### power

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| p4 | 0.62118 | 0.63771 | no |
| p4_code0 | 0.60551 | 0.62405 | no |
| p4_code7 | 0.62895 | 0.64506 | no |
| p5 | 0.62744 | 0.65184 | no |
| p5_code0 | 0.61777 | 0.6337 | no |
| p5_code7 | 0.6365 | 0.67085 | no |
| p_code0_mw | 0.61777 | 0.6337 | no |
| p_code7_mw | 0.6365 | 0.67085 | no |
| p_mw | 0.62744 | 0.65184 | no |
| vpin_high | 0.30741 | 0.30729 | yes |
| vpin_low | -0.30669 | -0.30657 | yes |
| vpin_mv | 306.69 | 306.57 | yes |

### startup

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| bias_v | 0.64455 | 0.64455 | yes |
| settle_ns | 12.635 | 12.641 | yes |

### stability

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| gain_3ghz_db | 5.1954 | 5.1954 | yes |
| gain_mid_db | 15.439 | 15.439 | yes |
| peaking_db | 1.6925 | 1.6925 | yes |
| pole_mhz | 29.018 | 29.018 | yes |

### sens4

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| vmin_mv | 79.9 | 86.26 | no |
| vpin_mv | 79.9 | 86.26 | no |

### sens5

The run at reltol 1e-3 failed: sens5: unread figure 'the command of bench sens5 exited with 1: prescaler.sens: no lock at 300 mV'.

### trim

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| code | 4 | 2 | no |
| code_error | 0 | 2 | no |
| code_high | 7 | 3 | no |
| code_high_div4 | 7 | 6 | no |
| code_high_div5 | 7 | 3 | no |
| code_low | 1 | 1 | yes |
| recorded_code | 4 | 4 | yes |
| vpin_mv | 306.9 | 306.8 | yes |

