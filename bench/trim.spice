* Recorded trim code for each corner, selected by corner_id
* corner_id: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot; 5 to 14 the crossings of
* signoff/crossings.toml. tt's code is the middle of its trim search (codes 5 to 7 hold
* at 3.25 GHz /4, codes up to 6 at 2.75 GHz /5). The search finds no code at ss_cold and
* ff_hot, so every other corner holds code 3 until one is found.
.param trim_code = {corner_id == 0 ? 5 : 3}
.param trim2 = {floor(trim_code / 4)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
