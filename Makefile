# Solflip build, main job and tests
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/solflip.toml

# tools/setup.sh makes the Python environment, and the benches' post scripts find it first
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all rtl synth layout layout-png window flow test signoff tables crossings sweeps plots datasheet clean

all: rtl synth layout

rtl: build/rtl/sequencer.vvp
synth: build/synth/sequencer.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Yosys scripts take no environment variables, so the Liberty is copied to a fixed path
build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib: $(LIBERTY)
	mkdir -p $(@D)
	cp $< $@

build/synth/sequencer.json: rtl/sequencer.sv rtl/synth.ys build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -l build/synth/yosys.log rtl/synth.ys

build/synth/sequencer.spice: build/synth/sequencer.json tools/sequencer_netlist.py
	python3 tools/sequencer_netlist.py $< $@

# drawn cells and the macro that places them; the GDS and LEF are built, never committed
DRAWN := ad reg bias pkd ro tg tgboost nvc
MACRO := solflip_core
layout: $(DRAWN:%=build/gds/%.gds) build/gds/$(MACRO).gds build/lef/$(MACRO).lef

build/gds/%.gds: layout/%.py layout/devices.py
	python3 layout/$*.py $@

build/gds/$(MACRO).gds: $(DRAWN:%=build/gds/%.gds)

# the macro's abstract, written by Magic from its GDS: pins and the obstructions cut out around them
build/lef/%.lef: build/gds/%.gds
	mkdir -p $(@D) && rm -f $@
	printf 'gds read %s\nload %s\nlef write %s -hide\nquit -noprompt\n' $< $* $@ | \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > $(@D)/$*.log 2>&1
	test -s $@

# committed pictures of the layouts, drawn by KLayout's Python module
PYTHON_EXE ?= python3
layout-png: layout
	for cell in $(DRAWN) $(MACRO); do $(PYTHON_EXE) layout/png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# main job: the whole IP through one zero crossing at the typical corner, one window run with no row to
# judge; the build's and signoff's own output go to build/window.log, and the window's figures decide
window:
	@mkdir -p build
	@$(MAKE) -s all > build/window.log 2>&1 || { tail -n 20 build/window.log; exit 1; }
	@signoff sim tools/window.toml window --corner typical --out build/window >> build/window.log 2>&1; \
	python3 tools/window_summary.py build/window/spec/window/typical --log build/window.log

# stock OpenROAD flow on the sequencer, figures as signoff reads them
flow:
	SIGNOFF_DIR=build/flow python3 benches/flow.py

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# block benches at the corner crossings, outside CI; the table is written even when a row misses
crossings: all
	signoff run tools/crossings/crossings.toml; status=$$?; \
	python3 tools/crossings/table.py build/signoff/crossings doc/crossings.md && exit $$status

# power sweeps on the model, outside CI: block runs at typical, then the model against V_rec and 1/R_L in
# both modes; the table and plots are committed, failed runs included
MODEL_RUN := build/signoff/solflip.sim.model/spec/model/typical
sweeps: all
	signoff sim $(CONFIG) model --corner typical
	python3 tools/sweeps.py $(MODEL_RUN)/model.params doc \
		--source "signoff sim $(CONFIG) model --corner typical (block runs with the drawn blocks extracted)"

# datasheet plots and results table from the last whole sign-off run; RUN names that run in the datasheet
plots:
	python3 tools/plots.py flip build/signoff/solflip/spec/window/typical doc/flip_waveform.png
	python3 tools/plots.py quiescent build/signoff/solflip doc/quiescent_corners.png
	python3 tools/plots.py shunt build/signoff/reg doc/shunt_current.png

datasheet: plots
	python3 tools/results.py doc/datasheet.md --readme README.md --run "$(RUN)"

# generated sizing tables, committed
tables:
	python3 tools/gmid.py --jobs 4

clean:
	rm -rf build
