# ----------------------------------------------------------------------
# Makefile   build, test and sign-off targets for feschop
# ----------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-png plots test signoff wake strobe_reset sim rules crossings flow flow-window \
        model-noise model-linearity model-power clean FORCE

all: rtl

# ---- sequencer image for d_cosim ----
rtl: build/rtl/fes_ctrl

build/rtl/fes_ctrl: rtl/fes_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---- drawn OTA core ----
PYTHON_EXE ?= $(PYTHON)

# The script takes a second, so it runs every time and a patched copy
# never keeps a stale GDS.
# The kit's PCell library writes and removes fixed names in the temporary
# folder, so builds of two copies at once get a folder each.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(PYTHON_EXE) layout/fes_ota.py build/layout/fes_ota.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/fes_ota.gds doc/fes_ota_layout.png

# ---- datasheet curves from a whole sign-off run (matplotlib) ----
RUN ?= build/signoff/feschop/spec

plots:
	$(PYTHON) doc/plots/plot_curves.py $(RUN) doc

# ---- project tests ----
test: rtl
	$(PYTHON) -m pytest -q tests

# ---- sign-off, every configuration ----
signoff: rtl layout
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

# ---- main job at one corner: wake-up and the gain read after it ----
wake: rtl layout
	$(SIGNOFF) sim signoff/feschop.toml wake --corner $(CORNER)

# ---- strobe inside the wake reset, whole IP at tt ----
strobe_reset: rtl layout
	mkdir -p build
	$(SIGNOFF) sim signoff/feschop.toml strobe_reset --corner tt -j 1 > build/strobe_reset.log 2>&1

sim: rtl layout
	$(SIGNOFF) sim signoff/feschop.toml $(BENCH) --corner $(CORNER)

# ---- own kit-rule script on the drawn OTA ----
rules: layout
	bash benches/layout_rules.sh

# ---- sequencer through the OpenROAD flow, gate netlist in Icarus ----
flow:
	bash flow/run_flow.sh

# ---- window bench at tt on the routed sequencer's kit cells, outside CI ----
GATE_NETLIST := build/flow/orfs/results/ihp-sg13g2/fes_ctrl/base/6_final.v

flow-window: flow layout
	$(PYTHON) flow/gate_window.py $(GATE_NETLIST) build/flow_window
	$(SIGNOFF) sim build/flow_window/window_gates.toml window --corner tt --samples 0 -j 1 \
		--out build/signoff/flow_window

# ---- block benches at the range crossings, outside CI ----
crossings:
	$(PYTHON) crossings/run_crossings.py

# ---- model records, outside CI ----
# Each corner's parameters come from a nominal run of the model bench.
MODEL_RUNS    := build/model/runs
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

# The parameters are simulated again on every call, so a changed netlist
# never leaves a stale set behind.
$(MODEL_RUNS)/%.params: FORCE rtl layout
	$(SIGNOFF) sim signoff/feschop.toml model --corner $* --samples 0 -j 1 --out $(MODEL_RUNS)/$*
	cp $(MODEL_RUNS)/$*/spec/model/$*/model_params.txt $@

model-noise: rtl layout $(MODEL_RUNS)/tt.params
	$(PYTHON) -m model.records noise $(MODEL_RUNS) build/model

model-linearity: rtl layout $(MODEL_RUNS)/tt.params
	$(PYTHON) -m model.records linearity $(MODEL_RUNS) build/model

model-power: rtl layout $(foreach c,$(MODEL_CORNERS),$(MODEL_RUNS)/$(c).params)
	$(PYTHON) -m model.records power $(MODEL_RUNS) build/model

FORCE:

clean:
	rm -rf build
