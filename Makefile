# auburn-demod: build, simulate and sign off.
# Generated netlists, cosim objects and simulation runs go to build/ (never committed).

SHELL      := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/auburn_demod.toml
LEAVES     := peakdet lpf comparator trimdac outbuf
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
RTL        := rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv

.PHONY: all netlist cosim

all: netlist cosim

# ---- leaf cells: xschem schematics -> SPICE subcircuits (ports in the schematic's pin order)
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath build/netlist) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ---- calibration FSM for ngspice's d_cosim (Icarus, ivlng)
cosim: build/cosim/cal_fsm.vvp

build/cosim/cal_fsm.vvp: $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $(RTL)
