# Habcom flash ADC: build, benches and tests

CONFIG := signoff/habcom.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
VENV := build/venv

SLICE_BENCHES := kickback delay offset idle hold switch input_cap overrange stability
CONVERTER_BENCHES := ramp slow_decisions

ENCODER_DIR := build/encoder
ENCODER_SPICE := $(ENCODER_DIR)/habcom_encoder.spice

.PHONY: all encoder model-binary venv tables sizing switched-capacitance crossings offset-study sine-record sine_taps preamp $(SLICE_BENCHES) clock $(CONVERTER_BENCHES) model logic flow ramp-piece ablation plots test signoff clean

all: encoder model-binary

# encoder, synthesised to kit cells and typed out as a SPICE subcircuit
encoder: $(ENCODER_SPICE)

$(ENCODER_SPICE): rtl/habcom_encoder.sv scripts/synth_encoder.tcl scripts/encoder_spice.py
	mkdir -p $(ENCODER_DIR)
	TMPDIR=/tmp yosys -q -l $(ENCODER_DIR)/synth.log -c scripts/synth_encoder.tcl
	$(PYTHON) scripts/encoder_spice.py --netlist $(ENCODER_DIR)/habcom_encoder.v --output $@

# converter model's record bench, verilated once; every run passes its own fitted parameters
MODEL_BINARY := build/model/Vhabcom_model_tb
MODEL_SOURCES := model/habcom_model_tb.sv model/habcom_adc_model.sv rtl/habcom_encoder.sv

model-binary: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	rm -rf build/model
	mkdir -p build
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --top-module habcom_model_tb \
		-Mdir build/model -j 1 -CFLAGS -O1 $(MODEL_SOURCES) > build/verilator.log 2>&1 \
		|| { tail -n 20 build/verilator.log; exit 1; }
	sha256sum $(MODEL_SOURCES) > build/model/sources.sha256

# gm/ID tables and the sizing script's proposals
tables:
	$(PYTHON) scripts/tables.py --out build/tables
	$(PYTHON) scripts/sizing.py --tables build/tables --netlist netlist/habcom_comparator.spice --check

sizing:
	$(PYTHON) scripts/sizing.py --tables build/tables --netlist netlist/habcom_comparator.spice --check

# clock phases' switched capacitance by device, from the drawn slice and the kit's typical models
switched-capacitance: slice
	$(PYTHON) scripts/switched_capacitance.py

# slice benches at one corner (make kickback CORNER=ss_m40), on the drawn and extracted slice
$(SLICE_BENCHES): slice
	$(SIM) $@ --corner $(CORNER)

# clock phases at the first and the last slice of the whole converter's row
clock: encoder slice
	$(SIM) $@ --corner $(CORNER)

# crossings of the ranges, outside CI: each block's shortest benches at every crossing
CROSSINGS := ss_125 ff_m40 ff_125_low tt_passives_high tt_passives_low
CROSSING_BENCHES := stability kickback delay overrange clock sine_taps

# The crossings run side by side, one run folder each; the benches of one crossing run in turn.
crossings: encoder model-binary slice
	mkdir -p build/crossings
	rm -f build/crossings/failures
	for corner in $(CROSSINGS); do ( for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/studies.toml $$bench --corner $$corner --out build/crossings/run_$$corner > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner ended with $$?" >> build/crossings/failures; \
	done ) & done; wait
	grep -h '^row' build/crossings/*.log

# long offset record, outside CI: 200 samples at ff_125 and at ss, 1.71 V, 125 C, staircase up and down
offset-study: encoder slice
	mkdir -p build/offset_study
	rm -f build/offset_study/summary.txt
	for corner in ff_125 ss_125; do \
		signoff sim benches/studies.toml offset_updown --corner $$corner --samples 200 --at vtap=0.9375 > build/offset_study/$$corner.log 2>&1 || exit 1; \
		$(VENV)/bin/python scripts/offset_study.py build/signoff/studies.sim.offset_updown/spec/offset_updown --label "$$corner " >> build/offset_study/summary.txt || exit 1; \
	done
	cat build/offset_study/summary.txt

# the 89 MHz record alone, with its own nominal fit (the ramp bench runs it in CI)
sine_taps: encoder slice model-binary
	signoff sim benches/studies.toml sine_taps --corner $(CORNER)

# the preamplifier in tracking as one equation, a1's capacitance itemised, at the three corners (make preamp)
preamp: slice
	signoff sim benches/studies.toml preamp --corner tt,ss_m40,ff_125 -j 3 --out build/preamp

# converter's ENOB on transistors, outside CI: 128 samples of a coherent 89 MHz sine at the three
# corners side by side, one run folder each (make sine-record)
sine-record: encoder slice
	signoff sim benches/studies.toml sine_record --corner tt,ss_m40,ff_125 -j 3 --out build/sine_record

# whole converter, fifteen extracted slices and the synthesised encoder
$(CONVERTER_BENCHES): encoder slice model-binary
	$(SIM) $@ --corner $(CORNER)

# converter model: block runs on the extracted slice under two mismatch samples, the fit, and a
# 4096-sample record of a 90 MHz sine (make model CORNER=ss_m40)
model: slice model-binary
	$(SIM) model --corner $(CORNER)

# encoder: self-checking bench around the model and reset test in Icarus, then the stock OpenROAD flow
logic: venv
	$(SIM) logic --corner tt
	$(SIM) flow --corner tt

flow:
	$(PYTHON) flow/run_flow.py

# the first 60 ns of the ramp, to time a converter run
ramp-piece: encoder slice
	signoff sim benches/studies.toml ramp_piece --corner $(CORNER) -j 1

ablation: venv
	$(PYTHON) scripts/ablation.py

# datasheet plots from the last sign-off run (needs matplotlib), LABEL="CI run of DATE on commit X"
LABEL ?= last sign-off run
plots:
	$(PYTHON) scripts/plots.py --run build/signoff/habcom/spec --label "$(LABEL)" --out doc

# test environment: the system Python's packages plus pytest
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest numpy gdstk

test: encoder venv
	$(VENV)/bin/python -m pytest -q tests

signoff: encoder model-binary slice
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn slice: the GDS of the slice and of its row of fifteen, the slice's extraction with the LVS
# match, and the extracted netlist with its parallel fingers merged, which every bench of the slice
# and of the converter simulates. The GDS is drawn again on every call, so the merged netlist always
# follows the current layout.
SLICE_GDS := build/layout/habcom_slice.gds
SLICE_ROW_GDS := build/layout/habcom_slice_row.gds
SLICE_NETLIST := build/extracted/habcom_slice_merged.spice

.PHONY: slice layout $(SLICE_GDS)

slice: $(SLICE_NETLIST)

$(SLICE_GDS): venv
	$(VENV)/bin/python layout/habcom_slice.py --out $@ --row $(SLICE_ROW_GDS)

$(SLICE_NETLIST): $(SLICE_GDS) scripts/merge_fingers.py
	rm -f $@ build/extracted/habcom_slice.spice
	signoff extract -D slice_netlist= signoff/habcom_slice.toml habcom_slice
	$(PYTHON) scripts/merge_fingers.py build/extracted/habcom_slice.spice --output $@

layout: slice
	$(SIM) kickback --corner $(CORNER)
	$(SIM) delay --corner $(CORNER)
	$(SIM) offset --corner $(CORNER)
