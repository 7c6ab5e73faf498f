# dawnquad: benches, tests and sign-off

CONFIG := signoff/dawnquad.toml
PYTHON ?= python3

.PHONY: all loop check test signoff plots crossings clean

all: loop

# whole transistor loop at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner typ

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# tuning curve and lock transient for the docs
plots:
	signoff sim $(CONFIG) vco --corner typ
	$(PYTHON) -m dawnquad.plots tuning build/signoff/dawnquad.sim.vco/spec/vco/typ/vco_tuning.csv doc/vco_tuning.png
	$(PYTHON) -m dawnquad.plots lock build/signoff/dawnquad.sim.loop/spec/loop/typ/loop.txt doc/lock_transient.png

clean:
	rm -rf build
