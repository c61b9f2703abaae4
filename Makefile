PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff's post scripts call python3, so they find the venv first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := limiter crdiff shaper bias vlreg lshift biasgood
NETLISTS := $(CELLS:%=build/spice/%.spice)
PROBE_TOP := --cell maypulse --instance xdut --pins "vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out"
PROBE_SOURCES := spice/maypulse.spice $(NETLISTS)
PROBES := build/spice/probes_top.sp build/spice/probes_idle_seq.sp build/spice/probes_idle_pd.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/maypulse.sim.pulse/spec/pulse/tt

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := crdiff shaper limiter
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
LAYOUT_PLOTS := $(DRAWN:%=doc/plots/%_layout.png)

CROSSING_BENCHES := limiter shaper loop jitter

.PHONY: all build layout latchup check test sim-pulse plots montecarlo crossings spectrum temperature datasheet clean

all: build sim-pulse plots

build: $(VENV)/.done $(NETLISTS) build/spice/sequencer.spice $(PROBES) layout

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LEAF CELLS
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice -N $*.spice $< > build/spice/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; cat build/spice/$*.xschem.log; exit 1; }

# DRAWN CORE
layout: $(LAYOUTS) $(LAYOUT_PLOTS)

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/devices.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/gds/$*.log; exit 1; }

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# Rule LU.b of the kit, part by part: the deck that signoff runs passes a whole shape of
# N+Activ once any part of it is near a tie (tools/latchup.py)
latchup: $(LAYOUTS) $(VENV)/.done
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tools/latchup.py $(LAYOUTS)

# SEQUENCER
build/synth/sequencer.json: rtl/sequencer.sv tools/synth_sequencer.ys
	@mkdir -p build/synth
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/stdcell.lib
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/synth/yosys.log -s tools/synth_sequencer.ys

build/spice/sequencer.spice: build/synth/sequencer.json tools/netlist_sequencer.py $(VENV)/.done
	@mkdir -p build/spice
	$(PYTHON) tools/netlist_sequencer.py $< $@

# NPN HEADROOM PROBES
build/spice/probes_top.sp: $(PROBE_SOURCES) tools/npn_probes.py $(VENV)/.done
	$(PYTHON) tools/npn_probes.py $(PROBE_TOP) \
	  --map build/spice/probes_top.map --output $@ $(PROBE_SOURCES)

build/spice/probes_idle_seq.sp: $(PROBE_SOURCES) tools/npn_probes.py $(VENV)/.done
	$(PYTHON) tools/npn_probes.py $(PROBE_TOP) \
	  --prefix s --window "from=0 to=1u" --map build/spice/probes_idle_seq.map --output $@ $(PROBE_SOURCES)

build/spice/probes_idle_pd.sp: $(PROBE_SOURCES) tools/npn_probes.py $(VENV)/.done
	$(PYTHON) tools/npn_probes.py $(PROBE_TOP) \
	  --prefix p --window "from=1.5u to=3u" --map build/spice/probes_idle_pd.map --output $@ $(PROBE_SOURCES)

# MAIN JOB: the pulse bench at tt and its plots
sim-pulse: build
	signoff sim signoff/maypulse.toml pulse --corner tt --samples 0

# 200 mismatch samples at tt, outside CI; the summary is written whatever the run gives
montecarlo: build
	-signoff sim signoff/maypulse.toml pulse --corner tt --samples 200 -j 6 --out build/montecarlo > build/montecarlo.log 2>&1
	$(PYTHON) python/montecarlo.py build/montecarlo/spec/pulse signoff/maypulse.limits.toml doc/montecarlo.rst

# block benches at the crossings of the ranges that the corners leave out, outside CI
crossings: build
	-signoff sim tb/crossings.toml $(CROSSING_BENCHES) --corner ss_cold,ff_hot_low,slow_passives,fast_passives --samples 0 -j 4 --out build/crossings > build/crossings.log 2>&1
	cat build/crossings/spec/table.md

# model parameters at tt and a 400-pulse train at 50 MHz against the FCC indoor mask, outside CI;
# the check is written whether the mask is met or not
MODEL_RUN := build/model_sim/spec/model/tt
spectrum: build
	signoff sim signoff/maypulse.toml model --corner tt --samples 0 --out build/model_sim
	-PYTHONPATH=model $(PYTHON) -m maypulse_model $(MODEL_RUN)/params.json --prf 50e6 --count 400 --out build/model --plots > build/model.log 2>&1
	-PYTHONPATH=model $(PYTHON) -m maypulse_model $(MODEL_RUN)/params.json --prf 50e6 --count 400 --duty 0.001 --out build/model_duty > build/model_duty.log 2>&1
	cat build/model.log build/model_duty.log
	cp build/model/model_psd.png build/model/model_train.png doc/plots/

# the pulse bench at tt from -40 to 85 C, outside CI
temperature: build
	-signoff sim tb/temperature.toml pulse --corner tt_m40,tt_0,tt,tt_55,tt_85 --samples 0 -j 5 --out build/temperature > build/temperature.log 2>&1
	cat build/temperature/spec/table.md

# datasheet curves from the last signoff run of signoff/maypulse.toml and make temperature
datasheet: $(VENV)/.done
	$(PYTHON) python/datasheet_plots.py build/signoff/maypulse/spec build/temperature/spec doc/plots

plots: $(VENV)/.done
	$(PYTHON) python/plot_pulse.py $(PULSE_RUN)/pulse.txt doc/plots

# the routed sequencer, from the flow bench's last run (signoff run or signoff sim ... flow)
SEQUENCER_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds
doc/plots/sequencer_layout.png: $(SEQUENCER_GDS) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# CHECKS
test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

check: build test latchup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
