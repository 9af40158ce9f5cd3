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

SIM        := signoff sim $(CONFIG)
SEEDS      ?= 40
JOBS       ?= 4

.PHONY: typ calib corners mismatch diag-window check test layout layout-png model datasheet clean

# ---- what a user types
typ: netlist cosim            ## link at tt, 0.4 and 1.2 V peak, 10% depth: chip errors, delay, current
	$(SIM) link --corner tt --at vpk=0.4,1.2 --out build/signoff/typ

calib: netlist cosim          ## start-up calibration with the FSM, tt
	$(SIM) calib --corner tt --out build/signoff/calib

corners: netlist cosim        ## link, calib and trim (nominal seed) at tt, slow and fast
	$(SIM) link calib trim --corner tt,slow,fast --samples 0 --out build/signoff/corners

CROSS_CONFIG := corners/crossings.toml
CROSSINGS    := ss_cold_3v6,ff_hot_2v7,ss_cold_fastpass,ff_hot_slowpass,sf_cold,sf_hot,fs_cold,fs_hot
.PHONY: crossings
crossings: netlist cosim      ## each block's bench once at the eight crossings (R16), nominal seed, outside CI
	signoff sim $(CROSS_CONFIG) peakdet lpf comparator_step shifters calib trim --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/signoff/crossings

mismatch: netlist cosim       ## trim over SEEDS seeds a corner; link at 0.4 V, 16 seeds at slow and fast (R14)
	$(SIM) trim --samples $(SEEDS) -j $(JOBS) --out build/signoff/mismatch
	signoff sim corners/mismatch.toml link --samples 16 -j $(JOBS) --out build/signoff/mismatch-link

# the comparator's switched cross fingers shifted (patched copy of its netlist, never the product)
# so that the trim bench reads the widest seed's trips, then the link at ff, 125 C, 2.7 V, wcs;
# the shifts were found on the first circuit's schematic and are tuned again for each comparator
SHIFT10    ?= 0.01275
SHIFT20    ?= 0.02405
diag-window: netlist cosim layout
	@mkdir -p build/diag
	$(PYTHON) scripts/force_window.py build/extracted/comparator.spice build/diag/comparator.spice \
	    --shift h10:tn:$(SHIFT10) --shift h20:tp:$(SHIFT20)
	signoff sim corners/diag_window.toml trim link --corner ff_hot_lowv_wcs -j 2 --out build/signoff/diag-window

test:                         ## measurement scripts' known-answer tests
	$(PYTHON) -m pytest -q tests

check: netlist cosim layout test ## the README's test command: build, pytest, sign-off of every configuration
	@set -eo pipefail; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ---- core layout: Magic Tcl scripts draw build/layout/*.mag; signoff extracts and matches each
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := trimdac comparator

layout: netlist $(DRAWN:%=build/layout/%.mag)
	@set -e; for c in $(DRAWN); do signoff extract signoff/$$c.toml $$c; done

layout-png: layout           ## doc/CELL_layout.png of each drawn cell
	$(PYTHON) scripts/layout_png.py $(DRAWN)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@grep -q '^$*: ' build/layout/$*.log || { tail -n 5 build/layout/$*.log; exit 1; }

# ---- the real-number model: each corner's block runs give its parameters (bench model_params),
# then long bit-error records on the model at 0.4 and 1.2 V peak
MODEL_RUNS := build/signoff/model
model: netlist cosim layout   ## BER against depth on the model at tt, slow, fast: build/model/ber.csv, doc/model_ber.png
	MODEL_BENCH_JOBS=$(JOBS) $(SIM) model_params --corner tt,slow,fast -j 1 --out $(MODEL_RUNS)
	$(PYTHON) scripts/model_ber.py $(MODEL_RUNS) --out build/model/ber.csv --jobs $(JOBS)
	$(PYTHON) scripts/plot_model_ber.py build/model/ber.csv --out doc/model_ber.png \
	    --run "make model (model_params at tt, slow, fast), $$(date -u +%F)"

# ---- parts not built yet: each names its pending row
datasheet:
	@echo "make datasheet: not built yet (pending row 'datasheet' in signoff/pending)"; exit 1

clean:
	rm -rf build
