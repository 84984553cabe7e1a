# Habcom flash ADC: build, benches and tests

CONFIG := signoff/habcom.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
VENV := build/venv

ENCODER_DIR := build/encoder
ENCODER_SPICE := $(ENCODER_DIR)/habcom_encoder.spice

.PHONY: all encoder venv tables sizing kickback delay offset clock idle hold switch input_cap ramp ablation plots test signoff clean

all: encoder

# encoder, synthesised to kit cells and typed out as a SPICE subcircuit
encoder: $(ENCODER_SPICE)

$(ENCODER_SPICE): rtl/habcom_encoder.sv scripts/synth_encoder.tcl scripts/encoder_spice.py
	mkdir -p $(ENCODER_DIR)
	TMPDIR=/tmp yosys -q -l $(ENCODER_DIR)/synth.log -c scripts/synth_encoder.tcl
	$(PYTHON) scripts/encoder_spice.py --netlist $(ENCODER_DIR)/habcom_encoder.v --output $@

# gm/ID tables and the sizing script's proposals
tables:
	$(PYTHON) scripts/tables.py --out build/tables
	$(PYTHON) scripts/sizing.py --tables build/tables --netlist netlist/habcom_comparator.spice --check

sizing:
	$(PYTHON) scripts/sizing.py --tables build/tables --netlist netlist/habcom_comparator.spice --check

# slice benches at one corner (make kickback CORNER=ss_m40)
kickback delay offset clock idle hold switch input_cap:
	$(SIM) $@ --corner $(CORNER)

# whole converter
ramp: encoder
	$(SIM) ramp --corner $(CORNER)

ablation:
	$(PYTHON) scripts/ablation.py

# datasheet plots from the last sign-off run (needs matplotlib)
LABEL ?= schematic
plots:
	$(PYTHON) scripts/plots.py --run build/signoff/habcom/spec --label "$(LABEL)" --out doc

# test environment: the system Python's packages plus pytest
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest numpy gdstk

test: encoder venv
	$(VENV)/bin/python -m pytest -q tests

signoff: encoder
	signoff run $(CONFIG)

clean:
	rm -rf build
