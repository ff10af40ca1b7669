# Renflux build and verification

CELLS := power_pmos combiner active_switch phase_gen clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/renflux.toml
CONFIGS := signoff/renflux.toml signoff/active_switch.toml signoff/power_pmos.toml signoff/combiner.toml signoff/phase_gen.toml signoff/clamp.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout layout-png unit signoff test typical trim-typical records crossings mismatch noise minimum below sweeps clean
all: netlist

# Netlist xschem cells (hierarchical cells carry their children)
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) scripts/netlist.sh
	scripts/netlist.sh $*

netlist: $(NETLISTS)

# Draw each cell from its Magic script, in a folder of its own, because
# every run writes the generated device cells where it starts
DRAWN := active_switch power_pmos combiner phase_gen clamp
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
build/layout/active_switch.gds: layout/comparator_core.tcl layout/trim_array.tcl layout/switch_output.tcl
build/layout/clamp.gds: layout/clamp_mirror.tcl layout/clamp_reference.tcl layout/clamp_control.tcl
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@ build/merged/$*.spice
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1
	test -s build/layout/$*/$*.gds || { echo "layout: no GDS written for $*, see build/layout/$*/magic.log" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@
	@echo "layout: $* -> $@"

# Merge the fingers of the drawn power devices, so that the whole-circuit
# testbenches evaluate each as one device
MERGED := power_pmos combiner phase_gen
build/merged/%.spice: build/layout/%.gds build/netlist/%.spice renflux/fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m renflux.fingers build/extracted/$*.spice $@

layout: $(LAYOUTS) $(MERGED:%=build/merged/%.spice)

# Draw the layout picture for the documents
layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py doc/layout.png $(LAYOUTS)

# Run the measurement and trim unit tests
unit:
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off of each configuration, print the open items and
# the CPU time of each testbench, and fail on FAIL or ERROR
signoff: netlist layout
	scripts/signoff.sh $(CONFIGS)

test: unit signoff

# Run the whole rectifier at typical into 12 kOhm and print PCE and VCE
typical: netlist layout
	signoff sim $(CONFIG) efficiency --corner tt --at rrec=12k

trim-typical: netlist layout
	signoff sim $(CONFIG) trim --corner tt

# Repeat the recorded runs that stay outside CI
records: netlist layout
	scripts/records.sh

# Run each block's testbenches at the crossings of the specification's ranges
crossings: netlist layout
	scripts/crossings.sh

# Trim 100 mismatch samples at typical and 1.3 V
mismatch: netlist layout
	signoff sim $(CONFIG) trim --corner tt --at vdd=1.3 --samples 100 --out build/mismatch | tee build/mismatch.log

# Trim 100 clamp mismatch samples at typical and 27 C, and record the
# spread of their onset and release
.PHONY: clamp-mismatch
clamp-mismatch: netlist layout
	signoff sim signoff/clamp.toml clamp --corner tt --at temp=27 --samples 100 --out build/clamp_mismatch | tee build/clamp_mismatch.log
	$(PYTHON) -m renflux.clamp_mismatch build/clamp_mismatch records/clamp_mismatch.toml

# Estimate the comparator's input-referred noise from .noise on its schematic
noise: netlist
	signoff sim $(CONFIG) comparator_noise -j 1 --corner tt --schematic --out build/noise | tee build/noise.log

# Sweep load and Ip with the loss model at three corners, check it at
# transistor points, and draw the datasheet's plots
sweeps: netlist layout
	scripts/sweeps.sh

# Run the precharged rectifier at reduced Ip, below the supply range
below: netlist layout
	scripts/below_range.sh

# Find the least transducer current at which the switches still close
minimum: netlist layout
	scripts/minimum_input.sh

clean:
	rm -rf build
