# Chirps with the trim code one step off

Written by prescaler/offcode.py (`make offcode`). Each row is one `signoff sim` of a chirp bench at tt on a copy of the project whose tt code is one step off the recorded code 3, schematic netlists. A code outside the lock window must count pulse errors. Every run is recorded, whatever it gave.

| code | bench | errors | duty_worst_pct | vpin_mv |
|---|---|---|---|---|
| 2 | chirp4 | 43 | 63.641 | 302.57 |
| 2 | chirp5 | 0 | 52.806 | 302.95 |
| 4 | chirp4 | 0 | 54.358 | 302.52 |
| 4 | chirp5 | 1 | 59.608 | 302.84 |
