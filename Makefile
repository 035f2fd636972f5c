# ----------------------------------------------------------------------------
# Makefile: KLOVAN benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/klovan.toml
CORNER  ?= tt

.PHONY: deps swap test pytest signoff bench cases clean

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

clean:
	rm -rf build spec
