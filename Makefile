# LOVAR build and checks

CELLS := lovar_bias lovar_ea lovar_dynamic_bias lovar_pass lovar_divider lovar_slew_assist
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CORNER ?= tt
export PDK := ihp-sg13g2

.PHONY: all netlists schematics check-schematics layout sim test test-steps test-units breakup crossings pictures signoff logic flow clean

all: netlists

netlists: $(NETLISTS)

# schematics are typed out from the hand-written sources and committed
schematics: $(SCHEMATICS)

xschem/%.sch: xschem/source/%.spice xschem/schematic.tcl
	tclsh xschem/schematic.tcl $< xschem

check-schematics:
	@mkdir -p build/schematics
	@for cell in $(CELLS); do \
	  tclsh xschem/schematic.tcl xschem/source/$$cell.spice build/schematics || exit 1; \
	  cmp -s build/schematics/$$cell.sch xschem/$$cell.sch || { echo "xschem/$$cell.sch is stale: make schematics"; exit 1; }; \
	done
	@echo "schematics match their sources"

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; cat build/xschem/$*.log; exit 1; }

# drawn cells: each script draws its cell in Magic and writes build/layout/CELL.gds
DRAWN := lovar_ea lovar_pass
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

include layout/rules.mk

# pictures of the drawn cells for the docs
pictures: layout
	@for cell in $(DRAWN); do klayout -zz -r layout/snapshot.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; done

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no $@"; tail -20 build/layout/$*.log; exit 1; }

# whole regulator at one corner, with start-up and load-step plots; signoff sim exits 1 when a
# row it prints is missed, so only a run that left no trace stops the plots
sim: netlists
	tclsh benches/study/run.tcl benches/startup.sp $(CORNER) build/sim/$(CORNER)/startup 'wrdata=v(VOUT_EN),v(VOUT_RAMP)'
	@status=0; signoff sim signoff/lovar.toml loadstep --corner $(CORNER) --samples 0 -j 1 --schematic \
	  --out build/sim/$(CORNER)/loadstep_run || status=$$?; \
	test -s build/sim/$(CORNER)/loadstep_run/spec/loadstep/$(CORNER)/loadstep_trace.txt || \
	  { echo "the load-step run left no trace (signoff sim exit $$status)"; exit 1; }
	@mkdir -p build/sim/$(CORNER)/loadstep
	cp build/sim/$(CORNER)/loadstep_run/spec/loadstep/$(CORNER)/loadstep_trace.txt build/sim/$(CORNER)/loadstep/waves.txt
	tclsh doc/plots.tcl build/sim/$(CORNER) doc

# corner crossings of the specification, outside CI
crossings: netlists
	tclsh benches/crossings/run.tcl

# trim logic: its benches in Icarus, then the stock OpenROAD flow at the slow and fast corners
logic: netlists
	signoff sim signoff/lovar.toml logic --corner tt --samples 0 -j 1 --out build/runs/logic

flow:
	signoff sim signoff/lovar.toml flow --corner tt --samples 0 -j 1 --out build/runs/flow

breakup: netlists
	tclsh benches/study/breakup.tcl

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# measurement and rule-check cases; a failed case passes only where tests/misses lists it
test-units: netlists layout
	tclsh tests/all.tcl

# every step of CI; the total CPU time of all its processes is printed at the end, because CI must fit
# 120 CPU-minutes on a machine of two cores
test:
	@mkdir -p build; bash -c '$(MAKE) --no-print-directory test-steps; status=$$?; times > build/cpu_time.txt; \
	tail -n 1 build/cpu_time.txt | sed -E "s/([0-9]+)m([0-9.]+)s/\1 \2/g" | \
	awk "{printf \"CPU time of make test: %.1f minutes (user %.0f s, system %.0f s)\n\", (\$$1*60+\$$2+\$$3*60+\$$4)/60, \$$1*60+\$$2, \$$3*60+\$$4}"; \
	exit $$status'

test-steps: netlists check-schematics layout rules test-units
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
