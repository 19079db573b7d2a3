# Novtap: views, tests and cell characterisation for the SKY130 vernier

KIT ?= sky130
PYTHON ?= python3
JOBS ?= $(shell nproc)
TEST_WORKERS ?= 4
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIG := signoff/vernier_$(KIT).toml
CELL_RUNS := build/signoff/vernier_$(KIT)/spec/cell
CHARGE_RUNS := build/signoff/vernier_$(KIT)/spec/cell_charge
# The ring-to-replica budget is held and missed: no candidate drawn holds it with the tuning range
# while M4 alone is sized (novtap:miss:sizer_ring_to_replica in signoff/pending).
ACCEPT := --accept-miss ring-to-replica

.PHONY: all views test checks unit generated kit-built equations-built size size-check signoff cell-charge \
	charge-split compare kit pending cell-runs ring-lock ring-check vcn-floor clean

# the sizer writes the design that the views are drawn from
all:
	$(MAKE) size
	$(MAKE) views

views:
	$(PYTHON) -m novtap views $(KIT)

unit:
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist worksteal

# kit figures and the equations study, which signoff run compares with the committed files ([[rebuilt]])
generated: kit-built equations-built

kit-built: views
	mkdir -p build/generated
	$(PYTHON) -m novtap kit $(KIT) --out build/generated/$(KIT).json

equations-built: views
	mkdir -p build/generated
	$(PYTHON) -m novtap equations $(KIT) --out build/generated/equations_$(KIT).md

signoff: views generated
	signoff run $(CONFIG)

kit:
	$(PYTHON) -m novtap kit $(KIT)

# the charge pump's DN floor at every corner, which the target's vcn_min must not be under
vcn-floor:
	$(PYTHON) -m novtap vcn-floor $(KIT)

# charge per stage event at the nominal supply, from the runs of row cell_charge
cell-charge:
	$(PYTHON) -m novtap cell-charge $(KIT) --runs $(CHARGE_RUNS)

# model against the cell bench runs that signoff run just made
compare: signoff
	$(PYTHON) -m novtap compare $(KIT) --runs $(CELL_RUNS)

# charge split by node; it reads the tt run of signoff run, so it follows signoff and is no [[rebuilt]] entry
charge-split: signoff
	mkdir -p build/generated
	$(PYTHON) -m novtap charge-split $(KIT) > build/generated/charge_split_$(KIT).md
	diff -q runs/charge_split_$(KIT).md build/generated/charge_split_$(KIT).md || { echo "runs/charge_split_$(KIT).md is stale: run novtap charge-split $(KIT) > runs/charge_split_$(KIT).md"; exit 1; }

# sizes of the delay cell from the timing target (three iterations and the supply runs, about 15 CPU-minutes)
size:
	$(PYTHON) -m novtap size targets/vernier.toml --kit $(KIT) $(ACCEPT)

# design file; the sizer reads candidates and supply runs of signoff run, so it follows signoff and is no [[rebuilt]] entry
size-check: signoff
	mkdir -p build/generated
	$(PYTHON) -m novtap size targets/vernier.toml --kit $(KIT) --out build/generated/design_$(KIT).toml \
		--charge $(CHARGE_RUNS) --reuse $(CELL_RUNS) $(ACCEPT)
	diff -q design/$(KIT).toml build/generated/design_$(KIT).toml || { echo "design/$(KIT).toml is stale: run make size"; exit 1; }

# lock table of the ring bench, benches/ring_lock.inc, searched on the drawn ring (about 25 CPU-minutes)
ring-lock: views
	$(PYTHON) -m novtap ring-lock $(KIT)

# The ring bench at tt over its first eight cycles at its own step, at twice it and against the
# 2 ps reference at reltol 1e-4, and the restart bench at its own step against the reference,
# whose run needs more than the bench's time limit. Each prints its counts; the ring runs their width change and
# period over the eight cycles.
RING_REFERENCE := tran 2p $$\&run_end 0 2p
RING_LOOSE := tran 10p $$\&run_end 0 60p
RESTART_REFERENCE := tran 2p 130n 0 2p
RING_RUNS := ring_own ring_loose ring_reference restart_own restart_reference
ring-check: views
	mkdir -p build/ring
	for run in $(RING_RUNS); do \
	  rm -rf build/ring/$$run build/ring/$$run.* && mkdir -p build/ring/$$run/build && \
	  cp -r novtap signoff benches design build/ring/$$run/ && \
	  cp -r build/spice build/gds build/ring/$$run/build/ && \
	  sed -i 's/^let wanted = .*/let wanted = 8/' build/ring/$$run/benches/ring.sp || exit 1; \
	done
	sed -i 's/^tran .*/$(RING_LOOSE)/' build/ring/ring_loose/benches/ring.sp
	sed -i -e 's/^tran .*/$(RING_REFERENCE)/' -e 's/^\.options reltol=.*/$(REFERENCE_OPTIONS)/' build/ring/ring_reference/benches/ring.sp
	sed -i -e 's/^tran .*/$(RESTART_REFERENCE)/' -e 's/^\.options reltol=.*/$(REFERENCE_OPTIONS)/' build/ring/restart_reference/benches/restart.sp
	sed -i '/^name = "restart"/,/^minutes/ s/^minutes = .*/minutes = 60/' build/ring/restart_reference/signoff/vernier_$(KIT).toml
	for run in $(RING_RUNS); do \
	  bench=$${run%%_*}; \
	  ( cd build/ring/$$run && /usr/bin/time -f "%U %S" -o ../$$run.cpu signoff sim $(CONFIG) $$bench --corner tt > ../$$run.out 2>&1; \
	    cp build/signoff/vernier_$(KIT).sim.$$bench/spec/$$bench/tt/run.log ../$$run.txt ) & \
	done; \
	wait
	grep -H "first eight cycles" build/ring/ring_*.txt
	grep -H "^good_restarts\|^low_pulses\|^rises_\|^taps_once\|^passes_" build/ring/restart_*.txt
	grep -H "" build/ring/*.cpu

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# unit tests beside signoff's simulations, then the steps that read its runs
checks: unit vcn-floor signoff size-check charge-split compare

test:
	$(MAKE) -j$(JOBS) --output-sync=target checks
	@$(MAKE) --no-print-directory pending

# 2 ps reference that the benches' own steps were chosen against
REFERENCE_OPTIONS := .options reltol=1e-4
CELL_REFERENCE := tran 2p 16n 0 2p
HOLD_REFERENCE := tran 2p 20.2n 0 2p

# Name, bench, corner: signoff sim in build/cell/NAME, logs and times beside it. A run that misses
# a row exits 1 and is still read, so the logs are copied whatever the status.
define sim-run
( cd build/cell/$(1) && start=$$(date +%s.%N) && \
  /usr/bin/time -f "%U %S" -o ../$(1).cpu signoff sim $(CONFIG) $(2) --corner $(3) > ../$(1).out 2>&1; \
  status=$$?; \
  cp build/signoff/vernier_$(KIT).sim.$(2)/spec/$(2)/$(3)/run.log ../$(1).txt; \
  cp build/signoff/vernier_$(KIT).sim.$(2)/spec/$(2)/$(3)/cells.spice ../$(1).cells.spice; \
  echo "$$status $$start $$(date +%s.%N)" > ../$(1).time )
endef

# cell bench at every corner on the extracted cells, hold bench at tt, both against the reference;
# the before-and-after table reads the last signoff run
cell-runs: views
	mkdir -p build/cell
	for run in $(CORNERS) ref_cell_tt hold_tt ref_hold_tt; do \
	  rm -rf build/cell/$$run build/cell/$$run.* && mkdir -p build/cell/$$run/build && \
	  cp -r novtap signoff benches design build/cell/$$run/ && \
	  cp -r build/spice build/gds build/cell/$$run/build/ || exit 1; \
	done
	sed -i -e 's/^tran .*/$(CELL_REFERENCE)/' -e '/^\.control/i $(REFERENCE_OPTIONS)' build/cell/ref_cell_tt/benches/cell.sp
	sed -i -e 's/^tran .*/$(HOLD_REFERENCE)/' -e '/^\.control/i $(REFERENCE_OPTIONS)' build/cell/ref_hold_tt/benches/hold.sp
	for corner in $(CORNERS); do \
	  $(call sim-run,$$corner,cell,$$corner) & \
	done; \
	$(call sim-run,ref_cell_tt,cell,tt) & \
	$(call sim-run,hold_tt,hold,tt) & \
	$(call sim-run,ref_hold_tt,hold,tt) & \
	wait
	$(PYTHON) -m novtap cell-report $(KIT) build/cell

clean:
	rm -rf build
