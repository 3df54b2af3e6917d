CELLS := fvf_buffer bias trim_dac ota ref_switch comparator dff clockgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: all netlists rtl channel trim crossings test unit clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and starts several runs at once only with undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# schematics typed out by a script
xschem/fvf_buffer.sch: scripts/make_fvf_buffer.py scripts/schematic.py
	python3 $< $@

rtl: build/rtl/sugrel_counter.vvp

build/rtl/sugrel_counter.vvp: rtl/sugrel_counter_cosim.sv rtl/sugrel_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# CHANNEL AND TRIM
channel: all
	signoff sim signoff/sugrel.toml channel --corner tt

trim: $(CORNERS:%=trim-%)
	python3 scripts/collect_trim.py build/trim doc/trim_codes.csv $(CORNERS)

# each corner in its own folder, because signoff sim empties the folder it writes
trim-%: all
	signoff sim signoff/sugrel.toml channel --corner $* --samples 0 --out build/trim/$*

# CROSSINGS
# Outside CI: each block's shortest bench at the corners of crossings/sugrel_crossings.toml
crossings: all
	python3 scripts/crossings.py

# TESTS
unit:
	python3 -m unittest discover -s tests

test: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(MAKE) unit

clean:
	rm -rf build
