# Renflux build and verification

CELLS := power_pmos combiner active_switch phase_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/renflux.toml
PYTHON ?= python3

.PHONY: all netlist unit signoff test typical trim-typical records clean
all: netlist

# Netlist xschem cells (hierarchical cells carry their children)
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) scripts/netlist.sh
	scripts/netlist.sh $*

netlist: $(NETLISTS)

# Run the measurement and trim unit tests
unit:
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off, print the open items, fail on FAIL or ERROR
signoff: netlist
	scripts/signoff.sh $(CONFIG)

test: unit signoff

# Run the whole rectifier at typical into 12 kOhm and print PCE and VCE
typical: netlist
	signoff sim $(CONFIG) efficiency --corner tt --at rrec=12k

trim-typical: netlist
	signoff sim $(CONFIG) trim --corner tt

# Repeat the recorded runs that stay outside CI
records: netlist
	scripts/records.sh

clean:
	rm -rf build
