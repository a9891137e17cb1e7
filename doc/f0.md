# Free-running frequency over corners

Made by `make f0` on 2026-12-22 (schematic, trim sweep bench, no input).
Code 3 for every row; the last columns are the lowest and highest code.

| corner | f0 MC low (MHz) | f0 MC high (MHz) | to tt | code 0 MC low | code 7 MC low |
|---|---|---|---|---|---|
| tt | 456 | 388 | 1.000 | 432 | 487 |
| ss_cold | below 300 | below 300 |  | below 300 | below 300 |
| ss_hot | below 300 | below 300 |  | below 300 | 332 |
| ff_cold | 732 | 641 | 1.604 | 696 | 777 |
| ff_hot | 932 | 848 | 2.042 | 883 | 990 |
| ff_hot_low | 667 | 601 | 1.461 | 631 | 710 |
| ff_cold_low | 439 | 374 | 0.962 | 414 | 471 |
| ss_cold_high | below 300 | below 300 |  | below 300 | 296 |
| ss_hot_high | 475 | 408 | 1.042 | 452 | 504 |
| ss_cold_bcs | below 300 | below 300 |  | below 300 | below 300 |
| ff_hot_wcs | 882 | 799 | 1.934 | 844 | 929 |

Spread of f0 over all rows: 2.122 to 1. One trim step is about 3.6 % of the current, and eight codes span 1.280 to 1, so 21.4 steps would be needed to cover the spread of the corners that ran.

With no input the ring hardly runs at ss_cold, ss_hot, ss_cold_high, ss_cold_bcs: the injection devices sit near their threshold there, and only the weak NBIAS leak pulls the stages down. Those corners are left out of the spread.
