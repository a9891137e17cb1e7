Written by prescaler/power_codes.py (`make power-codes`) on 2026-12-25.

# Supply power against trim code

Each code is one ngspice run of the power bench's stimulus (3.0 GHz, 300 mV at the pin, /4 from 22 to 75.3 ns and /5 from 80 to 146.7 ns) at tt, 1.2 V, with a zero-volt source in each block's supply. The decks include the header and cells of the signoff run folder build/signoff/s_jitter_tt/spec/jitter/tt, in which the core is extracted and the other blocks are schematics, at commit 65332f8. Power is in mW, and the blocks add up to the total, because the flip-flop and the drivers have their own supplies. Locked means that the modulus holds without a pulse error from 22 to 75 ns (/4) or 85 to 146 ns (/5). The runs took 401 CPU s in all. Every run is recorded, whatever it gave.

| code | modulus | total | inbuf | trimdac | core | outbuf | locked |
|---|---|---|---|---|---|---|---|
| 0 | /4 | 0.6412 | 0.4982 | 0.0312 | 0.0657 | 0.0461 | yes |
| 0 | /5 | 0.6462 | 0.5256 | 0.0314 | 0.0520 | 0.0372 | yes |
| 1 | /4 | 0.6445 | 0.4992 | 0.0335 | 0.0652 | 0.0465 | yes |
| 1 | /5 | 0.6475 | 0.5251 | 0.0338 | 0.0515 | 0.0371 | yes |
| 2 | /4 | 0.6470 | 0.4995 | 0.0358 | 0.0652 | 0.0465 | yes |
| 2 | /5 | 0.6507 | 0.5259 | 0.0361 | 0.0515 | 0.0373 | yes |
| 3 | /4 | 0.6491 | 0.4992 | 0.0381 | 0.0653 | 0.0467 | yes |
| 3 | /5 | 0.6529 | 0.5256 | 0.0384 | 0.0518 | 0.0372 | yes |
| 4 | /4 | 0.6513 | 0.4992 | 0.0403 | 0.0654 | 0.0464 | yes |
| 4 | /5 | 0.6569 | 0.5268 | 0.0406 | 0.0524 | 0.0371 | yes |
| 5 | /4 | 0.6550 | 0.5001 | 0.0425 | 0.0659 | 0.0464 | yes |
| 5 | /5 | 0.6582 | 0.5252 | 0.0429 | 0.0529 | 0.0372 | yes |
| 6 | /4 | 0.6575 | 0.5003 | 0.0448 | 0.0662 | 0.0462 | yes |
| 6 | /5 | 0.6611 | 0.5251 | 0.0452 | 0.0538 | 0.0369 | yes |
| 7 | /4 | 0.6607 | 0.5006 | 0.0470 | 0.0666 | 0.0465 | yes |
| 7 | /5 | 0.6651 | 0.5260 | 0.0475 | 0.0545 | 0.0372 | yes |
