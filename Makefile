PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := limiter crdiff shaper bias vlreg lshift
NETLISTS := $(CELLS:%=build/spice/%.spice)
PROBE_TOP := --cell maypulse --instance xdut --pins "vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out"
PROBE_SOURCES := spice/maypulse.spice $(NETLISTS)
PROBES := build/spice/probes_top.sp build/spice/probes_idle_seq.sp build/spice/probes_idle_pd.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/maypulse.sim.pulse/spec/pulse/tt

.PHONY: all build check test sim-pulse plots clean

all: build sim-pulse plots

build: $(NETLISTS) build/spice/sequencer.spice $(PROBES)

# LEAF CELLS
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice -N $*.spice $< > build/spice/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; cat build/spice/$*.xschem.log; exit 1; }

# SEQUENCER
build/synth/sequencer.json: rtl/sequencer.sv tools/synth_sequencer.ys
	@mkdir -p build/synth
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/stdcell.lib
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/synth/yosys.log -s tools/synth_sequencer.ys

build/spice/sequencer.spice: build/synth/sequencer.json tools/netlist_sequencer.py
	@mkdir -p build/spice
	$(PYTHON) tools/netlist_sequencer.py $< $@

# NPN HEADROOM PROBES
build/spice/probes_top.sp: $(PROBE_SOURCES) tools/npn_probes.py
	$(PYTHON) tools/npn_probes.py $(PROBE_TOP) \
	  --map build/spice/probes_top.map --output $@ $(PROBE_SOURCES)

build/spice/probes_idle_seq.sp: $(PROBE_SOURCES) tools/npn_probes.py
	$(PYTHON) tools/npn_probes.py $(PROBE_TOP) \
	  --prefix s --window "from=100n to=1u" --map build/spice/probes_idle_seq.map --output $@ $(PROBE_SOURCES)

build/spice/probes_idle_pd.sp: $(PROBE_SOURCES) tools/npn_probes.py
	$(PYTHON) tools/npn_probes.py $(PROBE_TOP) \
	  --prefix p --window "from=1.5u to=3u" --map build/spice/probes_idle_pd.map --output $@ $(PROBE_SOURCES)

# MAIN JOB: the pulse bench at tt and its plots
sim-pulse: build
	signoff sim signoff/maypulse.toml pulse --corner tt --samples 0

plots:
	$(PYTHON) python/plot_pulse.py $(PULSE_RUN)/pulse.txt doc/plots

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: build test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
