Written by prescaler/crossings.py (`make crossings`) on 2026-12-26.

# Crossings

One `signoff sim` run of each bench at each corner of characterisation/crossings.toml, on schematic netlists, as signoff names them, with the core extracted (the first line of its netlist). The function bench runs only where the recorded code is the one that the trim search found. A row that failed says why.

| corner | process | vdd (V) | temp (C) | passives | recorded code | code_low | code_high | code | startup settle (ns) | function errors | notes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 105 | bcs | 1 | 0 | 4 | 1 | 3.97 | 0 |  |
| ff_cold_low | ff | 1.08 | -40 | bcs | 2 | 1 | 7 | 2 | 2.53 | 0 |  |
| ss_cold_high | ss | 1.32 | -40 | wcs | 2 | 1 | 7 | 2 | 7.71 | 0 |  |
| ss_hot_high | ss | 1.32 | 105 | wcs | 1 | 0 | 3 | 1 | 4.74 | 0 |  |
| ss_cold_bcs | ss | 1.08 | -40 | bcs | 4 |  | 7 |  | 4.16 |  | /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| ff_hot_wcs | ff | 1.32 | 105 | wcs | 0 | 0 | 1 | 0 | 7.33 | 0 |  |
| sf_cold | sf | 1.08 | -40 | wcs | 3 | 2 | 7 | 3 | 3.47 | 0 |  |
| sf_hot | sf | 1.08 | 105 | bcs | 1 | 0 | 7 | 1 | 4.54 | 0 |  |
| fs_cold | fs | 1.08 | -40 | wcs | 3 | 2 | 7 | 3 | 3.41 | 0 |  |
| fs_hot | fs | 1.08 | 105 | bcs | 1 | 0 | 7 | 1 | 4.66 | 0 |  |
