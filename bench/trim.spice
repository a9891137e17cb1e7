* Recorded trim code for each corner, selected by corner_id
* corner_id: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot
* Only the tt code is chosen so far. The others hold tt's code until the
* trim search has been run at their corners.
.param trim_code = {corner_id == 0 ? 3 : corner_id == 1 ? 3 : corner_id == 2 ? 3 : corner_id == 3 ? 3 : 3}
.param trim2 = {floor(trim_code / 4)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
