Written by prescaler/crossings.py (`make crossings`) on 2026-12-23.

# Crossings

One `signoff sim` run of each bench at each corner of characterisation/crossings.toml, on schematic netlists. The function bench runs only where the recorded code is the one that the trim search found. A row that failed says why.

| corner | process | vdd (V) | temp (C) | passives | recorded code | code_low | code_high | code | startup settle (ns) | function errors | notes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 105 | bcs | 3 | 0 |  |  | 3.54 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /5 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; function not run, as the search found no code |
| ff_cold_low | ff | 1.08 | -40 | bcs | 3 | 6 | 6 | 6 | 2.38 |  | function not run, as the recorded code 3 is not the code 6 that the search found |
| ss_cold_high | ss | 1.32 | -40 | wcs | 3 |  |  |  | 2.77 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| ss_hot_high | ss | 1.32 | 105 | wcs | 3 |  | 7 |  | 4.25 |  | /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| ss_cold_bcs | ss | 1.08 | -40 | bcs | 3 |  |  |  | 4.06 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /5 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| ff_hot_wcs | ff | 1.32 | 105 | wcs | 3 |  |  |  | 3.21 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /5 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| sf_cold | sf | 1.08 | -40 | wcs | 3 |  |  |  | 3.23 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /5 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| sf_hot | sf | 1.08 | 105 | bcs | 3 |  |  |  | 4.11 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| fs_cold | fs | 1.08 | -40 | wcs | 3 |  |  |  | 3.30 |  | /4 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /5 at 2.75 GHz: no code holds: code 1 fails, and so does code 0 at the end of the range; /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
| fs_hot | fs | 1.08 | 105 | bcs | 3 |  | 7 |  | 4.35 |  | /4 at 3.25 GHz: no code holds: code 6 fails, and so does code 7 at the end of the range; function not run, as the search found no code |
