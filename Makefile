PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lnta mixer tia cgm_load bias
NETLISTS := $(CELLS:%=build/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout

.PHONY: all netlists chain test signoff clean layout layout-plot extract crossings
all: netlists layout extract

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so its log is read for errors.
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@! grep -i -E "error|not found|missing" build/$*.xschem.log
	@grep -q '^.subckt $* ' $@

# LAYOUT
layout: $(LAYOUT)/baseband.gds

# Magic's script errors do not set its exit code, so the log must reach the block's size, or the
# half-written GDS is removed.
$(LAYOUT)/baseband.gds: layout/baseband.tcl
	@mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/*.mag $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/baseband.tcl > baseband.log 2>&1
	@grep -q "^BLOCK" $(LAYOUT)/baseband.log || { rm -f $@; exit 1; }

# EXTRACTED BASEBAND
# Magic's capacitance extraction of the drawn baseband, with the parallel fingers of each device
# merged into one multi-finger device as the schematic draws them, which the benches simulate.
extract: build/extracted/baseband_merged.spice

build/extracted/baseband_merged.spice: $(LAYOUT)/baseband.gds $(NETLISTS) netlist/baseband.spice hayrick/fingers.py
	signoff extract signoff/baseband.toml baseband
	python3 -m hayrick.fingers build/extracted/baseband.spice $@

layout-plot: doc/baseband_layout.png

doc/baseband_layout.png: $(LAYOUT)/baseband.gds layout/plot.py
	python3 layout/plot.py $< $@

chain: netlists layout extract
	signoff sim signoff/hayrick_front.toml chain --corner tt

test: netlists layout extract
	python3 -m pytest -q tests
	signoff run signoff/baseband.toml
	signoff run signoff/hayrick_front.toml

# CROSSINGS
# Every bench once at the corners that the ranges allow beyond the signed-off five; outside CI.
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs

crossings: netlists layout extract
	signoff sim crossings/crossings.toml chain s11 noise trim cmloop stability startup margins \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
