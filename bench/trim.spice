* Recorded trim code for each corner, selected by corner_id
* corner_id: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot; 5 to 14 the crossings of
* characterisation/crossings.toml, whose codes are the ones that the trim search of
* `make crossings` found on commit a1e7b02. ss_cold_bcs (9) found none and keeps code 4.
.param trim_code = {corner_id == 0 ? 1 : corner_id == 1 ? 7 : corner_id == 2 ? 4 : corner_id == 3 ? 1 : corner_id == 4 ? 0 : corner_id == 5 ? 1 : corner_id == 6 ? 2 : corner_id == 7 ? 2 : corner_id == 8 ? 1 : corner_id == 10 ? 0 : corner_id == 11 ? 3 : corner_id == 12 ? 1 : corner_id == 13 ? 3 : corner_id == 14 ? 1 : 4}
.param trim2 = {floor(trim_code / 4)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
