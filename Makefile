SHELL := bash
.SHELLFLAGS := -eo pipefail -c

CELLS := ta_amp ta_capbank ta_ctrl ta_bias ta_det ta_cmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/taitune.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORES ?= $(shell nproc)
SIM := signoff sim $(CONFIG)

.PHONY: all build netlists rtl layout flow test test-python test-logic signoff amp-rfb capbank-ac capbank-settle bias-loop cmp-decision crossings ratings model-sweep datasheet touchstone plots bus clean

BANDS := 0 1 2 3

# a run for each band into its own folder, whose figures are printed as it ends
all: build
	@mkdir -p build/cal
	printf '%s\n' $(BANDS) | xargs -P $(CORES) -I {} bash -c \
	  '$(SIM) cal --corner tt --at band={} --out build/cal/band_{} > build/cal/band_{}.log 2>&1; \
	  status=$$?; cat build/cal/band_{}.log; exit $$status'

build: netlists rtl layout

netlists: $(CELLS:%=build/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem, so one is made first
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

rtl: build/ta_cal.vvp

layout: build/layout/ta_core.spice

# the script writes the generated device cells beside the GDS; Magic's own messages go to the log
build/layout/ta_core.gds: layout/ta_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ta_core.tcl > magic.log 2>&1
	@grep -qi '^error' build/layout/magic.log && { grep -i '^error' build/layout/magic.log; rm -f $@; exit 1; } || true
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# the netlist that the benches simulate, with parallel fingers merged
build/layout/ta_core.spice: build/layout/ta_core.gds layout/extract.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# the layout picture of the datasheet
doc/ta_core_layout.png: build/layout/ta_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

build/ta_cal.vvp: rtl/ta_cal_cosim.sv rtl/ta_cal.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# the stock OpenROAD flow of the calibration logic, into build/flow
flow:
	bash flow/run.sh

test: build test-python test-logic signoff

test-python:
	python3 -m pytest -q tests

# the figures are judged by signoff too, this stops make test early
test-logic:
	@mkdir -p build
	python3 benches/logic.py | tee build/logic.txt
	@grep -qx 'failures = 0' build/logic.txt && grep -qx 'unknown_outputs = 0' build/logic.txt

signoff: build
	status=0; for config in $(CONFIGS); do \
	  signoff run -j $(CORES) $$config 2>&1 | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

# block runs behind the design review, on the extracted core and on its schematic
amp-rfb: build
	for corner in tt ss_cold; do $(SIM) amp_rfb --corner $$corner; $(SIM) amp_rfb --corner $$corner --schematic; done

capbank-ac: build
	for corner in tt ss_hot; do $(SIM) capbank_ac --corner $$corner; $(SIM) capbank_ac --corner $$corner --schematic; done

capbank-settle: build
	for corner in tt ss_cold; do $(SIM) capbank_settle --corner $$corner; done

bias-loop: build
	for corner in tt ss_hot ss_cold ff_cold; do $(SIM) biasloop --corner $$corner; done

cmp-decision: build
	for corner in tt ss_hot ss_cold ff_cold; do $(SIM) cmpdec --corner $$corner; done

# each block's shortest bench at the crossings of the ranges, and the long mismatch runs, outside CI
crossings: build
	status=0; signoff run -j $(CORES) characterise/crossings.toml 2>&1 | tee build/crossings.log || status=$$?; exit $$status

# the core at every crossing with and without the output bus's L and R in series with the array, outside CI
BUS ?= build/layout/ta_core.bus
BUS_SIM = signoff sim characterise/bus.toml core -j $(CORES)

bus: build
	@mkdir -p build/bus
	python3 layout/bus.py $(BUS) > build/bus/estimate.txt
	cat build/bus/estimate.txt
	python3 layout/bus_netlist.py build/layout/ta_core.spice spice/ta_core.spice build/layout/ta_core.plain.spice
	python3 layout/bus_netlist.py --estimate build/bus/estimate.txt build/layout/ta_core.spice spice/ta_core.spice \
	  build/layout/ta_core.bus.spice
	corners=$$(python3 -c 'import tomllib; print(",".join(corner["name"] for corner in \
	  tomllib.load(open("characterise/bus.toml", "rb"))["corner"]))'); \
	start=$$(date +%s); \
	$(BUS_SIM) --corner $$corners -D variant=plain -D netlist=build/layout/ta_core.plain.spice --out build/bus/plain \
	  > build/bus/plain.log 2>&1 || echo "plain run exited with $$?"; \
	$(BUS_SIM) --corner $$corners -D variant=with_bus -D netlist=build/layout/ta_core.bus.spice --out build/bus/with_bus \
	  > build/bus/with_bus.log 2>&1 || echo "bus run exited with $$?"; \
	echo "simulated in $$(( $$(date +%s) - start )) s"
	python3 characterise/table.py bus | tee build/bus/table.md

# the drawn core's device voltages against the kit ranges over a power sweep at 2.4 GHz, outside CI
ratings: build
	status=0; signoff run -j $(CORES) characterise/ratings.toml 2>&1 | tee build/ratings.log || status=$$?; exit $$status

# the model over 100 samples at every corner, outside CI
model-sweep: build
	status=0; signoff run -j $(CORES) characterise/model.toml 2>&1 | tee build/model_sweep.log || status=$$?; exit $$status

# the datasheet's curves at tt, supply current and stability at every corner, outside CI
datasheet: build
	status=0; signoff run -j $(CORES) characterise/datasheet.toml 2>&1 | tee build/datasheet.log || status=$$?; exit $$status

# Touchstone files of the core with its tank at each band's calibrated code, never committed
touchstone:
	@ls build/signoff/datasheet/spec/datasheet/tt_band_*/*.s4p > /dev/null || { echo "run make datasheet first"; exit 1; }
	mkdir -p build/touchstone && cp build/signoff/datasheet/spec/datasheet/tt_band_*/*.s4p build/touchstone/

plots:
	python3 characterise/plots.py doc

clean:
	rm -rf build
