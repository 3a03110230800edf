# Ashmod build and run targets. signoff judges; these targets build what it judges and run the project's own work.
SHELL := /bin/bash
PY    ?= python3
CFG   := signoff/ashmod.toml
# one thread an ngspice run
export OMP_NUM_THREADS := 1

.PHONY: all deps gmid ctrl typical block test signoff soak clean

all: ctrl

# Device tables from the kit at the three locked corners (build/gmid/<corner>.csv).
gmid:
	$(PY) scripts/gmid.py --out build/gmid

# Sequencer: SystemVerilog -> Yosys on the kit's cells -> SPICE netlist for the transistor benches; and the RTL
# itself compiled by Icarus for d_cosim (benches/ctrl_cosim.inc), with the timescale that d_cosim needs.
ctrl: build/ctrl/ashmod_ctrl.spice build/ctrl/ashmod_ctrl.vvp
build/ctrl/ashmod_ctrl.spice: rtl/ashmod_ctrl.sv scripts/ctrl_synth.sh scripts/ctrl_synth.ys scripts/ctrl_spice.py
	bash scripts/ctrl_synth.sh build/ctrl
build/ctrl/ashmod_ctrl.vvp: rtl/ashmod_ctrl.sv
	@command -v iverilog >/dev/null || { echo "make ctrl: iverilog (Icarus Verilog) is missing" >&2; exit 1; }
	mkdir -p build/ctrl
	{ echo '`timescale 1ns/1ps'; cat rtl/ashmod_ctrl.sv; } > build/ctrl/ashmod_ctrl_ts.sv
	iverilog -g2012 -o $@ build/ctrl/ashmod_ctrl_ts.sv

# The main job: the whole circuit on transistors at the typical corner, its figures printed.
typical: ctrl
	signoff sim $(CFG) mod --corner tt --samples 0

# One block bench at one corner: make block BENCH=ota1_ol CORNER=tt
BENCH  ?= ota1_ol
CORNER ?= tt
block: ctrl
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

# Python packages the tests import; the EDA tools and the kit are part of the machine.
deps:
	$(PY) -c "import pytest" 2>/dev/null || $(PY) -m pip install -q --disable-pip-version-check pytest

# The project's own tests (measurement code and scripts).
test: deps
	$(PY) -m pytest -q tests

# Soak (outside CI): the block soak decks and CI's decks at full length, each once more perturbed; every stop and
# the stop rate go to doc/soak.md. PART=blocks or PART=decks runs one part.
PART ?= all
soak: ctrl
	$(PY) scripts/soak.py --part $(PART)

# The whole sign-off, every configuration.
signoff: ctrl
	signoff run $(CFG)

clean:
	rm -rf build
