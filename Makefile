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

# start-up model cases with fb near one reference period from the reference
# at the close, at slow and 240 MHz, outside CI; the startup bench's run at
# that corner gives the cases their models and blocks (its folder is named
# slow_fref_mhz_240.0 under --at)
STARTUP_CASES := build/startup_cases

.PHONY: startup-cases
startup-cases:
	signoff sim $(CONFIG) startup --corner slow --at fref_mhz=240 -j 1 --out $(STARTUP_CASES)/bench
	$(PYTHON) -m dawnquad.startup cases --run $(STARTUP_CASES)/bench/spec/startup/slow_fref_mhz_240* \
		--folder $(STARTUP_CASES)/cases --csv runs/startup_cases.csv

# quadrature trim closed on transistors at typ, mismatch sample 1, outside
# CI: dq_ctrl in Icarus through d_cosim around the extracted qdiv and the
# transistor div2, qpre, obuf, qed and bias, then a skew sweep around the
# final code. RATE=quarter writes CTRL's
# rate during start-up and follows the search that the rate change starts,
# on div2's quarter buffers, qpre and obuf's quarter pair.
RATE ?= half

.PHONY: quad-cosim
quad-cosim: extract
	$(PYTHON) -m dawnquad.quad_cosim all --rate $(RATE) --folder build/work_cosim_$(RATE) \
		--csv runs/$(if $(filter quarter,$(RATE)),quad_cosim_quarter,quad_cosim).csv

# each block's shortest bench once at the crossings of supply, temperature
# and passives (crossings/crossings.toml), outside CI, into runs/crossings.csv
.PHONY: crossings
crossings: extract harness
	$(PYTHON) -m dawnquad.crossings run --folder build/crossings --csv runs/crossings.csv

# the noise budget's one check, outside CI: a free-running oscillator with
# seeded noise sources sized from .noise, its edge jitter against the
# impulse sensitivity's prediction, into runs/noise_check.csv. The check takes
# only the header and blocks that signoff sim writes for the noise bench, so
# that run's own verdict is not its concern; the check fails by itself where
# they are missing.
NOISE_CHECK := build/noise_check

.PHONY: noise-check
noise-check: extract
	-signoff sim $(CONFIG) noise --corner typ --at fref_mhz=240 -j 1 --out $(NOISE_CHECK)/bench
	$(PYTHON) -m dawnquad.oscillator_noise check --run $(NOISE_CHECK)/bench/spec/noise/typ_fref_mhz_240* \
		--folder $(NOISE_CHECK)/check --csv runs/noise_check.csv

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

# dq_ctrl's harness for the quad and quarter benches, and its gate-level copy
# on the typical library for lock_short's power, compiled before the check
HARNESS := build/harness/verilator/quad_harness
POWER_HARNESS := build/harness/power/verilator/power_harness

.PHONY: harness
harness: $(HARNESS) $(POWER_HARNESS)

$(HARNESS): $(wildcard rtl/*.sv) tb/quad_harness.cpp $(wildcard tb/*.h)
	$(PYTHON) -m dawnquad.quad build

$(POWER_HARNESS): $(wildcard rtl/*.sv) tb/quad_harness.cpp $(wildcard tb/*.h) dawnquad/controller_power.py
	$(PYTHON) -m dawnquad.controller_power build

# every configuration, whole and side by side; the whole IP's streams its
# output, and each other one's log is printed once it ends
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: extract harness
	@status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do echo; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# tables of the whole run and of signoff sim
RUN_LOOP_TABLE := build/signoff/dawnquad/spec/loop/typ_fref_mhz_245/step/loop.txt
RUN_TUNING_TABLE := build/signoff/dawnquad/spec/vco/typ/vco_tuning.csv
RUN_NOISE_TABLE := build/signoff/dawnquad/spec/noise/typ_fref_mhz_240/noise_spectra.txt
SIM_LOOP_TABLE := build/signoff/dawnquad.sim.loop/spec/loop/typ_fref_mhz_245/step/loop.txt
SIM_TUNING_TABLE := build/signoff/dawnquad.sim.vco/spec/vco/typ/vco_tuning.csv
SIM_NOISE_TABLE := build/signoff/dawnquad.sim.noise/spec/noise/typ_fref_mhz_240.0/noise_spectra.txt
PLOTS := doc

# tuning curve, lock transient and phase noise for the docs, from the whole
# run's tables where it has left all three, else from a signoff sim of each
# bench; a bench whose rows fail still gives its waveforms
plots:
	@if [ -f $(RUN_LOOP_TABLE) ] && [ -f $(RUN_TUNING_TABLE) ] && [ -f $(RUN_NOISE_TABLE) ]; then \
		loop=$(RUN_LOOP_TABLE); tuning=$(RUN_TUNING_TABLE); noise=$(RUN_NOISE_TABLE); run="signoff run"; \
	else \
		$(MAKE) extract || exit 1; \
		rm -f $(SIM_LOOP_TABLE) $(SIM_TUNING_TABLE) $(SIM_NOISE_TABLE); \
		signoff sim $(CONFIG) loop --corner typ; \
		signoff sim $(CONFIG) vco --corner typ; \
		signoff sim $(CONFIG) noise --corner typ --at fref_mhz=240; \
		loop=$(SIM_LOOP_TABLE); tuning=$(SIM_TUNING_TABLE); noise=$(SIM_NOISE_TABLE); run="signoff sim"; \
	fi; \
	$(PYTHON) -m dawnquad.plots tuning $$tuning $(PLOTS)/vco_tuning.png --run "$$run" && \
	$(PYTHON) -m dawnquad.plots lock $$loop $(PLOTS)/lock_transient.png --run "$$run" && \
	$(PYTHON) -m dawnquad.plots phase_noise $$noise $(PLOTS)/phase_noise.png --run "$$run"

# jitter of a 1 mV supply tone through the oscillator's pushing and the
# loop, from the whole signoff run's vco and model benches
RUN_SPEC := build/signoff/dawnquad/spec

.PHONY: supply-plot
supply-plot:
	$(PYTHON) -m dawnquad.plots supply $(RUN_SPEC) $(PLOTS)/supply_tone.png --run "signoff run"

clean:
	rm -rf build
