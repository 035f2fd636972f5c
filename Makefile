# ----------------------------------------------------------------------------
# Makefile: KLOVAN benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/klovan.toml
CORNER  ?= tt

.PHONY: deps swap test pytest signoff bench cases crossings crossing-runs clean

# Python packages the measurements and plots import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical swap bench and a plot of both outputs
swap: deps
	signoff sim $(CONFIG) swap --corner $(CORNER) --samples 0
	$(PYTHON) -m klovan.plot build/signoff/klovan.sim.swap/spec/swap/$(CORNER)/swap.txt doc/swap_$(CORNER).png

# unit tests, then the whole sign-off
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make bench BENCH=steady CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cases:
	$(PYTHON) tests/make_cases.py

# ----------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ----------------------------------------------------------------------------

CROSSING_CONFIG  := benches/crossings.toml
CROSSING_CORNERS ?= ss_cold ff_hot_low ss_cold_bcs ff_cold_wcs
BLOCK_BENCHES    := blk_clkgen blk_lvlup blk_bias blk_ea blk_ea_dc blk_loop blk_pump blk_rail blk_drive blk_swap
CROSSING_RUNS    := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).time))

# every block bench at every crossing, four runs at a time, then a summary
# e.g. make crossings CROSSING_CORNERS="tt ss_hot ff_cold" for the locked corners
crossings:
	@test -x /usr/bin/time || { echo "crossings: GNU time not found at /usr/bin/time"; exit 1; }
	@status=0; \
	$(MAKE) --no-print-directory -j 4 -k crossing-runs || status=1; \
	total=0; \
	for run in $(CROSSING_RUNS); do \
		base=$${run%.time}; bench=$$(basename $$(dirname $$base)); corner=$$(basename $$base); \
		user=$$(sed -n 's/.*User time (seconds): //p' $$run); \
		system=$$(sed -n 's/.*System time (seconds): //p' $$run); \
		cpu=$$(echo "$$user $$system" | awk '{printf "%.1f", $$1 + $$2}'); \
		total=$$(echo "$$total $$cpu" | awk '{printf "%.1f", $$1 + $$2}'); \
		echo "$$bench $$corner: cpu_s=$$cpu, exit $$(sed -n 's/.*Exit status: //p' $$run)"; \
		{ grep -h "^$$bench $$corner: " $$base.log || tail -n 3 $$base.log; } | sed 's/^/    /'; \
	done; \
	echo "crossings: $$total CPU seconds in all"; \
	exit $$status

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
