Written by prescaler/power_codes.py (`make power-codes`) on 2026-12-26.

# Supply power against trim code

Each code is one ngspice run of the power bench's stimulus (3.0 GHz, 300 mV at the pin, /4 from 22 to 75.3 ns and /5 from 80 to 146.7 ns) at tt, 1.2 V, with a zero-volt source in each block's supply. The decks include the header and cells of the signoff run folder build/signoff/s_jitter_tt/spec/jitter/tt, in which the core is extracted and the other blocks are schematics, at commit 71e8d66. Power is in mW, and the blocks add up to the total, because the flip-flop and the drivers have their own supplies. Locked means that the modulus holds without a pulse error from 22 to 75 ns (/4) or 85 to 146 ns (/5). The runs took 459 CPU s in all. Every run is recorded, whatever it gave.

| code | modulus | total | inbuf | trimdac | core | outbuf | locked |
|---|---|---|---|---|---|---|---|
| 0 | /4 | 0.6412 | 0.4981 | 0.0312 | 0.0657 | 0.0462 | yes |
| 0 | /5 | 0.6446 | 0.5239 | 0.0314 | 0.0521 | 0.0372 | yes |
| 1 | /4 | 0.6444 | 0.4990 | 0.0335 | 0.0653 | 0.0465 | yes |
| 1 | /5 | 0.6460 | 0.5236 | 0.0338 | 0.0516 | 0.0371 | yes |
| 2 | /4 | 0.6462 | 0.4988 | 0.0358 | 0.0651 | 0.0464 | yes |
| 2 | /5 | 0.6483 | 0.5235 | 0.0361 | 0.0514 | 0.0373 | yes |
| 3 | /4 | 0.6490 | 0.4992 | 0.0381 | 0.0652 | 0.0465 | yes |
| 3 | /5 | 0.6503 | 0.5234 | 0.0384 | 0.0515 | 0.0370 | yes |
| 4 | /4 | 0.6513 | 0.4992 | 0.0403 | 0.0652 | 0.0466 | yes |
| 4 | /5 | 0.6532 | 0.5236 | 0.0406 | 0.0517 | 0.0373 | yes |
| 5 | /4 | 0.6539 | 0.4993 | 0.0425 | 0.0655 | 0.0466 | yes |
| 5 | /5 | 0.6562 | 0.5238 | 0.0429 | 0.0521 | 0.0374 | yes |
| 6 | /4 | 0.6565 | 0.4996 | 0.0448 | 0.0657 | 0.0465 | yes |
| 6 | /5 | 0.6589 | 0.5239 | 0.0452 | 0.0526 | 0.0372 | yes |
| 7 | /4 | 0.6589 | 0.4996 | 0.0470 | 0.0659 | 0.0465 | yes |
| 7 | /5 | 0.6615 | 0.5239 | 0.0475 | 0.0530 | 0.0371 | yes |
