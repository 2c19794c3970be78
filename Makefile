CONFIG  := signoff/hakea.toml
CORNERS := typical slow fast sf fs
SEEDS   ?= 200
BENCHES := pattern access read_margin hold retention wakeup read_power wlgen wlrange sensecap readpath decoder supply \
           readpath_mismatch write_margin write_storm wake_boost
LAYOUT  := build/layout/hakea_colslice.gds build/layout/hakea_sense.gds build/layout/hakea_column.gds
BLOCKS  := wlgen wlrange decoder supply readpath sensecap hold read_margin write_margin write_storm wake_boost
CROSSINGS := slow_cold_high fast_hot_low slow_passives_low fast_passives_high
comma   := ,
empty   :=
space   := $(empty) $(empty)
export TMPDIR ?= /tmp

TRIM_CORNERS := trim_tt,trim_ss,trim_ff,trim_sf,trim_fs

.PHONY: all setup tables rtl netlists layout picture typ function function_mismatch corners mc window crossings model trim trim_codes retention_temperature \
        plots datasheet modes check clean

all: setup netlists rtl $(LAYOUT)

# make, GNU time and the Python packages, where the machine lacks them
setup:
	scripts/setup.sh

tables: setup
	python3 scripts/tables.py

# LOGIC
rtl: build/rtl/hakea_ctrl.spice

build/rtl/hakea_ctrl.spice: rtl/hakea_ctrl.sv scripts/synth.tcl scripts/netlist_spice.py
	mkdir -p build/rtl
	SYNTH_OUT=build/rtl yosys -q -c scripts/synth.tcl -l build/rtl/synth.log
	python3 scripts/netlist_spice.py build/rtl/hakea_ctrl.json rtl/hakea_ctrl.sv $@

# GENERATED NETLISTS AND STIMULUS
netlists: cells/hakea_array.spice cells/hakea.spice benches/pattern_stimulus.inc

cells/hakea_array.spice: cells/gen_array.py
	python3 cells/gen_array.py

cells/hakea.spice: cells/gen_top.py
	python3 cells/gen_top.py

benches/pattern_stimulus.inc: benches/gen_pattern.py
	python3 benches/gen_pattern.py

# LAYOUT
$(LAYOUT) &: layout/draw_column.py | setup
	python3 layout/draw_column.py build/layout

layout: $(LAYOUT)
	python3 scripts/kit_rules.py $(LAYOUT)
	signoff run signoff/hakea_column.toml

picture: $(LAYOUT)
	$$PYTHON_EXE scripts/layout_png.py build/layout/hakea_column.gds doc/column_layout.png

# SIMULATION
# The checkerboard and its inverse on the whole macro at typical, every read flipping every output bit
typ: all
	signoff sim signoff/extra/function.toml pattern_walk --corner typical --out build/typ

# Outside CI: the same at the five corners, about 95 to over 120 minutes a run
function: all
	signoff sim signoff/extra/function.toml pattern_walk --corner typical,slow,fast,sf,fs -j 5 --out build/function

# Outside CI: the whole macro with every device's mismatch drawn, three dies at typical and three at fast,
# 70 to 100 minutes a run
function_mismatch: all
	signoff sim signoff/extra/mismatch.toml pattern_die -j 6 --out build/function_mismatch

corners: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCHES) --corner $$corner --samples 0 || exit 1; done

mc: all
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) read_margin hold --corner $$corner --samples $(SEEDS) || exit 1; done

# Outside CI: the read window at every code and corner, and the block benches at the crossings of the ranges
window: all
	python3 scripts/window_map.py --samples 20 --final-samples 200

crossings: all
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/extra/crossings.toml $(BLOCKS) --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; done
	signoff sim signoff/extra/column_crossings.toml sense_decision slice_return --corner $(subst $(space),$(comma),$(CROSSINGS)) --out build/crossings/column
	signoff sim $(CONFIG) supply --corner typical,slow,fast,sf,fs --at vdd=1.08,1.32 --at vret=0.75,0.85 -j 2 --out build/crossings/supply

# Outside CI: the mode changes on the whole macro, 16 to 30 minutes a run
modes: all
	signoff sim signoff/extra/modes.toml clock_stopped --corner typical --out build/modes/clock_stopped
	signoff sim signoff/extra/modes.toml sleep_withdrawn --corner typical,slow -j 2 --out build/modes/sleep_withdrawn
	for skew in 1.5n 20n 60n; do \
	  signoff sim signoff/extra/modes.toml sleep_withdrawn --corner typical --at skew=$$skew --out build/modes/sleep_withdrawn-$$skew || exit 1; done
	for skew in 70n 90n 110n 122n 143n 160n 175n 200n; do \
	  signoff sim signoff/extra/modes.toml sleep_withdrawn --corner slow --at skew=$$skew --out build/modes/sleep_withdrawn-slow-$$skew || exit 1; done
	signoff sim signoff/extra/modes.toml vret_alternating --corner fast --out build/modes/vret_alternating
	signoff sim signoff/extra/modes.toml vret_alternating --corner sf,fast --at vdd=1.32 --at vret=0.75 -j 2 --out build/modes/vret_alternating-cross

# MODEL AND TRIM
# The model at every corner, and the production trim at 27 C, 1.2 V and VRET 0.8 V for each process, then
# the chosen codes on the critical-path deck at three process corners. CI runs trim_codes alone.
model: all
	signoff sim $(CONFIG) model --out build/model -j 5

trim_codes: all
	signoff sim signoff/extra/trim.toml model --corner $(TRIM_CORNERS) --out build/trim -j 5
	python3 -m model trim build/trim

trim: trim_codes
	signoff sim signoff/extra/trim.toml critpath --corner trim_tt,trim_ss,trim_ff --out build/trim-confirm -j 3

# Outside CI: the macro's retention current at the fast corner at -40, 27 and 85 C, about 30 minutes a run
retention_temperature: all
	signoff sim $(CONFIG) retention --corner fast --at temp=-40,27,85 --out build/sim-ret-temp -j 2
	python3 scripts/retention_table.py build/sim-ret-temp tables/retention_temperature.txt

# DATASHEET
# Both read the last signoff run in build/signoff/hakea, so they follow make check.
plots: setup
	python3 scripts/plots.py

datasheet: plots
	python3 scripts/datasheet.py

check: all
	python3 tests/test_model.py
	python3 tests/test_rnm.py
	python3 tests/test_kit_rules.py
	python3 tests/test_window.py
	python3 tests/test_plots.py
	python3 tests/test_datasheet.py
	python3 scripts/kit_rules.py $(LAYOUT)
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
