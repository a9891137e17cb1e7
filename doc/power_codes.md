Written by prescaler/power_codes.py (`make power-codes`) on 2026-12-25.

# Supply power against trim code

Each code is one ngspice run of the power bench's stimulus (3.0 GHz, 300 mV at the pin, /4 from 22 to 75.3 ns and /5 from 80 to 146.7 ns) at tt, 1.2 V, with a zero-volt source in each block's supply. The decks include the header and cells of the signoff run folder build/signoff/s_jitter_tt/spec/jitter/tt, in which the core is extracted and the other blocks are schematics, at commit 7c20f0a. Power is in mW, and the blocks add up to the total, because the flip-flop and the drivers have their own supplies. Locked means that the modulus holds without a pulse error from 22 to 75 ns (/4) or 85 to 146 ns (/5). The runs took 504 CPU s in all. Every run is recorded, whatever it gave.

| code | modulus | total | inbuf | trimdac | core | outbuf | locked |
|---|---|---|---|---|---|---|---|
| 0 | /4 | 0.6119 | 0.4692 | 0.0312 | 0.0655 | 0.0460 | yes |
| 0 | /5 | 0.6148 | 0.4945 | 0.0314 | 0.0518 | 0.0371 | yes |
| 1 | /4 | 0.6140 | 0.4689 | 0.0335 | 0.0652 | 0.0465 | yes |
| 1 | /5 | 0.6170 | 0.4945 | 0.0338 | 0.0515 | 0.0373 | yes |
| 2 | /4 | 0.6164 | 0.4693 | 0.0358 | 0.0651 | 0.0462 | yes |
| 2 | /5 | 0.6197 | 0.4949 | 0.0361 | 0.0516 | 0.0372 | yes |
| 3 | /4 | 0.6204 | 0.4705 | 0.0381 | 0.0654 | 0.0464 | yes |
| 3 | /5 | 0.6217 | 0.4944 | 0.0384 | 0.0519 | 0.0370 | yes |
| 4 | /4 | 0.6225 | 0.4698 | 0.0403 | 0.0657 | 0.0466 | yes |
| 4 | /5 | 0.6246 | 0.4943 | 0.0406 | 0.0525 | 0.0371 | yes |
| 5 | /4 | 0.6255 | 0.4702 | 0.0425 | 0.0662 | 0.0465 | yes |
| 5 | /5 | 0.6285 | 0.4947 | 0.0429 | 0.0537 | 0.0372 | yes |
| 6 | /4 | 0.6291 | 0.4709 | 0.0448 | 0.0668 | 0.0466 | yes |
| 6 | /5 | 0.6325 | 0.4952 | 0.0452 | 0.0551 | 0.0370 | yes |
| 7 | /4 | 0.6315 | 0.4708 | 0.0470 | 0.0671 | 0.0465 | yes |
| 7 | /5 | 0.6420 | 0.4951 | 0.0475 | 0.0595 | 0.0399 | no |
