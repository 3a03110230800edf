# Ashmod build and run targets. signoff judges; these targets build what it judges and run the project's own work.
SHELL := /bin/bash
PY    ?= python3
CFG   := signoff/ashmod.toml
# one thread an ngspice run
export OMP_NUM_THREADS := 1

.PHONY: all deps gmid ctrl typical block test layout-rules signoff soak pd-samples model-sweep int1-sine int1-fullscale clean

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

# Sequencer through the kit's stock OpenROAD flow (flow/ctrl): layout, GDS, timing at the slow and fast Liberty
# corners, and the final netlist with its fill cells as SPICE. That netlist is the ashmod_ctrl cell of
# signoff/ashmod.toml, so every target that simulates through that configuration needs it.
.PHONY: ctrl-flow
ctrl-flow: build/ctrl_flow/ashmod_ctrl.spice
build/ctrl_flow/ashmod_ctrl.spice: rtl/ashmod_ctrl.sv flow/ctrl/config.mk flow/ctrl/constraint.sdc \
  flow/ctrl/tracks.tcl flow/ctrl/fastroute.tcl scripts/ctrl_flow.sh scripts/ctrl_sta.tcl scripts/ctrl_spice.py
	bash scripts/ctrl_flow.sh build/ctrl_flow
typical signoff soak pd-samples model-sweep int1-sine: ctrl-flow

# The sequencer's self-checking bench and reset test in Icarus, on the RTL, the synthesised netlist and the flow's
# final netlist, as the ctrl_tb bench runs them; logs and figures in build/ctrl_tb.
.PHONY: ctrl-tb
ctrl-tb: ctrl ctrl-flow
	$(PY) scripts/ctrl_tb.py build/ctrl_tb

# The main job: the whole circuit on transistors at the typical corner, its figures printed.
typical: ctrl layout
	signoff sim $(CFG) mod --corner tt --samples 0

# One block bench at one corner: make block BENCH=ota1_ol CORNER=tt
BENCH  ?= ota1_ol
CORNER ?= tt
block: ctrl
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

# Python packages the tests import; the EDA tools and the kit are part of the machine.
deps:
	$(PY) -c "import pytest" 2>/dev/null || $(PY) -m pip install -q --disable-pip-version-check pytest
	$(PY) -c "import numpy" 2>/dev/null || $(PY) -m pip install -q --disable-pip-version-check numpy

# The project's own tests (measurement code and scripts).
test: deps
	$(PY) -m pytest -q tests

# LU.b and the wide-line spacings of the kit, measured on int1's layout (build/int1.gds from layout/int1.py); the
# target draws it first.
layout-rules: layout
	$(PY) scripts/layout_rules.py build/int1.gds

# int1's layout: layout/int1.py draws build/int1.gds with gdstk around the kit's PCells, which it has KLayout's
# Python ($PYTHON_EXE) generate one at a time; signoff/int1.toml judges it. gdstk comes from PyPI when missing.
.PHONY: layout layout-png
layout:
	@$(PY) -c "import gdstk" 2>/dev/null || $(PY) -m pip install -q --disable-pip-version-check gdstk \
	  || { echo "make layout: gdstk is missing and pip could not install it" >&2; exit 1; }
	$(PY) layout/int1.py build/int1.gds

# doc/layout_int1.png from build/int1.gds
layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/int1.gds --out doc/layout_int1.png

# Soak (outside CI): the block soak decks and CI's decks at full length, each once more perturbed; every stop and
# the stop rate go to doc/soak.md. PART=blocks or PART=decks runs one part.
PART ?= all
soak: ctrl layout
	$(PY) scripts/soak.py --part $(PART)

# Crossings (outside CI). Each block's shortest bench runs once at the four corners of benches/crossings.toml,
# three at once, and a run that stops or prints no figure fails the target. BLOCKS=ota2 runs one block.
CROSSING_CORNERS := x_ss_cold x_ff_low x_ss_bcs x_ff_wcs x_ss_high
BLOCKS ?= bias ota1 int1 ota2 int2 cmp clkgen ctrl
crossing_bench_bias   := bias_tr
crossing_bench_ota1   := ota1_ol
crossing_bench_int1   := stab1
crossing_bench_ota2   := ota2_ac
crossing_bench_int2   := stab2
crossing_bench_cmp    := cmp_tr
crossing_bench_clkgen := clkgen_tr
crossing_bench_ctrl   := ctrl_pd
CROSSING_RUNS := $(foreach b,$(BLOCKS),$(foreach c,$(CROSSING_CORNERS),crossing/$(b)/$(c)))

.PHONY: crossings $(CROSSING_RUNS)
crossings: ctrl
	@$(MAKE) --no-print-directory -k -j 3 $(CROSSING_RUNS); rc=$$?; \
	grep -hE "^[a-z0-9_]+ x_[a-z_]+: " $(foreach r,$(CROSSING_RUNS),build/crossings/$(r:crossing/%=%).log) 2>/dev/null; \
	exit $$rc

# one block at one crossing, its figures in build/crossings/BLOCK/CORNER.log
$(CROSSING_RUNS): crossing/%:
	@mkdir -p build/crossings/$(dir $*)
	@bench=$(crossing_bench_$(word 1,$(subst /, ,$*))); corner=$(notdir $*); log=build/crossings/$*.log; rm -f $$log; \
	[ -n "$$bench" ] || { echo "crossings: no bench for block $(word 1,$(subst /, ,$*))" >&2; exit 1; }; \
	echo "$* $$bench started $$(date -u +%FT%TZ)"; \
	signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$* > $$log 2>&1; rc=$$?; \
	echo "$* $$bench ended $$(date -u +%FT%TZ), exit $$rc"; \
	[ $$rc -eq 0 ] || { echo "crossings: $$bench at $$corner stopped (see $$log)" >&2; exit 1; }; \
	grep -qE "^$$bench $$corner: [A-Za-z_][A-Za-z0-9_]* ?=" $$log || { echo "crossings: $$bench at $$corner printed no figure (see $$log)" >&2; exit 1; }

# pd on the 8 mismatch samples at tt (outside CI; int2's reset output with ota2's offset, vint_err_mv). The
# figures of each sample go to build/pd_samples/figures.txt; the record is kept in the design notes. A sample that
# prints no vint_err_mv fails the target, as does a failed signoff run.
PD_JOBS ?= 4
PD_SAMPLES := 8
pd-samples: ctrl
	@set -o pipefail; \
	signoff sim $(CFG) pd --corner tt --samples $(PD_SAMPLES) -j $(PD_JOBS) --out build/pd_samples | tee build/pd_samples.log; \
	status=$$?; out=build/pd_samples/figures.txt; missing=0; over=0; : > $$out; \
	for n in $$(seq $(PD_SAMPLES)); do \
	  log=build/pd_samples/spec/pd/tt_sample_$$n/run.log; \
	  v=$$(grep -s -m1 -E '^vint_err_mv = [-+0-9.eE]+$$' $$log | awk '{print $$3}'); \
	  if [ -z "$$v" ]; then echo "pd-samples: sample $$n printed no vint_err_mv ($$log)" >&2; missing=1; continue; fi; \
	  echo "tt_sample_$$n vint_err_mv = $$v" | tee -a $$out; \
	  awk -v v=$$v 'BEGIN { exit !(v > 5) }' && over=$$((over + 1)); \
	done; \
	echo "pd-samples: $$over of $(PD_SAMPLES) samples above the 5 mV of int_settle" | tee -a $$out; \
	[ $$missing -eq 0 ] && exit $$status; exit 1

# SNDR against input level from the model at tt, ss_cold and ff_hot (outside CI), each corner on the parameters
# that the model bench measures there; the record is doc/model_sweep.md, failures too.
model-sweep: deps ctrl layout
	$(PY) scripts/model_sweep.py

# int1's records (outside CI), each in its section of doc/int1_records.md, failures too: a -6 dBFS sine in a
# first-order loop at ss_cold against the model's int1 equation on that corner's model bench parameters, and
# full-scale DAC steps at ff_hot with the kick on vg1 and the junctions there. The runs go to RECORDS_OUT/TARGET.
RECORDS_OUT ?= build/int1_records
int1-sine: deps ctrl layout
	$(PY) scripts/int1_records.py int1-sine --out $(RECORDS_OUT)/int1-sine

int1-fullscale: deps layout
	$(PY) scripts/int1_records.py int1-fullscale --out $(RECORDS_OUT)/int1-fullscale

# Whole-circuit records (outside CI), each in its section of doc/mod_records.md, failures too: mod at tt with en in
# the middle of the clock's low half (the second placement of R6), and the ones density against DC input on
# transistors at seven levels beside the model and the ideal loop (five ngspice runs at once). The runs go to
# build/records/TARGET; datasheet-plots draws the datasheet's curves from them and from doc/model_sweep.md.
.PHONY: mod-second-phase dc-sweep datasheet-plots
mod-second-phase: deps ctrl ctrl-flow layout
	$(PY) scripts/mod_records.py mod-second-phase --out build/records/mod-second-phase

dc-sweep: deps ctrl layout
	$(PY) scripts/mod_records.py dc-sweep --out build/records/dc-sweep

datasheet-plots: deps
	@$(PY) -c "import matplotlib" 2>/dev/null || $(PY) -m pip install -q --disable-pip-version-check matplotlib \
	  || { echo "make datasheet-plots: matplotlib is missing and pip could not install it" >&2; exit 1; }
	$(PY) scripts/datasheet_plots.py --dc-sweep build/records/dc-sweep --model-sweep doc/model_sweep.md --out doc

# The whole sign-off, every configuration.
signoff: ctrl
	signoff run $(CFG)

clean:
	rm -rf build
