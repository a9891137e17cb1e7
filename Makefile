# odile-prescaler

CONFIG := signoff/prescaler.toml
PYTHON_EXE ?= python3
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCH ?= function
CORNER ?= tt
# checkout of the signoff run that make datasheet reads
RUN ?= .

.PHONY: sim test pytest signoff layout crossings results tolerance offcode power-codes \
	amplitude datasheet plots source-gain plot-waveform plot-power plot-noise plot-layout plot-amplitude

# one bench at one corner, with its figures: make sim BENCH=chirp4 CORNER=ss_cold
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# what CI runs
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# the drawn core, build/gds/core.gds, from its klayout.db script
layout:
	$(PYTHON_EXE) layout/core.py

signoff: layout
	status=0; signoff run $(CONFIG) || status=$$?; signoff run signoff/core.toml || status=$$?; \
	signoff run signoff/mismatch.toml --seed 2 || status=$$?; \
	signoff run signoff/draw.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# trim search, start-up and function at every crossing, two corners at a time, into doc/crossings.md
crossings: layout
	python3 -m prescaler.crossings --output doc/crossings.md

# the harness's source gain for each corner_id, from the pin_load bench at every corner and
# crossing (characterisation/pin.toml), into bench/source_gain.spice (about 7 CPU minutes)
source-gain: layout
	python3 -m prescaler.pin --output bench/source_gain.spice

# the README's results table, from the last signoff run
results:
	python3 -m prescaler.results

# every bench at tt with gear at reltol 1e-4 and with trap at 3e-4, into doc/tolerance.md
tolerance:
	python3 -m prescaler.tolerance --jobs 3 --output doc/tolerance.md

# chirp4 and chirp5 at tt with the trim code one step off each way, into doc/offcode.md
offcode:
	python3 -m prescaler.offcode --output doc/offcode.md

# power by block at trim codes 0 to 7, tt, 3.0 GHz, around the jitter bench's run folder, into doc/power_codes.md
power-codes: layout
	signoff sim $(CONFIG) jitter --corner tt --samples 0 --out build/signoff/s_jitter_tt
	python3 -m prescaler.power_codes --run build/signoff/s_jitter_tt/spec/jitter/tt --output doc/power_codes.md

# the model's lock edges at tt from 150 to 450 mV and four high edges by transistors, around the
# model bench's run folder, into doc/amplitude.md (about 25 CPU minutes for the bench, 96 for the sweep)
amplitude: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/s_model_tt
	python3 -m prescaler.amplitude --run build/signoff/s_model_tt/spec/model/tt --output doc/amplitude.md

# the datasheet's per-corner tables, from the signoff run in $(RUN): make datasheet RUN=../clone
datasheet:
	python3 -m prescaler.datasheet --run $(RUN)

# the datasheet's figures, each drawn from its own run folder or record into doc/img/
plots: plot-waveform plot-power plot-noise plot-layout plot-amplitude

plot-waveform: layout
	signoff sim $(CONFIG) function --corner tt --samples 0 --out build/signoff/s_function_tt
	python3 -m prescaler.plots waveform build/signoff/s_function_tt/spec/function/tt --output doc/img/waveform_tt.png

# reads the record of make power-codes, which takes about 15 CPU minutes
plot-power:
	python3 -m prescaler.plots power doc/power_codes.md --output doc/img/power_codes_tt.png

plot-noise: layout
	signoff sim $(CONFIG) jitter --corner tt --samples 0 --out build/signoff/s_jitter_tt
	python3 -m prescaler.plots phase-noise build/signoff/s_jitter_tt/spec/jitter/tt --recompute --output doc/img/phase_noise_tt.png

plot-layout: layout
	python3 -m prescaler.plots layout build/gds/core.gds --output doc/img/core_layout.png

# reads the record of make amplitude, which takes about 90 CPU minutes with its model bench run
plot-amplitude:
	python3 -m prescaler.plots lock-amplitude doc/amplitude.md --output doc/img/lock_amplitude.png
