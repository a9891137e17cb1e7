* Made-up trim table: tt at code 3, ss_cold at code 6, any other corner at code 4
.param trim_code = {corner_id == 0 ? 3 : corner_id == 1 ? 6 : 4}
.param trim2 = {floor(trim_code / 4)}
