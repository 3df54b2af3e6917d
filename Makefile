CELLS := fvf_buffer bias trim_dac ota ref_switch comparator dff clockgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl channel trim test clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and starts several runs at once only with undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
