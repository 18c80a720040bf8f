VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/bitkeel.toml
CORNERS := tt ss_hot ss_cold ff_cold
SIM := signoff sim $(CONFIG)

# The three sign-off runs and pytest share no folder, so make test runs all four side by side,
# each one's output printed whole when it ends.
SIGNOFF_CONFIGS := core bitkeel wiring

.PHONY: tt corners supply crossings layout spacing pex plot plots osdi model twotone-transistor compression-rc test pytest \
  venv kit FORCE \
  $(SIGNOFF_CONFIGS:%=signoff-%)
.DELETE_ON_ERROR:

# corner of make model, make twotone-transistor and make compression-rc
CORNER ?= tt
ifneq ($(words $(CORNER)),1)
$(error CORNER must name one corner of signoff/bitkeel.limits.toml ($(CORNERS)))
else ifeq ($(filter $(CORNERS),$(CORNER)),)
$(error CORNER=$(CORNER) is not a corner of signoff/bitkeel.limits.toml ($(CORNERS)))
endif

# virtual environment from pyproject.toml
# The old environment is removed first, so that python3 comes from the PATH outside it.
venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

# the kit
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC_RC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, so the IHP SG13G2 kit (PDK_ROOT/ihp-sg13g2) cannot be found" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "make: PDK_ROOT is $(PDK_ROOT), which holds no ihp-sg13g2" >&2; exit 1; }

# sparams and compression at typical on the extracted core, then gain, P1dB and PAE
tt: kit venv pex
	$(SIM) sparams --corner tt --samples 0
	$(SIM) compression --corner tt
	@echo "bitkeel at tt (extracted core):"
	@grep -h '^gain,tt,' build/signoff/bitkeel.sim.sparams/spec/values.csv | awk -F, '{print "  gain", $$3, $$4}'
	@grep -h '^p1db,tt,' build/signoff/bitkeel.sim.compression/spec/values.csv | awk -F, '{print "  P1dB", $$3, $$4}'
	@grep -h '^pae,tt,' build/signoff/bitkeel.sim.compression/spec/values.csv | awk -F, '{print "  PAE", $$3, $$4}'

# the schematic at every corner, beside the extracted figures of signoff run
corners: kit venv
	@for corner in $(CORNERS); do \
	  $(SIM) sparams --corner $$corner --samples 0 --schematic || exit 1; \
	  $(SIM) compression --corner $$corner --schematic || exit 1; \
	done

supply: kit venv pex
	$(SIM) supply --corner tt

# each block's shortest benches once at the crossings in crossings/list, outside CI
CROSSING_BENCHES := sparams compression supply idle
# runs side by side, each in its own folder
CROSSING_JOBS ?= 4

crossings: kit venv pex
	@rm -rf build/crossings && mkdir -p build/crossings
	@while read name config corner at; do \
	  for bench in $(CROSSING_BENCHES); do echo "$$name $$bench $$config $$corner $$at"; done; \
	done < crossings/list | sed "s/ *$$//" | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
	  'echo "$$0 $$1"; signoff sim $$2 $$1 --corner $$3 $$4 $$5 $$6 $$7 --samples 0 --out build/crossings/$$0.$$1 \
	     < /dev/null > build/crossings/$$0.$$1.log 2>&1; echo "exit $$?" >> build/crossings/$$0.$$1.log'
	$(PYTHON) crossings/table.py build/crossings crossings/list > doc/crossings.rst

# the drawn core, with the resistor layers that Magic leaves out added afterwards
GDS := build/layout/core.gds

layout: $(GDS)

$(GDS): layout/core.tcl layout/fixup.py | kit $(INSTALLED)
	mkdir -p $(@D)
	rm -f build/layout/core_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/core_magic.gds || { tail -20 build/layout/magic.log >&2; exit 1; }
	$(PYTHON) layout/fixup.py build/layout/core_magic.gds $@

# The kit's KLayout deck reports no break of the wide-line spacing rules M2.e and TM2.bR, so
# layout/wide_spacing.py judges both (M2.e beside the tap bars, TM2.bR beside the middle node's
# TopMetal2).
spacing: $(GDS)
	$(PYTHON) layout/wide_spacing.py $(GDS)

# rc extraction, then capacitance only with merged fingers and the drawn wiring in series
# An empty rc or merged makes signoff extract write Magic's netlist instead of reading the one
# made before. Both extractions write build/extracted/core.spice, so the rc one is moved first.
# The arm inductances are the bounds from the drawn geometry (doc/design_notes.rst). The sign-off's
# match takes no inductor in an extraction, so they go only into a renamed copy of the amplifier,
# which bench/sparams_arm.sp simulates.
EXTRACTED := build/extracted
EXTRACTIONS := $(addprefix $(EXTRACTED)/,core_rc_magic.spice core_rc.spice core.spice core_fingers.spice \
  core_merged_unwired.spice)
WIRED := $(EXTRACTED)/core_merged.spice $(EXTRACTED)/bitkeel_arm_inductance.spice
ARM_INDUCTANCE_PA ?= 32p
ARM_INDUCTANCE_DRV ?= 33p
ARM_INDUCTANCE := pa=$(ARM_INDUCTANCE_PA) drv=$(ARM_INDUCTANCE_DRV)

pex: $(EXTRACTIONS) $(WIRED)

$(EXTRACTIONS) &: $(GDS) layout/merge_fingers.py $(wildcard netlist/*.spice) signoff/wiring.toml signoff/core.toml \
    signoff/core.limits.toml | kit $(INSTALLED)
	rm -f $(EXTRACTIONS)
	signoff extract signoff/wiring.toml core -D rc=
	mv $(EXTRACTED)/core.spice $(EXTRACTED)/core_rc_magic.spice
	signoff extract signoff/core.toml core -D merged=
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED)/core_rc_magic.spice $(EXTRACTED)/core_rc.spice netlist/core.spice --fingers
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED)/core.spice $(EXTRACTED)/core_fingers.spice netlist/core.spice --fingers
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED)/core.spice $(EXTRACTED)/core_merged_unwired.spice netlist/core.spice

$(WIRED) &: $(EXTRACTED)/core_merged_unwired.spice $(EXTRACTED)/core_rc.spice bitkeel/wiring.py bitkeel/units.py \
    bitkeel/__init__.py $(EXTRACTED)/arm_inductance | $(INSTALLED)
	$(PYTHON) -m bitkeel.wiring $(EXTRACTED)/core_merged_unwired.spice $(EXTRACTED)/core_rc.spice \
	  $(EXTRACTED)/core_merged.spice --arm-inductance pa=$(ARM_INDUCTANCE_PA) --arm-inductance drv=$(ARM_INDUCTANCE_DRV) \
	  --inductive $(EXTRACTED)/bitkeel_arm_inductance.spice

# The file is rewritten only when the inductances given differ from the ones it holds, so that
# a new value redoes the insertion and an unchanged one leaves it alone.
$(EXTRACTED)/arm_inductance: FORCE
	@mkdir -p $(@D)
	@echo '$(ARM_INDUCTANCE)' | cmp -s - $@ || echo '$(ARM_INDUCTANCE)' > $@

FORCE:

plot: venv layout
	$(PYTHON) layout/plot.py $(GDS) doc/core_layout.png

OSDI := build/model/bitkeel_pa.osdi

osdi: $(OSDI)

$(OSDI): model/bitkeel_pa.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the model bench on the extracted core at CORNER (tt unless given), leaving its records in run/
# (run/CORNER/ at the other corners)
RUN_DIR := run$(if $(filter-out tt,$(CORNER)),/$(CORNER))
MODEL_RUN := build/signoff/bitkeel.sim.model/spec/model/$(CORNER)

model: kit venv pex osdi
	$(SIM) model --corner $(CORNER)
	mkdir -p $(RUN_DIR)
	cp $(MODEL_RUN)/twotone.raw $(MODEL_RUN)/model_sweep.csv $(MODEL_RUN)/levels.csv $(MODEL_RUN)/command.log $(RUN_DIR)/
	$(PYTHON) -m bitkeel.measure imd3 $(RUN_DIR)/twotone.raw

# the extracted amplifier's own two-tone transient at CORNER, at the per-tone level of make model
MODEL_LOG := $(RUN_DIR)/command.log
TWOTONE_DIR := build/signoff/twotone.sim.twotone
NUMBER := ^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$$

$(MODEL_LOG):
	@echo "make: $@ is missing, so make model CORNER=$(CORNER) has not run" >&2; exit 1

twotone-transistor: $(MODEL_LOG) kit venv pex
	@level=$$(awk '$$1 == "tone_pavs_dbm" && $$2 == "=" && $$3 ~ /$(NUMBER)/ {value = $$3} END {print value}' $(MODEL_LOG)); \
	test -n "$$level" || { echo "make $@: $(MODEL_LOG) holds no line tone_pavs_dbm = NUMBER" >&2; exit 1; }; \
	rm -rf $(TWOTONE_DIR); \
	signoff sim bench/twotone.toml twotone --corner $(CORNER) --at tone_dbm=$$level || exit 1; \
	raw=$$(ls $(TWOTONE_DIR)/spec/twotone/$(CORNER)*/twotone_transistor.raw 2>/dev/null); \
	test "$$(echo "$$raw" | wc -w)" -eq 1 || { echo "make $@: expected one twotone_transistor.raw under $(TWOTONE_DIR), found '$$raw'" >&2; exit 1; }; \
	mkdir -p $(RUN_DIR) && cp $$raw $(RUN_DIR)/twotone_transistor.raw; \
	echo "bitkeel two-tone at $(CORNER) (extracted core), $$level dBm per tone:"; \
	$(PYTHON) -m bitkeel.measure imd3 $(RUN_DIR)/twotone_transistor.raw --carrier 1.95G --vector vout \
	  --tstop 1.201u --figure imd3_transistor_dbc

# datasheet plots on the extracted core
# Each signoff sim of a bench empties that bench's folder, so every run is copied out before
# the next. The copies keep the folder's last four levels, from which doc/plots.py names the run.
# The two-tone records and the model sweep are the ones that make model and make
# twotone-transistor leave in run/, so those two run first, and a missing one stops make plots
# before it builds anything.
PLOTS := build/plots
TWOTONE_MODEL ?= run/twotone.raw
TWOTONE_TRANSISTOR ?= run/twotone_transistor.raw
MODEL_SWEEP ?= run/model_sweep.csv
COMPRESSION_COPY := $(PLOTS)/bitkeel.sim.compression/spec/compression
SPARAMS_COPY := $(PLOTS)/bitkeel.sim.sparams/spec/sparams

$(MODEL_SWEEP) $(TWOTONE_MODEL):
	@echo "make: $@ is missing, so make model has not run" >&2; exit 1

$(TWOTONE_TRANSISTOR):
	@echo "make: $@ is missing, so make twotone-transistor has not run" >&2; exit 1

plots: $(MODEL_SWEEP) $(TWOTONE_MODEL) $(TWOTONE_TRANSISTOR) kit venv pex
	rm -rf $(PLOTS)
	@for corner in tt ss_hot; do \
	  $(SIM) compression --corner $$corner; \
	  mkdir -p $(COMPRESSION_COPY)/$$corner; \
	  cp build/signoff/bitkeel.sim.compression/spec/compression/$$corner/levels.csv \
	    build/signoff/bitkeel.sim.compression/spec/compression/$$corner/cells.spice \
	    $(COMPRESSION_COPY)/$$corner/ || exit 1; \
	done
	$(SIM) sparams --corner tt --samples 0
	mkdir -p $(SPARAMS_COPY)/tt
	cp build/signoff/bitkeel.sim.sparams/spec/sparams/tt/sweep.s2p \
	  build/signoff/bitkeel.sim.sparams/spec/sparams/tt/cells.spice $(SPARAMS_COPY)/tt/
	$(PYTHON) doc/plots.py compression doc/compression.png \
	  $(COMPRESSION_COPY)/tt/levels.csv $(COMPRESSION_COPY)/ss_hot/levels.csv
	$(PYTHON) doc/plots.py ampm doc/ampm.png \
	  $(COMPRESSION_COPY)/tt/levels.csv $(COMPRESSION_COPY)/ss_hot/levels.csv \
	  --model-sweep $(MODEL_SWEEP)
	$(PYTHON) doc/plots.py sparams doc/sparams.png $(SPARAMS_COPY)/tt/sweep.s2p
	$(PYTHON) doc/plots.py twotone doc/twotone.png $(TWOTONE_MODEL) $(TWOTONE_TRANSISTOR)

# compression steps on the whole rc extraction beside the merged netlist at CORNER, outside CI
# The signed-off compression bench runs first on the merged netlist, and the steps are placed
# around its input P1dB. Both netlists then take the same staircase and the same reading. Each
# corner has its own folder, so corners can run side by side. STEPS=2 gives a short smoke.
STEPS ?= 5
COMPRESSION_RC := build/compression_rc/$(CORNER)
STEPS_CONFIG := bench/compression_rc.toml

compression-rc: kit venv pex
	@case "$(STEPS)" in ''|*[!0-9]*) echo "make $@: STEPS=$(STEPS) is not a whole number" >&2; exit 1;; esac; \
	test "$(STEPS)" -ge 2 || { echo "make $@: STEPS must be at least 2, since P1dB lies between two steps" >&2; exit 1; }
	rm -rf $(COMPRESSION_RC) && mkdir -p $(COMPRESSION_RC)
	$(SIM) compression --corner $(CORNER) --out $(COMPRESSION_RC)/signed > $(COMPRESSION_RC)/signed.log 2>&1; \
	  echo "exit $$?" >> $(COMPRESSION_RC)/signed.log
	@signed=$(COMPRESSION_RC)/signed/spec/compression/$(CORNER)/post.log; \
	pc=$$(awk '$$1 == "p1db_in_dbm" && $$2 == "=" && $$3 ~ /$(NUMBER)/ {value = $$3} END {print value}' $$signed 2>/dev/null); \
	test -n "$$pc" || { cat $(COMPRESSION_RC)/signed.log >&2; echo "make $@: $$signed holds no line p1db_in_dbm = NUMBER" >&2; exit 1; }; \
	tstop=$$((24 * ($(STEPS) + 1)))n; \
	status=0; \
	for form in merged rc; do \
	  parasitics=c; test $$form = rc && parasitics=rc; \
	  echo "compression steps at $(CORNER) on core_$$form.spice around $$pc dBm, $(STEPS) steps ($$tstop)"; \
	  start=$$(date +%s); \
	  signoff sim $(STEPS_CONFIG) compression_steps --corner $(CORNER) -D form=$$form -D parasitics=$$parasitics \
	    -D tstop=$$tstop --at pc=$$pc --at steps=$(STEPS) --out $(COMPRESSION_RC)/$$form \
	    > $(COMPRESSION_RC)/$$form.log 2>&1 || status=1; \
	  echo "  $$(( $$(date +%s) - start )) s"; \
	  run=$$(ls -d $(COMPRESSION_RC)/$$form/spec/compression_steps/$(CORNER)_*/ 2>/dev/null); \
	  test "$$(echo "$$run" | wc -w)" -eq 1 && test -s $${run}post.log && test -s $${run}levels.csv \
	    || { tail -20 $(COMPRESSION_RC)/$$form.log >&2; echo "make $@: the $$form run left no figures" >&2; exit 1; }; \
	  { grep -h '^iref_ua = ' $${run}run.log; cat $${run}post.log; } > $(COMPRESSION_RC)/$$form.figures; \
	  cp $${run}levels.csv $(COMPRESSION_RC)/$$form.levels.csv; \
	  awk '$$1 == "iref_ua" && $$3 >= 10 {started = 1} END {exit !started}' $(COMPRESSION_RC)/$$form.figures \
	    || { echo "make $@: the reference did not start on the $$form run (iref_ua under 10 uA)" >&2; status=1; }; \
	done; \
	{ grep -h '^iref_ua = ' $(COMPRESSION_RC)/signed/spec/compression/$(CORNER)/run.log; cat $$signed; } \
	  > $(COMPRESSION_RC)/signed.figures; \
	echo "bitkeel compression at $(CORNER), the signed-off bench on the merged netlist and the same steps on both:"; \
	awk 'FNR == 1 {file++} $$2 == "=" {if (!($$1 in seen)) {seen[$$1]; order[++n] = $$1} value[file, $$1] = $$3} \
	  END {printf "  %-22s %12s %12s %12s\n", "figure", "signed-off", "merged", "rc"; \
	    for (i = 1; i <= n; i++) {name = order[i]; printf "  %-22s", name; \
	      for (f = 1; f <= 3; f++) printf " %12s", ((f, name) in value) ? value[f, name] : "-"; printf "\n"}}' \
	  $(COMPRESSION_RC)/signed.figures $(COMPRESSION_RC)/merged.figures $(COMPRESSION_RC)/rc.figures; \
	echo "level by level (dBm available, then output dBm, gain dB and PAE % on merged and on rc):"; \
	paste -d, $(COMPRESSION_RC)/merged.levels.csv $(COMPRESSION_RC)/rc.levels.csv | awk -F, \
	  'NR == 1 {printf "  %8s %9s %8s %7s %9s %8s %7s %9s\n", "pavs", "merged", "gain", "pae", "rc", "gain", "pae", "gain gap"; next} \
	  $$2 - $$9 > 1e-3 || $$9 - $$2 > 1e-3 {print "make: the two staircases differ at level " NR - 1 > "/dev/stderr"; exit 1} \
	  {printf "  %8.2f %9.3f %8.3f %7.2f %9.3f %8.3f %7.2f %9.3f\n", $$2, $$3, $$4, $$7, $$10, $$11, $$14, $$4 - $$11}' \
	  || exit 1; \
	exit $$status

test: kit venv pex osdi
	$(MAKE) --no-print-directory --output-sync=target -j4 pytest $(SIGNOFF_CONFIGS:%=signoff-%)

pytest:
	$(PYTHON) -m pytest -q tests

$(SIGNOFF_CONFIGS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml
