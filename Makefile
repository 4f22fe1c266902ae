# ------------------------------------------------------------------------------
# Makefile    Kustun VCO: build, typical run, tests and sign-off
# ------------------------------------------------------------------------------
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export PATH     := $(CURDIR)/build/venv/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout model rules generated typical test signoff check pending clean sweep-vcnt2 sweep-band sweep-drift records plots

# ---- default: the whole VCO at typical
all: typical

build: build/venv/bin/python

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest

# ---- drawn core, GDS into build/gds (never committed)
DRAWN   := kustun_pair kustun_follower kustun_varactor
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

layout: $(DRAWN:%=build/gds/%.gds) build/gds/kustun_core.gds

build/gds/kustun_core.gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py $(wildcard spice/*.py)
	@mkdir -p build/gds
	$(KLAYOUT) -rd output=$@ -r $<

# ---- Verilog-A model, compiled for ngspice
model: build/model/kustun_vco.osdi

build/model/kustun_vco.osdi: model/kustun_vco.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---- own measurement of two layout rules, beside the kit's deck
rules: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/own_rules.py $(DRAWN:%=build/gds/%.gds)
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/varactor_areas.py build/gds/kustun_varactor.gds

# ---- generated includes, rebuilt for the sign-off's comparison
generated:
	python3 benches/device_voltages.py build/generated

typical: build
	signoff sim signoff/kustun.toml function --corner tt

# ---- tests and sign-off, as CI runs them
test: build
	python -m pytest -q tests

# The block configurations are short, so they run beside the main one on
# two cores each; each prints its log once the main run has ended. The main run
# keeps twice as many runs going as there are cores, because a trim run
# spends most of its time on one read after another, so that the last of
# its 17 runs do not start once the rest of the machine is idle.
BLOCKS    := $(filter-out signoff/kustun.toml,$(CONFIGS))
MAIN_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff: build layout model generated
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCKS); do \
	    name=$$(basename $$config .toml); \
	    ( start=$$(date +%s); signoff run -j 2 $$config > build/logs/$$name.log 2>&1; code=$$?; \
	      echo "wall time $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log; exit $$code ) & \
	    pids="$$pids $$!"; \
	done; \
	start=$$(date +%s); echo "==== signoff run -j $(MAIN_JOBS) signoff/kustun.toml"; \
	signoff run -j $(MAIN_JOBS) signoff/kustun.toml || status=1; \
	echo "wall time $$(( $$(date +%s) - start )) s"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCKS); do \
	    echo "==== signoff run -j 2 $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "==== wall time of each bench run"
	@python3 benches/wall_times.py build/signoff
	@echo "==== signoff/pending (figures and parts not yet met)"
	@cat signoff/pending

check: test rules signoff pending

clean:
	rm -rf build

# ---- longer sweeps, outside CI
sweep-vcnt2: build
	python benches/sweeps/vcnt2_sweep.py --corner tt --start 1.95 --stop 2.45
	python benches/sweeps/vcnt2_sweep.py --corner ss_cold --start 2.1 --stop 2.8 --step 0.05
	python benches/sweeps/vcnt2_sweep.py --corner ff_hot --start 1.9 --stop 2.6 --step 0.05

# The trimmed code comes from the trim bench at tt (trim_code).
BAND_CODE ?= 7
sweep-band: build
	python benches/sweeps/band_edges.py --corner tt --code $(BAND_CODE)
	python benches/sweeps/band_edges.py --corner ss_cold --code $(BAND_CODE) --vdd 3.0 --temp -40

# A fixed code's amplitude over supply and temperature at typical process.
DRIFT_CODE ?= 8
sweep-drift: build
	python benches/sweeps/drift_sweep.py --code $(DRIFT_CODE)

# The model's tuning curves at every code and corner, and its phase-noise
# estimate against offset at tt, into build/records.
records: build model
	python benches/sweeps/model_records.py

# Datasheet plots from a finished sign-off run (RUN, a project root) and the
# records; matplotlib is needed here only.
RUN ?= $(CURDIR)
plots: build
	python -m pip install --quiet --disable-pip-version-check matplotlib
	python doc/figures/plot_datasheet.py $(RUN) build/records
