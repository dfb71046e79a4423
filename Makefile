# Aucab: netlists from the leaf schematics, the drawn core, the main job, tests and the recorded sweeps.

CELLS     := pa_stage adaptive_bias replica_mirror trim_ladder cascode_divider
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Batch xschem: no GUI, no ask; 'undo_type memory' lets several start at once.
XSCHEM    := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)
PYTHON    ?= python3
SIGNOFF   := signoff
NETLISTS  := $(CELLS:%=build/cells/%.spice)
# Every leaf as a real subcircuit, for the macro's netlist
SUBCKTS   := $(CELLS:%=build/cells/subckt/%.spice)
MACRO     := build/macro/aucab.spice
DRAWN     := $(CELLS)
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS       := $(DRAWN:%=build/layout/%.gds)
# What the sign-off configurations load: the leaves' netlists, the drawn leaves' layouts and
# extractions, and the compiled model (signoff/aucab.toml's [spice] osdi).
SIGNOFF_NEEDS := netlists layout extracted model

.PHONY: all netlists layout extracted model setup sim test check plots-check loadline vcas powerup ground macro-ground crossings plots model-sweeps merge-error clean
all: netlists layout extracted model

netlists: $(NETLISTS) $(SUBCKTS) $(MACRO)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# xschem writes a top level's .subckt as a comment
build/cells/subckt/%.spice: build/cells/%.spice
	@mkdir -p build/cells/subckt
	sed 's/^\*\*\.\(subckt\|ends\)/.\1/; /^\.end$$/d' $< > $@

# The macro's netlist for its LVS, in one file: the five leaves, then the SPICE levels above them
$(MACRO): $(SUBCKTS) netlists/aucab_core.spice netlists/aucab.spice
	@mkdir -p build/macro
	{ cat $(SUBCKTS); sed '/^\.include/d' netlists/aucab_core.spice netlists/aucab.spice; } > $@

# The drawn macro: one Magic script places, wires and labels the leaves and the top cell aucab,
# one part a run, each into its own GDS.
layout: $(GDS) build/layout/aucab.gds

build/layout/%.gds: layout/aucab_core.tcl
	@mkdir -p build/layout && rm -f $@
	AUCAB_PART=$* magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@[ -s $@ ] || { echo "Magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# Magic's extraction of each drawn leaf (capacitance only) through signoff's match, then its parallel
# fingers merged into one device each: the benches simulate that netlist, about three times faster
# than finger by finger, with every extracted capacitance kept.
EXTRACTED := $(DRAWN:%=build/extracted/merged/%.spice) build/extracted/merged/aucab.spice
extracted: $(EXTRACTED)

# The macro as one flat extraction, through its own configuration
build/extracted/merged/aucab.spice: build/layout/aucab.gds $(MACRO) benches/merged.py
	$(SIGNOFF) extract benches/macro_extraction.toml aucab
	$(PYTHON) benches/merged.py build/extracted/aucab.spice $@

build/extracted/merged/%.spice: build/layout/%.gds build/cells/%.spice benches/merged.py
	$(SIGNOFF) extract benches/extraction.toml $*
	$(PYTHON) benches/merged.py build/extracted/$*.spice $@

# The behavioural model, compiled by OpenVAF; signoff loads it in every simulation ([spice] osdi).
OSDI := build/model/aucab_pa.osdi
model: $(OSDI)

$(OSDI): model/aucab_pa.va
	@mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build

# ---- the main job, the tests, and the sweeps recorded in docs ----

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The main job: the whole amplifier at typical, trimmed; prints Pout, PAE and compression.
# signoff sim exits 1 when a row that it prints misses its limit (the large bench's R3 rows, out of
# reach), as well as when a run fails. We fail the job only when a bench did not run to its figures:
# a crash, a missing file or a figure not printed leaves its rows "not measured". Judging the rows
# is left to make check.
MAIN_BENCHES := function large
sim: $(SIGNOFF_NEEDS)
	@mkdir -p build/sim
	@failed=""; \
	for bench in $(MAIN_BENCHES); do \
	  status=0; \
	  $(SIGNOFF) sim signoff/aucab.toml $$bench --corner tt --out build/sim/$$bench > build/sim/$$bench.txt 2>&1 || status=$$?; \
	  cat build/sim/$$bench.txt; \
	  if [ $$status -eq 0 ]; then continue; fi; \
	  if [ $$status -gt 1 ] || ! grep -q '^row ' build/sim/$$bench.txt || grep -q '^row .*, not measured' build/sim/$$bench.txt; then \
	    failed="$$failed $$bench"; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "make sim: no figures from$$failed (build/sim)"; exit 1; fi

test:
	$(PYTHON) -m pytest -q

# The README's test command: everything CI gates on. Both runs go to the end, then the first failure counts.
check: $(SIGNOFF_NEEDS) test
	status=0; \
	$(SIGNOFF) run signoff/aucab_core.toml || status=$$?; \
	$(SIGNOFF) run signoff/aucab_macro.toml || status=$$?; \
	$(SIGNOFF) run signoff/aucab.toml || status=$$?; \
	$(MAKE) --no-print-directory plots-check || status=$$?; \
	exit $$status

# The datasheet's plots drawn once from this run into build/plots, not over doc/, so that a broken
# plot script fails the check.
plots-check:
	$(PYTHON) doc/plots.py --out build/plots
	$(PYTHON) doc/layout_plot.py --out build/plots
	$(PYTHON) doc/model_plot.py --bench build/signoff/aucab/spec/model/tt --out build/plots

# Sweeps recorded in doc/sweeps.md (schematic level, a few minutes each, not run by CI).
loadline:
	$(PYTHON) benches/sweeps/loadline.py

vcas:
	$(PYTHON) benches/sweeps/vcas.py

# Least K against the vss bond inductance, as drawn and with the changes tried for R25 (doc/failures.md;
# about 15 minutes on 8 cores, not run by CI).
ground: $(SIGNOFF_NEEDS)
	$(PYTHON) benches/sweeps/ground.py

# The same on the macro's own extraction, every corner (doc/layout.md; a few minutes, not run by CI).
macro-ground: $(SIGNOFF_NEEDS)
	$(PYTHON) benches/sweeps/macro_ground.py

# Power-up and power-down stress at the five corners, from the last signoff run (doc/sweeps.md).
powerup:
	$(PYTHON) benches/sweeps/powerup.py

# The model at five corners and sixteen codes, against the extracted core at tt (doc/model_sweeps.md,
# doc/model_vs_core.png; about 10 minutes on 8 cores, not run by CI).
model-sweeps: netlists layout extracted model
	$(PYTHON) benches/sweeps/model_sweeps.py
	$(PYTHON) doc/model_plot.py

# The datasheet's plots (doc/*.png) from the last sign-off run and the built GDS.
plots: layout
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_plot.py

# The core bench's gain on Magic's raw extraction against the merged one, five corners (doc/layout.md,
# section Extraction; outside CI).
merge-error: netlists layout extracted
	$(SIGNOFF) sim benches/raw_extraction.toml core -j 5 --out build/merge-error/raw | grep '^core'
	$(SIGNOFF) sim signoff/aucab_core.toml core -j 5 --out build/merge-error/merged | grep '^core'

# The seven crossings outside the locked corners, each bench once (outside CI; results in doc/crossings.md).
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_low_passives ff_high_passives sf fs ss_hot_3v6
CROSSING_BENCHES := idle loop startup sp function large off
crossings: netlists layout extracted
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      $(SIGNOFF) sim benches/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$$bench.$$corner.txt 2>&1; \
	    done ) & \
	done; wait; grep -h '^row' build/crossings/*.txt
