Written by prescaler/offcode.py (`make offcode`) on 2026-12-26.

# Chirps with the trim code one step off

Each row is one `signoff sim` of a chirp bench at tt on a copy of the project whose tt code is one step off the recorded code 1, on schematic netlists, as signoff names them, with the core extracted (the first line of its netlist). A code outside the lock window must count pulse errors. Every run is recorded, whatever it gave.

| code | bench | errors | duty_worst_pct | vpin_mv |
|---|---|---|---|---|
| 0 | chirp4 | 0 | 51.67 | 300.84 |
| 0 | chirp5 | 0 | 51.332 | 301.12 |
| 2 | chirp4 | 0 | 58.506 | 300.79 |
| 2 | chirp5 | 0 | 53.761 | 301.1 |
