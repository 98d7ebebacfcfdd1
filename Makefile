# zarwatt: `make` runs the main job at typical, `make test` is CI
CONFIG := signoff/zarwatt.toml
SIM := signoff sim $(CONFIG)

.PHONY: all transfer test review offset-samples crossings layout layout-png clean

all: layout transfer

# four-quadrant transfer on the 11 x 11 grid, the trim search, and the transfer plot
transfer: layout
	$(SIM) linearity --corner tt
	@# calibration_time stays unmeasured until the start-up logic exists, so judge the printed figures
	mkdir -p build
	$(SIM) startup --corner tt --samples 0 | tee build/startup_tt.txt; grep -q "offset_after_na=" build/startup_tt.txt
	python3 doc/plot_transfer.py build/signoff/zarwatt.sim.linearity/spec/linearity/tt/linearity.txt doc/transfer.png

test: layout
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/zw_core.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# pre-trim offset over 30 fixed-seed mismatch samples at tt and ss_cold, outside CI
offset-samples: layout
	mkdir -p build
	for corner in tt ss_cold; do \
	  $(SIM) startup --corner $$corner --samples 30 -j 3 --out build/offset_samples_$$corner | tee build/offset_samples_$$corner.txt; \
	  python3 benches/samples.py build/offset_samples_$$corner $$corner | tee -a build/offset_samples_$$corner.txt; \

# long records of the model, outside CI, recorded in doc/model.md
.PHONY: thd-sweep cal-stats
MODEL_RUN := build/model_tt/spec/model/tt
CAL_RUNS := $(foreach corner,tt ss_cold ff_hot,build/cal/spec/model_calibration/$(corner))

# THD against amplitude at Ix = 10 uA and the grid against the whole circuit, model bench at tt
thd-sweep: layout
	$(SIM) model --corner tt --out build/model_tt
	python3 model/records.py thd $(MODEL_RUN) doc/model_thd.png | tee build/thd_sweep.txt
	python3 model/records.py grid $(MODEL_RUN) doc/model_grid.png | tee -a build/thd_sweep.txt

# 10,000 offset draws a corner through the start-up search; about 2 CPU minutes
cal-stats: layout
	$(SIM) model_calibration --corner tt,ss_cold,ff_hot -j 2 --out build/cal
	python3 model/records.py calibration doc/model_calibration.png $(CAL_RUNS) | tee build/cal_stats.txt

# crossing corners of the specification, run once outside CI, recorded in doc/crossings.md
# Two ngspice processes at once, no mismatch samples; a failed run shows in build/cross_BENCH.txt
CROSS := signoff sim benches/crossings.toml
CROSS_CORNERS := ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_res_high,ss_cold_res_low,rails_hi_lo,rails_lo_hi
CROSS_BENCHES := transfer stability ac input core trimdac steer comparator

crossings: layout
	mkdir -p build
	$(CROSS) startup --corner $(CROSS_CORNERS) --samples 0 -j 2 --out build/cross_startup 2>&1 | tee build/cross_startup.txt
	for bench in $(CROSS_BENCHES); do \
	  $(CROSS) $$bench --corner $(CROSS_CORNERS) -j 2 --out build/cross_$$bench 2>&1 | tee build/cross_$$bench.txt; \
	done

# design review figures of one loop and the pair, recorded in doc/design_review.rst
review: layout
	for corner in tt ss_cold ff_hot; do $(SIM) review --corner $$corner; done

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
