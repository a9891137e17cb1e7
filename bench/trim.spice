* Recorded trim code for each corner, selected by corner_id
* corner_id: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot; 5 to 14 the crossings of
* signoff/crossings.toml. At tt the trim search's middle is 5, but code 5 slips in the /5
* chirp, which the search does not probe, so tt holds code 3. The search finds a code only
* at ff_cold_low (6, doc/crossings.md); every other corner holds code 3 until one is found.
.param trim_code = {corner_id == 0 ? 3 : corner_id == 6 ? 6 : 3}
.param trim2 = {floor(trim_code / 4)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
