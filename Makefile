# dawnquad: benches, tests and sign-off

CONFIG := signoff/dawnquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all loop check test signoff plots clean

all: loop

# whole transistor loop and the model's comparison at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner typ

check: test signoff

# controller bench and reset test, built in build/logic
.PHONY: logic
logic:
	$(PYTHON) -m dawnquad.logic all

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the first failure stops make only after all have run
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

LOOP_TABLE := build/signoff/dawnquad.sim.loop/spec/loop/typ_fref_mhz_245/loop.txt

# tuning curve and lock transient for the docs, after a fresh loop run
plots:
	rm -f $(LOOP_TABLE)
	signoff sim $(CONFIG) loop --corner typ
	signoff sim $(CONFIG) vco --corner typ
	$(PYTHON) -m dawnquad.plots tuning build/signoff/dawnquad.sim.vco/spec/vco/typ/vco_tuning.csv doc/vco_tuning.png
	$(PYTHON) -m dawnquad.plots lock $(LOOP_TABLE) doc/lock_transient.png

clean:
	rm -rf build
