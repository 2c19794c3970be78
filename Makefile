CONFIG  := signoff/hakea.toml
CORNERS := typical slow fast sf fs
SEEDS   ?= 200
BENCHES := pattern access read_margin hold retention wakeup read_power wlgen wlrange sensecap readpath decoder supply
export TMPDIR ?= /tmp

.PHONY: all tables rtl netlists typ corners mc check clean

all: netlists rtl

tables:
	python3 scripts/tables.py

# LOGIC
rtl: build/rtl/hakea_ctrl.spice

build/rtl/hakea_ctrl.spice: rtl/hakea_ctrl.sv scripts/synth.tcl scripts/netlist_spice.py
	mkdir -p build/rtl
	SYNTH_OUT=build/rtl yosys -q -c scripts/synth.tcl -l build/rtl/synth.log
	python3 scripts/netlist_spice.py build/rtl/hakea_ctrl.json rtl/hakea_ctrl.sv $@

# GENERATED NETLISTS AND DECKS
netlists: cells/hakea_array.spice cells/hakea.spice benches/pattern.sp

cells/hakea_array.spice: cells/gen_array.py
	python3 cells/gen_array.py

cells/hakea.spice: cells/gen_top.py
	python3 cells/gen_top.py

benches/pattern.sp: benches/gen_benches.py cells/gen_top.py
	python3 benches/gen_benches.py

# SIMULATION
typ: all
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

corners: all
	for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

mc: all
	for corner in $(CORNERS); do for bench in read_margin hold; do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SEEDS) || exit 1; done; done

check: all
	python3 tests/test_rnm.py
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
