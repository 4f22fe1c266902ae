# ------------------------------------------------------------------------------
# Makefile    Kustun VCO: build, typical run, tests and sign-off
# ------------------------------------------------------------------------------
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export PATH     := $(CURDIR)/build/venv/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout model rules generated typical test signoff check pending clean sweep-vcnt2 sweep-band sweep-drift sweep-detector sweep-crossings records plots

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

# Every configuration runs alone on every core, one after another, and the
# command benches run their own simulations one at a time, so that no more
# simulations run at once than there are cores: signoff counts a command
# bench as one job. benches/cpu_monitor.py samples the CPU time of every
# process that works for the sign-off. The trim bench's shared tester reads
# (build/shared_reads) start empty in each sign-off.
BLOCKS := $(filter-out signoff/kustun.toml,$(CONFIGS))
JOBS   ?= $(shell nproc)

signoff: build layout model generated
	@mkdir -p build/logs; rm -rf build/shared_reads; status=0; \
	python3 benches/cpu_monitor.py build/logs/cpu.csv $(CURDIR)/build/signoff /var/tmp/signoff- /tmp/signoff- & \
	monitor=$$!; \
	for config in signoff/kustun.toml $(BLOCKS); do \
	    start=$$(date +%s); echo "==== signoff run -j $(JOBS) $$config"; \
	    signoff run -j $(JOBS) $$config || status=1; \
	    echo "wall time $$(( $$(date +%s) - start )) s"; \
	done; \
	kill $$monitor; wait $$monitor || status=1; \
	exit $$status

pending:
	@echo "==== wall and CPU time of each bench run and check"
	@python3 benches/bench_times.py build/signoff build/logs/cpu.csv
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
BAND_CODE ?= 5
sweep-band: build
	python benches/sweeps/band_edges.py --corner tt --code $(BAND_CODE)
	python benches/sweeps/band_edges.py --corner ss_cold --code $(BAND_CODE) --vdd 3.0 --temp -40

# A fixed code's amplitude over supply and temperature at typical process,
# at the trimmed code at tt, on the sign-off's netlist (as sweep-detector).
DRIFT_CODE ?= 5
sweep-drift: build
	python benches/sweeps/drift_sweep.py --code $(DRIFT_CODE) --extracted

# The tester's trim and the lowest code at every crossing of supply and
# temperature, on each process with its paired passives, as extracted on the
# sign-off's netlist (as sweep-drift) and as schematics.
sweep-crossings: build
	for process in tt ss ff; do python benches/sweeps/crossing_survey.py --process $$process --extracted; done
	for process in tt ss ff; do python benches/sweeps/crossing_survey.py --process $$process; done

# The whole VCO read 110 ns and 1 us after EN at each corner's trimmed code
# (the trim bench's trim_code) and at the tester's supply and temperature,
# on the sign-off's netlist, which a run of the trim bench leaves.
DETECTOR_CODES ?= tester_tt=5 tester_ss=11 tester_ff=2 ss_cold=11 ff_hot=2
sweep-detector: build
	python benches/sweeps/detector_wait.py --codes $(DETECTOR_CODES)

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
