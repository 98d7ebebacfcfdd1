# zarwatt: `make` runs the main job at typical, `make test` is CI
CONFIG := signoff/zarwatt.toml
SIM := signoff sim $(CONFIG)

.PHONY: all transfer calibration plots test review offset-samples crossings layout layout-png clean venv

all: venv layout sar transfer calibration

# Python for every step, signoff's post scripts included, from build/venv.
# Made from the system interpreter, since pyenv shims need a HOME of their own.
VENV := build/venv
PY_PACKAGES := numpy scipy pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PY_PACKAGES)
	touch $@

# four-quadrant transfer on the 11 x 11 grid, and its plot
transfer: venv layout
	$(SIM) linearity --corner tt
	python3 doc/plot_transfer.py build/signoff/zarwatt.sim.linearity/spec/linearity/tt/linearity.txt doc/transfer.png

# one calibration by the routed zw_logic through d_cosim, and its plot
calibration: venv layout sar
	mkdir -p build
	$(SIM) startup --corner tt --samples 0 --out build/calibration | tee build/calibration.txt
	grep -q "row calibration_time, met" build/calibration.txt
	python3 doc/plot_calibration.py build/calibration/spec/startup/tt/startup.txt doc/calibration.png

# datasheet curves from the last whole sign-off run (make test)
SIGNED := build/signoff/zarwatt/spec
plots: venv
	python3 doc/plot_transfer.py $(SIGNED)/linearity/tt/linearity.txt doc/transfer.png
	python3 doc/plot_nonlinearity.py $(SIGNED) doc/nonlinearity.png
	python3 doc/plot_response.py $(SIGNED) doc/response.png
	python3 doc/plot_calibration.py $(SIGNED)/startup/tt/startup.txt doc/calibration.png

test: venv layout sar
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/zw_core.toml
	$(MAKE) sar-lockstep
	@echo "signoff/pending:"
	@cat signoff/pending

# pre-trim offset over 30 fixed-seed mismatch samples at tt and ss_cold, outside CI
offset-samples: venv layout sar
	mkdir -p build
	for corner in tt ss_cold; do \
	  $(SIM) startup --corner $$corner --samples 30 -j 3 --out build/offset_samples_$$corner | tee build/offset_samples_$$corner.txt; \
	  python3 benches/samples.py build/offset_samples_$$corner $$corner | tee -a build/offset_samples_$$corner.txt; \
	done

# long records of the model, outside CI, recorded in doc/model.md
.PHONY: thd-sweep cal-stats
MODEL_RUN := build/model_tt/spec/model/tt
CAL_RUNS := $(foreach corner,tt ss_cold ff_hot,build/cal/spec/model_calibration/$(corner))

# THD against amplitude at Ix = 10 uA and the grid against the whole circuit, model bench at tt
thd-sweep: venv layout
	mkdir -p build
	$(SIM) model --corner tt --out build/model_tt
	python3 model/records.py thd $(MODEL_RUN) doc/model_thd.png | tee build/thd_sweep.txt
	python3 model/records.py grid $(MODEL_RUN) doc/model_grid.png | tee -a build/thd_sweep.txt

# 10,000 offset draws a corner through the start-up search; about 2 CPU minutes
cal-stats: venv layout
	mkdir -p build
	$(SIM) model_calibration --corner tt,ss_cold,ff_hot -j 2 --out build/cal
	python3 model/records.py calibration doc/model_calibration.png $(CAL_RUNS) | tee build/cal_stats.txt

# averaging records of the model at tt: window error against DC input, real power against phase,
# energy over 100 windows and overload bursts, from the blocks of one model_average run
.PHONY: avg-records
AVG_RUN := build/model_average_tt/spec/model_average/tt

avg-records: venv layout
	mkdir -p build
	$(SIM) model_average --corner tt --out build/model_average_tt
	python3 model/records.py averaging $(AVG_RUN) doc/model_averaging.png > build/avg_records.txt
	cat build/avg_records.txt

# crossing corners of the specification, run once outside CI, recorded in doc/crossings.md
# Two ngspice processes at once, no mismatch samples; a failed run shows in build/cross_BENCH.txt
CROSS := signoff sim benches/crossings.toml
CROSS_CORNERS := ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_res_high,ss_cold_res_low,rails_hi_lo,rails_lo_hi
CROSS_BENCHES := transfer stability ac input core trimdac steer comparator

crossings: venv layout sar
	mkdir -p build
	$(CROSS) startup --corner $(CROSS_CORNERS) --samples 0 -j 2 --out build/cross_startup 2>&1 | tee build/cross_startup.txt
	for bench in $(CROSS_BENCHES); do \
	  $(CROSS) $$bench --corner $(CROSS_CORNERS) -j 2 --out build/cross_$$bench 2>&1 | tee build/cross_$$bench.txt; \
	done

# logic: the self-checking benches and the reset test, in Icarus
.PHONY: logic
logic: venv
	python3 benches/run_logic.py --work build/logic

# design review figures of one loop and the pair on the schematic, and the drawn core at tt,
# recorded in doc/design_review.rst
review: venv layout
	for corner in tt ss_cold ff_hot; do $(SIM) review --schematic --corner $$corner; done
	$(SIM) review --corner tt

# drawn core, from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/zw_core.gds

build/layout/zw_core.gds: layout/zw_core.tcl
	mkdir -p build/layout
	$(MAGIC) layout/zw_core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)

# picture of the drawn core
layout-png: build/layout/zw_core.gds
	klayout -zz -r doc/plot_layout.py -rd gds=build/layout/zw_core.gds -rd png=doc/zw_core_layout.png

clean:
	rm -rf build

# zw_logic: routed netlist from the flow, its d_cosim builds and the lock-step run against the RTL.
# The targets keep the names sar, sar-rtl and sar-lockstep of the search alone.
RTL := rtl/zw_sar.sv rtl/zw_avg.sv rtl/zw_logic.sv
LOGIC_NETLIST := build/flow/results/sky130hd/zw_logic/base/6_final.v
SC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# the kit's functional models; UNIT_DELAY gives each flop a 1 ns clock-to-output
SC_MODELS := -DFUNCTIONAL '-DUNIT_DELAY=\#1' $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v
OUTPUT_CELL := sky130_fd_sc_hd__clkdlybuf4s15_1
# average[0] is always 0 ((2 count - N) 16384 / N is even), so the flow ties it by conb_1's LO
OUTPUT_PORTS := 32

.PHONY: flow sar sar-rtl sar-lockstep logic-power

flow:
	sh flow/run.sh

$(LOGIC_NETLIST): $(RTL) flow/config.mk flow/zw_logic.sdc flow/corner_slack.tcl flow/run.sh
	sh flow/run.sh

sar: build/cosim/zw_logic.vvp

# the routed zw_logic's power at the typical Liberty, an estimate by OpenROAD
logic-power: $(LOGIC_NETLIST)
	RESULTS=build/flow/results/sky130hd/zw_logic/base openroad -exit -no_init flow/power.tcl

sar-rtl: build/cosim/zw_logic_rtl.vvp

build/cosim/zw_logic.vvp: benches/zw_logic_cosim.sv $(LOGIC_NETLIST)
	mkdir -p build/cosim
	@# spice/zarwatt.spice models each output port's driver as these cells
	test $$(grep -c '$(OUTPUT_CELL) output' $(LOGIC_NETLIST)) -eq $(OUTPUT_PORTS) || \
	  { echo "the flow's output buffers are no longer $(OUTPUT_CELL) on $(OUTPUT_PORTS) outputs; update spice/zarwatt.spice" >&2; exit 1; }
	grep -q 'sky130_fd_sc_hd__conb_1 .*(\.LO(average\[0\]));' $(LOGIC_NETLIST) || \
	  { echo "average[0] is no longer tied low by conb_1; update spice/zarwatt.spice" >&2; exit 1; }
	iverilog -g2012 $(SC_MODELS) -s zw_logic_cosim -o $@ benches/zw_logic_cosim.sv $(LOGIC_NETLIST)

build/cosim/zw_logic_rtl.vvp: benches/zw_logic_cosim.sv $(RTL)
	mkdir -p build/cosim
	iverilog -g2012 -s zw_logic_cosim -o $@ benches/zw_logic_cosim.sv $(RTL)

# generated: the routed netlist with its top renamed, so that the RTL can stand beside it
build/cosim/zw_logic_gates.v: $(LOGIC_NETLIST)
	mkdir -p build/cosim
	sed '0,/^module zw_logic /s//module zw_logic_gates /' $< > $@
	grep -q '^module zw_logic_gates ' $@

sar-lockstep: build/cosim/zw_logic_gates.v benches/zw_logic_lockstep.sv benches/zw_logic_cosim.sv $(RTL)
	iverilog -g2012 $(SC_MODELS) -s zw_logic_lockstep -o build/cosim/lockstep.vvp \
	  benches/zw_logic_lockstep.sv benches/zw_logic_cosim.sv $(RTL) build/cosim/zw_logic_gates.v
	vvp -n build/cosim/lockstep.vvp > build/cosim/lockstep.txt; status=$$?; cat build/cosim/lockstep.txt; test $$status -eq 0
	grep -q '^mismatches = 0$$' build/cosim/lockstep.txt

# mismatch budget of the averaging reference at the three corners, outside CI
# signoff writes each corner's deck and voids the run, because sens makes BSIM4 report errors
# for the parameters it perturbs; ngspice then runs each deck as written.
.PHONY: avgref-budget
AVGREF_SENS := build/avgref_sens/spec/avgref_sens
avgref-budget: venv
	-signoff sim benches/blocks/blocks.toml avgref_sens --corner tt,ss_cold,ff_hot -j 2 --out build/avgref_sens
	for corner in tt ss_cold ff_hot; do \
	  (cd $(AVGREF_SENS)/$$corner && ngspice -b run.sp > ngspice.log 2>&1) || exit 1; \
	  echo "$$corner:"; python3 benches/avgref_budget.py $(AVGREF_SENS)/$$corner || exit 1; \
	done
