# Humlad build

PDK_ROOT ?= /opt/pdk
# The kit's xschemrc and magicrc read PDK; a shell set up for another kit must not leak in.
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := humlad_buf_n humlad_buf_p humlad_bias humlad_ladder humlad_divider humlad_mux2 humlad_lvlshift humlad_tgate
NETLISTS := $(CELLS:%=build/%.spice)
LOGIC := build/humlad_ctrl.vvp
JOBS ?= 8
PLOTS ?= doc

.PHONY: all netlists logic layout pex layout-plots test unit signoff crossings string-sweep taps-nodesets settle-tt plot flow datasheet-plots area clean codes codes-model

all: netlists logic

netlists: $(NETLISTS)

logic: $(LOGIC)

# Compile the control register for d_cosim
build/humlad_ctrl.vvp: rtl/humlad_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# Run the measurement tests, then the sign-off
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

signoff: all layout pex
	signoff run signoff/humlad.toml; first=$$?; \
	signoff run signoff/humlad_drawn.toml; second=$$?; \
	exit $$((first > second ? first : second))

# Netlist one leaf cell
# The cell is netlisted below a one-instance wrapper, because only a hierarchical
# netlist carries the symbol's parameters on the .subckt line.
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap_$*.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N wrap_$*.spice build/xschem/wrap_$*.sch
	awk 'BEGIN{IGNORECASE=1} /^\.subckt /{keep=1} keep{print} /^\.ends/{keep=0}' build/xschem/wrap_$*.spice > $@.tmp
	@grep -qi '^\.subckt $* ' $@.tmp || { echo "no .subckt $* in the netlist"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Run the corner crossings, outside CI
crossings: all layout pex
	signoff run signoff/humlad_crossings.toml --only spec -j $(JOBS)

# Write the taps bench's nodesets from its settled state at ss_cold, after a circuit change
taps-nodesets: all layout pex
	rm -rf build/nodesets
	signoff sim signoff/humlad.toml taps --corner ss_cold --samples 0 --at fast=0,1 -j 2 --out build/nodesets
	python3 tools/taps_nodesets.py build/nodesets/spec/taps/ss_cold_fast_0.0/settled.ic \
	  build/nodesets/spec/taps/ss_cold_fast_1.0/settled.ic bench/taps_nodesets.spice

# Draw a laid-out cell from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := humlad_buf_n humlad_buf_p humlad_bias

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Draw the bias cell, then add the EXTBlock that Magic leaves off its rppd
build/layout/humlad_bias.gds: layout/humlad_bias.tcl layout/humlad_bias_extblock.py
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/humlad_bias.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	klayout -b -r layout/humlad_bias_extblock.py -rd gds=$@

# Extract a drawn cell, with its fingers merged for simulation
pex: $(LAYOUTS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds build/%.spice tools/merge_fingers.py
	@mkdir -p build/pex
	signoff extract signoff/humlad_drawn.toml $* -D merged_buf_n="" -D merged_buf_p="" -D merged_bias=""
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

# Plot the drawn cells into doc/
layout-plots: layout
	for cell in $(LAYOUTS); do \
	  PDK_ROOT=$(PDK_ROOT) klayout -b -r tools/plot_layout.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# Install the plot's packages, pinned, into the project's own environment
PLOT_PYTHON := build/plotenv/bin/python
# Debian's python3 leaves out venv's pip bootstrap, which python3-venv brings
$(PLOT_PYTHON): tools/requirements-plot.txt
	python3 -c 'import ensurepip' 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet --disable-pip-version-check -r tools/requirements-plot.txt

# Run the settle bench at the typical corner and plot the fast-range row steps
settle-tt: all layout pex $(PLOT_PYTHON)
	signoff sim signoff/humlad.toml settle --corner tt
	$(PLOT_PYTHON) tools/plot_settle.py build/signoff/humlad.sim.settle/spec/settle/tt_fast_1/settle.txt build/settle_tt.png

# Plot a settle waveform that a sign-off run has left
plot: $(PLOT_PYTHON)
	$(PLOT_PYTHON) tools/plot_settle.py $(SETTLE) build/settle_tt.png

# Run the control register through the OpenROAD flow and print its figures
flow:
	flow/run.sh && python3 bench/flow_post.py

# Draw the datasheet's curves from the last sign-off run into PLOTS
datasheet-plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) tools/plot_datasheet.py build/signoff/humlad/spec $(PLOTS)

# Measure the drawn cells and estimate the rest from their device areas
area: all layout
	python3 tools/area_estimate.py

# Run the settle and iq benches against the string's unit resistance, outside CI
SWEEP_UNITS ?= 54 58 62 70 80

string-sweep: all layout pex $(PLOT_PYTHON)
	python3 tools/string_sweep.py build/string_sweep $(SWEEP_UNITS) -j $(JOBS)
	$(PLOT_PYTHON) tools/plot_string_sweep.py build/string_sweep/sweep.csv $(PLOTS)/datasheet_string.png

clean:
	rm -rf build

# Settle every code on transistors from 0.3 V and from 2.7 V, both ranges, at tt and ss_hot,
# then the same rows on the model with its block parameters at each corner, outside CI
CODES_OUT ?= build/codes

codes: all layout pex $(PLOT_PYTHON)
	rm -rf $(CODES_OUT)
	signoff sim signoff/humlad_codes.toml codes --corner tt,ss_hot --at fast=0,1 --at start=0,63 --at part=0,1 -j $(JOBS) --out $(CODES_OUT)/sim
	python3 tools/codes_table.py $(CODES_OUT)/sim/spec/codes $(CODES_OUT)/model -j $(JOBS) --rst doc/codes_table.rst
	$(PLOT_PYTHON) tools/plot_codes.py $(CODES_OUT)/model/codes.csv $(PLOTS)/datasheet_codes.png

# Run the model on a codes sweep already made, after a change of the model alone
codes-model: $(PLOT_PYTHON)
	rm -rf $(CODES_OUT)/model
	python3 tools/codes_table.py $(CODES_OUT)/sim/spec/codes $(CODES_OUT)/model -j $(JOBS) --rst doc/codes_table.rst
	$(PLOT_PYTHON) tools/plot_codes.py $(CODES_OUT)/model/codes.csv $(PLOTS)/datasheet_codes.png
