# Novtap: views, tests and cell characterisation for the SKY130 vernier

KIT ?= sky130
PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIG := signoff/vernier_$(KIT).toml

.PHONY: all views test unit signoff cell-check pending cell-runs clean

all: views

views:
	$(PYTHON) -m novtap views $(KIT)

unit:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

cell-check:
	$(PYTHON) -m novtap cell-check $(KIT)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

test: views unit signoff cell-check pending

# cell bench at every corner on the extracted cells, then the corner table
cell-runs: views
	mkdir -p build/cell
	for corner in $(CORNERS); do \
	  rm -rf build/cell/$$corner build/cell/$$corner.* && mkdir -p build/cell/$$corner && \
	  cp -r novtap signoff benches design build/cell/$$corner/ && \
	  mkdir -p build/cell/$$corner/build && cp -r build/spice build/gds build/cell/$$corner/build/ && \
	  ( cd build/cell/$$corner && start=$$(date +%s.%N) && \
	    signoff sim $(CONFIG) cell --corner $$corner > ../$$corner.out 2>&1 && \
	    cp build/signoff/vernier_$(KIT).sim.cell/spec/cell/$$corner/run.log ../$$corner.txt && \
	    cp build/signoff/vernier_$(KIT).sim.cell/spec/cell/$$corner/cells.spice ../$$corner.cells.spice; \
	    echo "$$? $$start $$(date +%s.%N)" > ../$$corner.time ) & \
	done; wait
	$(PYTHON) -m novtap cell-report $(KIT) build/cell

clean:
	rm -rf build
