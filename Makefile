PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lnta mixer tia cgm_load bias
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists chain test signoff clean
all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so its log is read for errors.
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@! grep -i -E "error|not found|missing" build/$*.xschem.log
	@grep -q '^.subckt $* ' $@

chain: netlists
	signoff sim signoff/hayrick_front.toml chain --corner tt

test: netlists
	python3 -m pytest -q tests
	signoff run signoff/hayrick_front.toml

clean:
	rm -rf build
