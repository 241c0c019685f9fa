# ======================================================================
# Makefile  Netlists, tests and sign-off of spequad
# ======================================================================

PDK      ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := bias_ref vi_conv vi_carrier add_sub squarer out_stage
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := squarer add_sub out_stage
VENV     := build/venv
PYTHON   := $(CURDIR)/$(VENV)/bin/python
OSDI     := build/model/spequad.osdi
MODEL_RUN := build/signoff/spequad.sim.model/spec/model/typical
IQ_RUN    := build/signoff/spequad_iq.sim.iq_model/spec/iq_model/typical

# post scripts of the benches call python3 from the path
export PDK
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist layout model test demod signoff crossings plots check clean
.PHONY: model-fit phase-sweep linearity spectrum thd-amplitude records iq-fit iq-sweep

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

all: netlist layout model $(VENV)/ready

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o . ../../$<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/spequad_core.gds build/spice/spequad_core.spice

# Magic would load an old .mag of the same name and draw over it, so that
# is removed first. Magic leaves EXTBlock out of its GDS, so it is added
# over rppd after.
build/layout/%.gds build/layout/%.mag: layout/%.tcl layout/common.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	klayout -zz -r layout/extblock.py -rd gds=build/layout/$*.gds

# the core places the leaves' .mag files, so they are built first
build/layout/spequad_core.gds: $(LAYOUTS:%=build/layout/%.gds)

# The netlist that the drawn core is compared with: the leaves and the
# core without its estimated wire loads (the cw capacitors).
build/spice/spequad_core.spice: spice/spequad_core.spice $(LAYOUTS:%=build/xschem/%.spice)
	@mkdir -p build/spice
	{ cat $(LAYOUTS:%=build/xschem/%.spice); grep -v '^cw' $<; } > $@
	@! grep -q '^[cC]' $@ || { echo "capacitor left in $@"; rm -f $@; exit 1; }

model: $(OSDI)

$(OSDI): model/spequad.va
	@mkdir -p build/model
	openvaf $< -o $@

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# main job: the demod bench at the typical corner, on the drawn core
demod: netlist layout model $(VENV)/ready
	signoff sim signoff/spequad.toml demod --corner typical

# every configuration whole, all four at once so that the serial parts
# of one (DRC, LVS, fault rebuilds) overlap the simulations of another;
# SIGNOFF FAIL exits 1
signoff: netlist layout model $(VENV)/ready
	@mkdir -p build/signoff_logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/signoff_logs/$$name.log 2>&1; \
	      echo $$? > build/signoff_logs/$$name.status; } & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/signoff_logs/$$name.log; \
	    test "$$(cat build/signoff_logs/$$name.status)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; \
	sed 's/^/  /' signoff/pending; \
	exit $$status

# each block's shortest bench once at every crossing, outside CI
CROSSINGS        := slow_hot fast_low fast_cold slow_bcs fast_wcs fast_low_wcs fast_low_cold_wcs
CROSSING_BENCHES := bias margins stability servo bandwidth startup wake startup_iq servo_iq iq_demod wake_iq
crossings: netlist $(VENV)/ready
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$bench.$$corner | head -n 1 || exit 1; \
	    done; \
	done | tee build/crossings/summary.txt

# datasheet plots from the last whole run and a schematic bandwidth run,
# and a picture of the drawn core
plots: netlist model $(VENV)/ready build/layout/spequad_core.gds
	signoff sim signoff/spequad.toml bandwidth --schematic --corner typical,slow,fast \
	    --out build/signoff/bandwidth_schematic
	$(PYTHON) -m spequad.plots run build/signoff/spequad doc/figures --source "extracted core" \
	    --schematic build/signoff/bandwidth_schematic
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/spequad_core.gds \
	    -rd png=doc/figures/core_layout.png -rd width=1200

# ----------------------------------------------------------------------
# Records on the Verilog-A model, fitted at typical, outside CI
# ----------------------------------------------------------------------

model-fit: netlist layout model $(VENV)/ready
	signoff sim signoff/spequad.toml model --corner typical
	@test -f $(MODEL_RUN)/fit.json || { echo "no fit in $(MODEL_RUN)"; exit 1; }

phase-sweep: model-fit
	$(PYTHON) -m spequad.records sweep $(MODEL_RUN) build/model/runs/sweep --count 64

linearity: model-fit
	$(PYTHON) -m spequad.records linearity $(MODEL_RUN) build/model/runs/linearity --count 41

spectrum: model-fit
	$(PYTHON) -m spequad.records spectrum $(MODEL_RUN) build/model/runs/spectrum --count 200

# THD of the transistors (extracted core) at six amplitudes, against the
# model. signoff sim exits 1 because the THD row misses at slow above full
# scale, so its status is printed and the plot, which needs every point of
# every corner, decides.
THD_AMPLITUDES := 0.05,0.1,0.15,0.2,0.25,0.3
thd-amplitude: spectrum
	signoff sim signoff/spequad.toml thd --corner typical,slow,fast \
	    --at xamp=$(THD_AMPLITUDES) --out build/signoff/thd_amplitude \
	    || echo "signoff sim: a THD row missed, recorded in the datasheet"
	$(PYTHON) -m spequad.plots thd build/signoff/thd_amplitude/spec/values.csv \
	    doc/records/spectrum.csv doc/figures --amplitudes $(THD_AMPLITUDES)

records: phase-sweep linearity spectrum thd-amplitude

iq-fit: netlist layout model $(VENV)/ready
	signoff sim signoff/spequad_iq.toml iq_model --corner typical
	@test -f $(IQ_RUN)/fit.json || { echo "no fit in $(IQ_RUN)"; exit 1; }

iq-sweep: iq-fit
	$(PYTHON) -m spequad.records iq-sweep $(IQ_RUN) build/model/runs/iq_sweep --count 64

check: netlist layout model test signoff

clean:
	rm -rf build
