# Integration tolerance

The harness integrates with gear at reltol 1e-4. A looser reltol of 1e-3 is faster, and a bench may use it only where every figure that it prints at tt agrees with the run at 1e-4. The runs below were made by `make tolerance` on two copies of the project that differ only in the harness's reltol line, at commit 67714a8. Each is one `signoff sim` at tt without mismatch samples, with two runs sharing the machine at a time. CPU time is that of signoff and its ngspice runs, and it grows with the machine's other load, so the count of accepted time points is given too.

Pulse counts and codes must be equal. Every other figure must agree within 1% of its value at reltol 1e-4, or within an absolute floor where that is larger (0.05 ns, 1 mV, 0.01 mW, 0.5 points of duty, 0.05 dB, 1 MHz, 1 mV on figures in volts).

## Benches

| bench | simulated | CPU at 1e-4 | CPU at 1e-3 | time points at 1e-4 | time points at 1e-3 | figures agree |
|---|---|---|---|---|---|---|
| function | 356 ns | 183 s | 82 s | 28462 | 17863 | yes |
| chirp4 | 572 ns | 296 s | 124 s | 48140 | 28667 | yes |
| chirp5 | 572 ns | 280 s | 134 s | 44417 | 28657 | no |
| mc | 127 ns | 70 s | 31 s | 10291 | 6415 | yes |
| lock | 174 ns | 81 s | 37 s | 13562 | 8773 | no |
| power | 261 ns | 142 s | 67 s | 21099 | 13144 | no |
| startup | 32 ns | 12 s | 9 s | 1964 | 1620 | yes |
| stability | 0 ns | 3 s | 3 s | 0 | 0 | yes |
| sens4 | 366 ns | 168 s | 90 s | 26419 | 18473 | no |
| sens5 | 358 ns | 119 s | 77 s | 22754 | 18029 | no |
| trim | 884 ns | 281 s | 194 s | 53469 | 44552 | yes |
| all | | 1635 s | 847 s | | | |

## Figures

### function

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| errors | 0 | 0 | yes |
| errors4 | 0 | 0 | yes |
| errors5 | 0 | 0 | yes |
| vpin_high | 0.30287 | 0.30261 | yes |
| vpin_low | -0.30386 | -0.30372 | yes |
| vpin_mv | 302.87 | 302.61 | yes |

### chirp4

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| duty_worst_pct | 53.534 | 53.631 | yes |
| errors | 0 | 0 | yes |
| vpin_mv | 302.51 | 302.28 | yes |
| vpin_start_high | 0.30304 | 0.30288 | yes |
| vpin_start_low | -0.30426 | -0.30399 | yes |
| vpin_stop_high | 0.30251 | 0.30228 | yes |
| vpin_stop_low | -0.30372 | -0.30355 | yes |

### chirp5

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| duty_worst_pct | 53.101 | 61.06 | no |
| errors | 0 | 1 | no |
| vpin_mv | 302.61 | 302.79 | yes |
| vpin_start_high | 0.30343 | 0.30324 | yes |
| vpin_start_low | -0.30465 | -0.30437 | yes |
| vpin_stop_high | 0.30261 | 0.30279 | yes |
| vpin_stop_low | -0.30345 | -0.30382 | yes |

### mc

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| bad_periods | 0 | 0 | yes |
| switch_delay_ns | 0.24047 | 0.24487 | yes |
| vpin_mv | 303.08 | 302.92 | yes |
| vpin_start_high | 0.30344 | 0.30323 | yes |
| vpin_start_low | -0.30441 | -0.30426 | yes |
| vpin_stop_high | 0.30308 | 0.30292 | yes |
| vpin_stop_low | -0.30385 | -0.30383 | yes |

### lock

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| settle_inj_ns | 30.825 | 30.07 | no |
| settle_nbias_ns | 4.6899 | 4.6895 | yes |
| settle_pbias_ns | 19.014 | 19.016 | yes |
| t_lock_ns | 34 | 34 | yes |
| unlocked_segments | 1 | 1 | yes |
| vpin_mv | 303.03 | 302.99 | yes |
| vpin_start_high | 0.30303 | 0.30299 | yes |
| vpin_start_low | -0.30443 | -0.30417 | yes |
| vpin_stop_high | 0.30376 | 0.303 | yes |
| vpin_stop_low | -0.30382 | -0.30375 | yes |

### power

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| p4 | 0.36972 | 0.37393 | no |
| p4_code0 | 0.36448 | 0.36895 | no |
| p4_code7 | 0.37694 | 0.38108 | no |
| p5 | 0.37244 | 0.37608 | yes |
| p5_code0 | 0.36716 | 0.37075 | yes |
| p5_code7 | 0.37947 | 0.38288 | yes |
| p_code0_mw | 0.36716 | 0.37075 | yes |
| p_code7_mw | 0.37947 | 0.38288 | yes |
| p_mw | 0.37244 | 0.37608 | yes |
| vpin_high | 0.30287 | 0.30261 | yes |
| vpin_low | -0.30386 | -0.30372 | yes |
| vpin_mv | 302.87 | 302.61 | yes |

### startup

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| bias_v | 0.58495 | 0.58481 | yes |
| settle_ns | 3.1614 | 3.1674 | yes |

### stability

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| gain_3ghz_db | 8.4456 | 8.4456 | yes |
| gain_mid_db | 17.793 | 17.793 | yes |
| peaking_db | 0.18173 | 0.18173 | yes |
| pole_mhz | 23.511 | 23.511 | yes |

### sens4

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| vmin_mv | 174.4 | 178.7 | no |
| vpin_mv | 174.4 | 178.7 | no |

### sens5

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| vmin_mv | 135.1 | 131.2 | no |
| vpin_mv | 135.1 | 131.2 | no |

### trim

| figure | reltol 1e-4 | reltol 1e-3 | agrees |
|---|---|---|---|
| code | 3 | 3 | yes |
| code_error | 0 | 0 | yes |
| f0_mc0_code0_mhz | 431.53 | 431.46 | yes |
| f0_mc0_code1_mhz | 439.67 | 439.67 | yes |
| f0_mc0_code2_mhz | 448.36 | 448.35 | yes |
| f0_mc0_code3_mhz | 456.18 | 456.15 | yes |
| f0_mc0_code4_mhz | 464.49 | 464.5 | yes |
| f0_mc0_code5_mhz | 471.99 | 471.95 | yes |
| f0_mc0_code6_mhz | 480.11 | 480.11 | yes |
| f0_mc0_code7_mhz | 487.33 | 487.32 | yes |
| f0_mc0_mhz | 456.18 | 456.15 | yes |
| f0_mc1_code0_mhz | 366.75 | 366.71 | yes |
| f0_mc1_code1_mhz | 373.74 | 373.72 | yes |
| f0_mc1_code2_mhz | 380.96 | 380.92 | yes |
| f0_mc1_code3_mhz | 387.78 | 387.77 | yes |
| f0_mc1_code4_mhz | 394.83 | 394.83 | yes |
| f0_mc1_code5_mhz | 401.53 | 401.55 | yes |
| f0_mc1_code6_mhz | 408.56 | 408.57 | yes |
| f0_mc1_code7_mhz | 415.11 | 415.08 | yes |
| f0_mc1_mhz | 387.78 | 387.77 | yes |
| recorded_code | 3 | 3 | yes |
| residue_pct | 0.0054801 | 0.011837 | yes |
| ten_periods | 2.052e-08..2.7266e-08 | 2.052e-08..2.727e-08 | yes |

