CELLS := fvf_buffer bias trim_dac ota ref_switch comparator dff clockgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: all netlists rtl layout channel model trim crossings test unit clean pictures plots linearity linearity-fault

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and starts several runs at once only with undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Always redrawn, since it takes seconds and a planted fault may patch the script in a copied tree
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@rm -rf build/layout
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fvf_buffer.tcl > build/layout/magic.log 2>&1
	@test -s build/layout/fvf_buffer.gds || { tail -20 build/layout/magic.log; echo "no build/layout/fvf_buffer.gds"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trim_dac.tcl > build/layout/trim_dac.log 2>&1
	@test -s build/layout/trim_dac.gds || { tail -20 build/layout/trim_dac.log; echo "no build/layout/trim_dac.gds"; exit 1; }

# PICTURES
pictures: doc/fvf_buffer_schematic.png doc/fvf_buffer_layout.png doc/trim_dac_layout.png

doc/%_layout.png: layout/picture.py layout
	klayout -zz -rd gds=build/layout/$*.gds -rd png=$@ -rd width=1200 -r layout/picture.py

doc/%_schematic.png: xschem/%.sch
	@mkdir -p build/doc $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
		--command 'xschem zoom_full; xschem print svg $(CURDIR)/build/doc/$*.svg 2800 1100; xschem exit closewindow force' $<
	rsvg-convert -w 1500 -b white build/doc/$*.svg -o $@

rtl: build/rtl/sugrel_counter.vvp build/model/model_sweep.vvp

build/rtl/sugrel_counter.vvp: rtl/sugrel_counter_cosim.sv rtl/sugrel_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the real-number model with its sweep bench, on the counter's RTL
build/model/model_sweep.vvp: model/model_sweep.sv model/sugrel_model.sv rtl/sugrel_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# DATASHEET PLOTS
# From the folder of a whole signoff run, or from others given as PLOT_RUNS. No row runs the noise
# bench, so it runs here first, into its own folder because signoff sim empties the folder it writes.
PLOT_RUNS ?= build/signoff/sugrel

plots:
	signoff sim signoff/sugrel.toml noise --corner tt,ss_cold,ff_hot -j 3 --out build/plots/noise
	python3 scripts/datasheet_plots.py $(PLOT_RUNS) build/plots/noise doc
	python3 scripts/datasheet_plots.py --linearity doc/linearity.csv doc/linearity_fault.csv doc

# CHANNEL AND TRIM
channel: all
	signoff sim signoff/sugrel.toml channel --corner tt

model: all
	signoff sim signoff/sugrel.toml model --corner tt

trim: $(CORNERS:%=trim-%)
	python3 scripts/collect_trim.py build/trim doc/trim_codes.csv $(CORNERS)

# each corner in its own folder, because signoff sim empties the folder it writes
trim-%: all
	signoff sim signoff/sugrel.toml channel --corner $* --samples 0 --out build/trim/$*

# LINEARITY
# Outside CI: five 1024-clock windows on transistors at tt beside the model, on the design and on a copy
# under the planted steering slip, each into its own folder
LINEARITY_FAULT := tests/faults/bitb_from_comparator.patch
REVISION = $(shell git rev-parse --short HEAD)

linearity: all
	LINEARITY_RUN="design at commit $(REVISION)" signoff sim signoff/sugrel.toml linearity --corner tt --samples 0 \
		--out build/linearity/design
	cp build/linearity/design/spec/linearity/tt/linearity.csv doc/linearity.csv

# the copy builds its own tree, so this target needs nothing built here and may run beside make linearity
linearity-fault:
	rm -rf build/linearity/copy
	mkdir -p build/linearity/copy
	rsync -a --exclude /build --exclude /.git ./ build/linearity/copy/
	cd build/linearity/copy && patch -p1 < $(CURDIR)/$(LINEARITY_FAULT) && $(MAKE) all && \
		LINEARITY_RUN="commit $(REVISION) under $(LINEARITY_FAULT)" signoff sim signoff/sugrel.toml linearity \
		--corner tt --samples 0 --out $(CURDIR)/build/linearity/fault
	cp build/linearity/fault/spec/linearity/tt/linearity.csv doc/linearity_fault.csv

# CROSSINGS
# Outside CI: each block's shortest bench at the corners of crossings/sugrel_crossings.toml
crossings: all
	python3 scripts/crossings.py

# COUNTER
# The Icarus benches, each in its own folder under build/, and the stock OpenROAD flow on three
# cores with timing at the slow and fast corners
.PHONY: counter flow

counter:
	python3 scripts/counter_sim.py counter_bench
	python3 scripts/counter_sim.py counter_reset

flow:
	bash flow/counter.sh build/flow

# TESTS
unit:
	python3 -m unittest discover -s tests

# Every configuration and the project's own tests at once, each printed whole when it ends: the drawn
# blocks' own runs take a core or two while the channel's configuration extracts its layouts
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

test: all
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(SIGNOFF_RUNS) unit) $(SIGNOFF_RUNS) unit

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build
