# Humlad build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := humlad_buf_n humlad_buf_p humlad_bias humlad_ladder humlad_divider humlad_mux2 humlad_lvlshift
NETLISTS := $(CELLS:%=build/%.spice)
LOGIC := build/humlad_ctrl.vvp

.PHONY: all netlists logic test unit signoff settle-tt plot clean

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

signoff: all
	signoff run signoff/humlad.toml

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

# Install the plot's packages, pinned, into the project's own environment
PLOT_PYTHON := build/plotenv/bin/python
$(PLOT_PYTHON): tools/requirements-plot.txt
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet --disable-pip-version-check -r tools/requirements-plot.txt

# Run the settle bench at the typical corner and plot the fast-range row steps
settle-tt: all $(PLOT_PYTHON)
	signoff sim signoff/humlad.toml settle --corner tt
	$(PLOT_PYTHON) tools/plot_settle.py build/signoff/humlad.sim.settle/spec/settle/tt_fast_1/settle.txt build/settle_tt.png

# Plot a settle waveform that a sign-off run has left
plot: $(PLOT_PYTHON)
	$(PLOT_PYTHON) tools/plot_settle.py $(SETTLE) build/settle_tt.png

clean:
	rm -rf build
