# dawnquad: benches, tests and sign-off

CONFIG := signoff/dawnquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all loop check test signoff plots clean layout extract layout-picture

all: loop

# whole transistor loop and the model's comparison at the typical corner
loop: extract
	signoff sim $(CONFIG) loop --corner typ

check: test signoff

# controller bench and reset test, built in build/logic
.PHONY: logic
logic:
	$(PYTHON) -m dawnquad.logic all

test:
	$(PYTHON) -m pytest -q tests

# klayout's Python: PYTHON_EXE, else python3 only where it imports klayout
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3))

# qdiv's GDS, which its configuration judges
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: no Python with klayout; set PYTHON_EXE" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/qdiv.py

# Magic's extraction of the drawn qdiv, its fingers merged into the
# schematic's multi-finger devices, for the benches of signoff/dawnquad.toml
extract: layout
	signoff extract signoff/qdiv.toml qdiv
	$(PYTHON) layout/fingers.py build/extracted/qdiv.spice build/extracted/qdiv.merged.spice

layout-picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/qdiv.gds doc/qdiv_layout.png

# every configuration, whole and side by side; the whole IP's streams its
# output, and each other one's log is printed once it ends
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: extract
	@status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do echo; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

LOOP_TABLE := build/signoff/dawnquad.sim.loop/spec/loop/typ_fref_mhz_245/loop.txt

# tuning curve and lock transient for the docs, after a fresh loop run
plots: extract
	rm -f $(LOOP_TABLE)
	signoff sim $(CONFIG) loop --corner typ
	signoff sim $(CONFIG) vco --corner typ
	$(PYTHON) -m dawnquad.plots tuning build/signoff/dawnquad.sim.vco/spec/vco/typ/vco_tuning.csv doc/vco_tuning.png
	$(PYTHON) -m dawnquad.plots lock $(LOOP_TABLE) doc/lock_transient.png

clean:
	rm -rf build
