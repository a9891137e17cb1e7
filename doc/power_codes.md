Written by prescaler/power_codes.py (`make power-codes`) on 2026-12-24.

# Supply power against trim code

Each code is one ngspice run of the power bench's stimulus (3.0 GHz, 300 mV at the pin, /4 from 22 to 75.3 ns and /5 from 80 to 146.7 ns) at tt, 1.2 V, with a zero-volt source in each block's supply. The decks include the header and cells of the signoff run folder build/signoff/s_jitter_tt/spec/jitter/tt, in which the core is extracted and the other blocks are schematics, at commit da23d9f. Power is in mW, and the blocks add up to the total, because the flip-flop and the drivers have their own supplies. Locked means that the modulus holds without a pulse error from 22 to 75 ns (/4) or 85 to 146 ns (/5). The runs took 451 CPU s in all. Every run is recorded, whatever it gave.

| code | modulus | total | inbuf | trimdac | core | outbuf | locked |
|---|---|---|---|---|---|---|---|
| 0 | /4 | 0.6073 | 0.4647 | 0.0312 | 0.0650 | 0.0464 | yes |
| 0 | /5 | 0.6108 | 0.4908 | 0.0314 | 0.0514 | 0.0371 | yes |
| 1 | /4 | 0.6097 | 0.4650 | 0.0335 | 0.0647 | 0.0465 | yes |
| 1 | /5 | 0.6123 | 0.4903 | 0.0338 | 0.0512 | 0.0371 | yes |
| 2 | /4 | 0.6126 | 0.4655 | 0.0358 | 0.0649 | 0.0464 | yes |
| 2 | /5 | 0.6158 | 0.4905 | 0.0361 | 0.0519 | 0.0373 | yes |
| 3 | /4 | 0.6154 | 0.4655 | 0.0381 | 0.0654 | 0.0464 | yes |
| 3 | /5 | 0.6196 | 0.4910 | 0.0384 | 0.0531 | 0.0371 | yes |
| 4 | /4 | 0.6189 | 0.4660 | 0.0403 | 0.0663 | 0.0464 | yes |
| 4 | /5 | 0.6300 | 0.4919 | 0.0406 | 0.0581 | 0.0393 | no |
| 5 | /4 | 0.6221 | 0.4663 | 0.0425 | 0.0668 | 0.0464 | yes |
| 5 | /5 | 0.6367 | 0.4915 | 0.0429 | 0.0611 | 0.0412 | no |
| 6 | /4 | 0.6237 | 0.4654 | 0.0448 | 0.0670 | 0.0466 | yes |
| 6 | /5 | 0.6431 | 0.4917 | 0.0452 | 0.0631 | 0.0431 | no |
| 7 | /4 | 0.6256 | 0.4652 | 0.0470 | 0.0670 | 0.0463 | yes |
| 7 | /5 | 0.6476 | 0.4915 | 0.0475 | 0.0646 | 0.0441 | no |
