CELLS := colpitts_core tail_mirror interstage_match push_push_doubler output_match
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout setup lo test crossings mismatch pushing plots clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# Magic draws each cell from its script, with the kit's npn13G2 and the PCells that
# KLayout writes for it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/colpitts_core.gds build/layout/push_push_doubler.gds

layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error, so the GDS is removed first and must exist afterwards
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

build/layout/colpitts_core.gds: layout/pcells.py
build/layout/push_push_doubler.gds: layout/doubler_pcells.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

setup:
	bash .ci/setup

# the whole LO at typical: frequency, output power and DC power
lo: setup netlists layout
	signoff sim signoff/dband_lo.toml lo --corner tt -j 1

# The configurations run side by side, which shortens CI; each one's output is printed whole
# when it ends, and any failure fails the target
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

test: netlists layout
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

signoff-%:
	signoff run signoff/$*.toml

# Outside CI: the corner crossings, and the mismatch samples at the extreme corners
JOBS ?= 7
CROSSINGS := slow_hot_low,fast_cold_low,hbt_slow_passives_fast,hbt_fast_passives_slow

crossings: netlists layout
	signoff sim signoff/sweeps/crossings.toml lo tune cv --corner $(CROSSINGS) -j $(JOBS) --out build/sweeps/crossings

mismatch: netlists layout
	signoff sim signoff/dband_lo.toml reject --corner slow_cold,fast_hot --samples 16 -j $(JOBS) --out build/sweeps/mismatch

pushing: netlists layout
	signoff sim signoff/sweeps/supply.toml lo --corner tt_low,tt_high -j 2 --out build/sweeps/pushing

# Datasheet plots from the last signoff run of dband_lo (make test)
RUN := build/signoff/dband_lo/spec
plots:
	python3 doc/plots/tuning.py $(RUN)/tune
	PYTHONPATH=python python3 doc/plots/waves.py $(RUN)/lo/tt/lo.dat $(RUN)/startup/slow_cold/startup_vt0.dat

clean:
	rm -rf build
