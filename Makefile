# ----------------------------------------------------------------------------
# Makefile: KLOVAN benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/klovan.toml
CONFIGS := signoff/klovan_core.toml $(CONFIG)
RUNS    := $(basename $(notdir $(CONFIGS)))
CORNER  ?= tt
SAMPLES ?= 0

# the Python that holds the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
GDS     := build/gds/klovan_core.gds
REDUCED := build/extracted/klovan_core.reduced.spice

# the reference deck, timed alone, and the CPU record of a whole make test
REFERENCE := build/reference
TEST_TIME := build/test.time

.PHONY: help deps layout netlist layout-picture swap test pytest signoff bench cases start-values crossings crossing-runs datasheet clean

help:
	@echo "make layout                  draw the pump core, build/gds/klovan_core.gds"
	@echo "make layout-picture          the core's layout as doc/layout_core.png"
	@echo "make netlist                 the extracted core that the macro benches simulate"
	@echo "make swap                    typical swap bench and doc/swap_tt.png"
	@echo "make test                    unit tests, then the whole sign-off and its cost"
	@echo "make pytest                  unit tests of the measurement code"
	@echo "make bench BENCH=steady      one bench at CORNER (tt), SAMPLES mismatch samples (0)"
	@echo "make cases                   regenerate the test waveforms in tests/cases"
	@echo "make start-values            regenerate benches/start.toml from bench settle"
	@echo "make crossings               block benches at the crossed corners"
	@echo "make records                 light-load and restart records"
	@echo "make model-records           window and load-step records on the model"
	@echo "make datasheet RUN=DIR        datasheet table and plots from the sign-off run in DIR"
	@echo "make clean                   remove build/ and spec/"

# Python packages the measurements and plots import. Debian marks its own
# Python as externally managed, and the packages go into it all the same.
deps:
	PIP_BREAK_SYSTEM_PACKAGES=1 PIP_ROOT_USER_ACTION=ignore PIP_NO_CACHE_DIR=1 \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

layout: $(GDS)

netlist: $(REDUCED)

# The PCells write preprocessed modules into the temporary folder and
# delete them, so each build gets a folder of its own.
$(GDS): layout/klovan_core.py
	@mkdir -p $(dir $@) build/tmp/layout
	TMPDIR=$(CURDIR)/build/tmp/layout $(KLAYOUT_PYTHON) layout/klovan_core.py $@

# the extracted core that the macro benches simulate
$(REDUCED): $(GDS) design/klovan_core.sp klovan/reduce.py
	signoff extract signoff/klovan_core.toml klovan_core
	$(PYTHON) -m klovan.reduce build/extracted/klovan_core.spice $@

layout-picture: $(GDS)
	$(KLAYOUT_PYTHON) layout/picture.py $(GDS) doc/layout_core.png

# typical swap bench and a plot of both outputs
swap: deps $(REDUCED)
	signoff sim $(CONFIG) swap --corner $(CORNER) --samples 0
	$(PYTHON) -m klovan.plot build/signoff/klovan.sim.swap/spec/swap/$(CORNER)/swap.txt doc/swap_$(CORNER).png

# Unit tests, then the whole sign-off, under one GNU time record, so that
# the CPU time of all of it can be given over the reference deck's
test:
	@test -x /usr/bin/time || { echo "test: GNU time not found at /usr/bin/time"; exit 1; }
	@mkdir -p build; rm -f $(TEST_TIME) $(REFERENCE).time; status=0; \
	/usr/bin/time -v -o $(TEST_TIME) $(MAKE) --no-print-directory deps pytest signoff || status=1; \
	echo; $(PYTHON) -m klovan.cost ratio $(TEST_TIME) $(REFERENCE).time || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# The reference deck runs first, alone. Every configuration then runs whole,
# even after one has failed, and the time points of all of them are counted.
signoff: $(GDS) $(REDUCED)
	@test -x /usr/bin/time || { echo "signoff: GNU time not found at /usr/bin/time"; exit 1; }
	@mkdir -p build; rm -rf $(REFERENCE).time $(foreach run,$(RUNS),build/signoff/$(run)); status=0; \
	if /usr/bin/time -v -o $(REFERENCE).time signoff sim $(CONFIG) reference --corner tt --samples 0 -j 1 \
		--out $(REFERENCE) >$(REFERENCE).log 2>&1; then \
		grep "^reference tt: " $(REFERENCE).log; \
	else \
		status=1; rm -f $(REFERENCE).time; tail -n 5 $(REFERENCE).log; \
		echo "signoff: the reference deck failed, see $(REFERENCE).log"; \
	fi; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; $(PYTHON) -m klovan.cost build/signoff --runs $(RUNS) --also $(REFERENCE) \
		--pending signoff/pending || status=1; \
	exit $$status

# one bench at one corner, e.g. make bench BENCH=mc CORNER=ss_cold SAMPLES=20
bench: $(REDUCED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

cases:
	$(PYTHON) tests/make_cases.py

# datasheet table and plots from a closing sign-off, e.g. make datasheet RUN=/path/to/clone
RUN ?= .

datasheet:
	@git -C $(RUN) diff --quiet HEAD || { echo "datasheet: $(RUN) differs from its commit"; exit 1; }
	$(PYTHON) -m klovan.datasheet $(RUN) $$(git -C $(RUN) rev-parse --short HEAD)

# ----------------------------------------------------------------------------
# Typed start values of swap, powerdown and mc, one settle run a corner
# ----------------------------------------------------------------------------

START_CORNERS := tt ss_cold ss_hot ff_cold

start-values: $(REDUCED)
	@mkdir -p build; status=0; pids=""; \
	for corner in $(START_CORNERS); do \
		signoff sim $(CONFIG) settle --corner $$corner --samples 0 --out build/start/$$corner \
			>build/start-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status -eq 0 ] || { echo "start-values: a settle run failed, see build/start-*.log"; exit 1; }
	$(PYTHON) -m klovan.bench table $(foreach corner,$(START_CORNERS),build/start/$(corner)/spec/settle/$(corner)/start.toml) >build/start.toml
	mv build/start.toml benches/start.toml

# ----------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ----------------------------------------------------------------------------

CROSSING_CONFIG  := benches/crossings.toml
CROSSING_CORNERS ?= ss_cold ff_hot_low ss_cold_bcs ff_cold_wcs
BLOCK_BENCHES    := blk_clkgen blk_lvlup blk_bias blk_ea blk_ea_dc blk_loop blk_pump blk_rail blk_drive blk_swap
CROSSING_RUNS    := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).time))

# every block bench at every crossing, four runs at a time, then a summary
# e.g. make crossings CROSSING_CORNERS="tt ss_hot ff_cold" for the locked corners
# $(call timed_runs,NAME,TARGET,RUNS): make TARGET four runs at a time, then
# print each run's CPU time, exit status and figures
define timed_runs
	@test -x /usr/bin/time || { echo "$(1): GNU time not found at /usr/bin/time"; exit 1; }
	@status=0; \
	$(MAKE) --no-print-directory -j 4 -k $(2) || status=1; \
	total=0; \
	for run in $(3); do \
		base=$${run%.time}; bench=$$(basename $$(dirname $$base)); corner=$$(basename $$base); \
		user=$$(sed -n 's/.*User time (seconds): //p' $$run); \
		system=$$(sed -n 's/.*System time (seconds): //p' $$run); \
		cpu=$$(echo "$$user $$system" | awk '{printf "%.1f", $$1 + $$2}'); \
		total=$$(echo "$$total $$cpu" | awk '{printf "%.1f", $$1 + $$2}'); \
		echo "$$bench $$corner: cpu_s=$$cpu, exit $$(sed -n 's/.*Exit status: //p' $$run)"; \
		{ grep -h "^$$bench $$corner: " $$base.log || tail -n 3 $$base.log; } | sed 's/^/    /'; \
	done; \
	echo "$(1): $$total CPU seconds in all"; \
	exit $$status
endef

crossings:
	$(call timed_runs,crossings,crossing-runs,$(CROSSING_RUNS))

crossing-runs: $(CROSSING_RUNS)

# One run a target, so that each gets its own CPU time. The runs are never
# up to date, because a changed netlist or model must not be skipped.
build/crossings/%.time: FORCE
	@mkdir -p $(dir $@)
	/usr/bin/time -v -o $@ signoff sim $(CROSSING_CONFIG) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) \
		--out build/crossings/$* -j 1 >build/crossings/$*.log 2>&1

FORCE:

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Light-load and restart records, outside CI
# ----------------------------------------------------------------------------

RECORD_CONFIG   := benches/records.toml
RECORDS_OUT     ?= build/records
LIGHT_RECORDS   := open_start open_restart half_start half_restart
LIGHT_CORNERS   := tt ff_cold
RESTART_RECORDS := restart_20 restart_60
RESTART_CORNERS := ss_cold ff_cold
RECORD_RUNS     := $(foreach bench,$(LIGHT_RECORDS),$(foreach corner,$(LIGHT_CORNERS),$(RECORDS_OUT)/$(bench)/$(corner).time)) \
                   $(foreach bench,$(RESTART_RECORDS),$(foreach corner,$(RESTART_CORNERS),$(RECORDS_OUT)/$(bench)/$(corner).time))

.PHONY: records record-runs

# every record at its corners, four runs at a time, then a summary
# e.g. make records RECORDS_OUT=/tmp/records to keep build/ untouched
records: $(REDUCED)
	$(call timed_runs,records,record-runs,$(RECORD_RUNS))

record-runs: $(RECORD_RUNS)

# One run a target, never up to date, as for the crossings
$(RECORDS_OUT)/%.time: FORCE
	@mkdir -p $(dir $@)
	/usr/bin/time -v -o $@ signoff sim $(RECORD_CONFIG) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) \
		--samples 0 --out $(RECORDS_OUT)/$* -j 1 >$(RECORDS_OUT)/$*.log 2>&1

# ----------------------------------------------------------------------------
# Window and load-step records on the channel model, outside CI
# ----------------------------------------------------------------------------

MODEL_OUT     ?= build/model_records
MODEL_SAMPLES ?= 20
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: model-records

# Window block runs over mismatch at tt and the model's fit at each corner,
# side by side, then the model runs of both records
model-records: $(REDUCED)
	@mkdir -p $(MODEL_OUT); status=0; pids=""; \
	signoff sim $(CONFIG) model_window --corner tt --samples $(MODEL_SAMPLES) -j 4 \
		--out $(MODEL_OUT)/window >$(MODEL_OUT)/window.log 2>&1 & pids="$$pids $$!"; \
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model_fit --corner $$corner --samples 0 --out $(MODEL_OUT)/fit_$$corner \
			>$(MODEL_OUT)/fit_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status -eq 0 ] || { echo "model-records: a block run failed, see $(MODEL_OUT)/*.log"; exit 1; }
	$(PYTHON) -m klovan.model_records window $(MODEL_OUT)/window/spec/model_window \
		$(MODEL_OUT)/fit_tt/spec/model_fit/tt $(MODEL_OUT) >$(MODEL_OUT)/window.txt
	@cat $(MODEL_OUT)/window.txt
	$(PYTHON) -m klovan.model_records loadstep \
		$(foreach corner,$(MODEL_CORNERS),$(MODEL_OUT)/fit_$(corner)/spec/model_fit/$(corner)) \
		$(MODEL_OUT) >$(MODEL_OUT)/loadstep.txt
	@cat $(MODEL_OUT)/loadstep.txt
