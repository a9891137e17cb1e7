* Recorded trim code for each corner, selected by corner_id
* corner_id: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot; 5 to 14 the crossings of
* characterisation/crossings.toml, which hold code 4 until the search has run there.
.param trim_code = {corner_id == 0 ? 1 : corner_id == 1 ? 7 : corner_id == 2 ? 4 : corner_id == 3 ? 2 : corner_id == 4 ? 0 : 4}
.param trim2 = {floor(trim_code / 4)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
