PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lnta mixer tia cgm_load bias complex_biquad
NETLISTS := $(CELLS:%=build/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout

.PHONY: all netlists chain test signoff clean layout layout-plot extract crossings model records plots budget compression
all: netlists layout extract model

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

# MODEL
MODEL_SOURCES := $(addprefix model/,lnta.sv mixer.sv tia.sv complex_load.sv complex_biquad.sv receiver.sv receiver_bench.sv)
MODEL := build/model

model: $(MODEL)/icarus/receiver_bench.vvp $(MODEL)/verilator/receiver_bench

$(MODEL)/icarus/receiver_bench.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s receiver_bench -o $@ $(MODEL_SOURCES)

# The bench's clock delays are computed at run time and never zero.
$(MODEL)/verilator/receiver_bench: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --no-sched-zero-delay -j 2 --top-module receiver_bench --Mdir $(@D) -o receiver_bench \
	  $(MODEL_SOURCES) > $(@D)/build.log 2>&1 || { tail -20 $(@D)/build.log; exit 1; }

# RECORDS
# The model bench at every corner writes each corner's parameters; the model then runs the full
# image-rejection sweep and the two-tone record on them. signoff sim exits 1 while a row misses,
# so its status is printed, and a corner whose parameters are missing stops the records.
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

records: netlists layout extract model
	signoff sim signoff/hayrick_front.toml model --corner $(CORNERS) --samples 0 -j 5 \
	  --out build/records > build/records.log 2>&1; echo "signoff sim exit $$?"; tail -n 12 build/records.log
	python3 -m hayrick.records build/records/spec/model records

# PLOTS
# The datasheet's curves from the s11, noise and trim benches at every corner and the model's
# records. A broken run leaves a file missing, which stops doc/plots.py.
plots: netlists layout extract
	signoff sim signoff/hayrick_front.toml s11 noise trim --corner $(CORNERS) --samples 0 -j 2 \
	  --out build/plots > build/plots.log 2>&1; echo "signoff sim exit $$?"; tail -n 3 build/plots.log
	python3 doc/plots.py --runs build/plots --records records --out doc

# RF CURRENT BUDGET
# The LNTA's terminal currents at 2.442 GHz (budget/budget.toml) beside the chain's i_d at one
# corner. CHAIN names the --out folder of an earlier chain run at that corner, or the chain runs
# here. signoff sim exits 1 while a row misses, so its status is printed and the report reads the
# run folders, which a failed run leaves without their figures.
CORNER ?= tt
BUDGET_OUT ?= build/budget
CHAIN_RUN = $(or $(CHAIN),$(BUDGET_OUT)/chain_$(CORNER))

budget: netlists layout extract
	@mkdir -p $(BUDGET_OUT)
	signoff sim budget/budget.toml budget --corner $(CORNER) --samples 0 --out $(BUDGET_OUT)/$(CORNER) \
	  > $(BUDGET_OUT)/$(CORNER).log 2>&1; echo "budget: signoff sim exit $$?"
ifeq ($(CHAIN),)
	signoff sim signoff/hayrick_front.toml chain --corner $(CORNER) --samples 0 --out $(CHAIN_RUN) \
	  > $(CHAIN_RUN).log 2>&1; echo "chain: signoff sim exit $$?"
endif
	python3 -m hayrick.budget report $(BUDGET_OUT)/$(CORNER)/spec/budget/$(CORNER) $(CHAIN_RUN)/spec/chain/$(CORNER)

# IN-BAND COMPRESSION
# The chain's conversion at the 20 MHz test IF against the source level, and the 1 dB point of the
# baseband with the second-order stage at 2 MHz, at tt (outside CI). signoff sim exits 1 while a
# row misses, so its status is printed and the figures are read from its output.
compression: netlists layout extract
	@mkdir -p build/compression
	signoff sim compression/compression.toml compression --corner tt --samples 0 --out build/compression \
	  > build/compression.log 2>&1; echo "signoff sim exit $$?"; cat build/compression.log

chain: netlists layout extract
	signoff sim signoff/hayrick_front.toml chain --corner tt

test: netlists layout extract model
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
