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

# ---- calibration FSM: self-checking bench and reset test in Icarus, stock flow
FSM_SV     := rtl/cal_fsm.sv
FSM_OUT    := build/fsm

.PHONY: fsm fsm-bench fsm-reset fsm-flow
fsm: $(FSM_OUT)/fsm_bench.vvp $(FSM_OUT)/fsm_reset.vvp

$(FSM_OUT)/fsm_bench.vvp: $(FSM_SV) model/trim_loop.sv benches/fsm_bench.sv
	@mkdir -p $(FSM_OUT)
	iverilog -g2012 -Wall -o $@ $^

$(FSM_OUT)/fsm_reset.vvp: $(FSM_SV) benches/fsm_reset.sv
	@mkdir -p $(FSM_OUT)
	iverilog -g2012 -Wall -o $@ $^

fsm-bench: $(FSM_OUT)/fsm_bench.vvp   ## cal_fsm around the comparator and DAC model: failures
	vvp -n $<

fsm-reset: $(FSM_OUT)/fsm_reset.vvp   ## every flop unknown, then reset: unknown outputs
	vvp -n $<

fsm-flow:                             ## stock ORFS flow, slow and fast, 5% derate: violations, slack
	$(PYTHON) scripts/fsm_flow.py

SIM        := signoff sim $(CONFIG)
SEEDS      ?= 40
JOBS       ?= 4

.PHONY: typ calib corners mismatch diag-window check test layout layout-png model datasheet signoff-run clean

# ---- what a user types
typ: netlist cosim layout            ## link at tt, 0.4 and 1.2 V peak, 10% depth: chip errors, delay, current
	$(SIM) link --corner tt --at vpk=0.4,1.2 --out build/signoff/typ

calib: netlist cosim layout          ## start-up calibration with the FSM, tt
	$(SIM) calib --corner tt --out build/signoff/calib

corners: netlist cosim layout        ## link, calib and trim (nominal seed) at tt, slow and fast
	$(SIM) link calib trim --corner tt,slow,fast --samples 0 --out build/signoff/corners

CROSS_CONFIG := corners/crossings.toml
CROSSINGS    := ss_cold_3v6,ff_hot_2v7,ss_cold_fastpass,ff_hot_slowpass,sf_cold,sf_hot,fs_cold,fs_hot
.PHONY: crossings
crossings: netlist cosim layout      ## each block's bench once at the eight crossings (R16), nominal seed, outside CI
	signoff sim $(CROSS_CONFIG) peakdet lpf comparator_step shifters calib trim --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/signoff/crossings

mismatch: netlist cosim layout       ## trim over SEEDS seeds a corner; link at 0.4 V, 16 seeds at slow and fast (R14)
	$(SIM) trim --samples $(SEEDS) -j $(JOBS) --out build/signoff/mismatch
	signoff sim corners/mismatch.toml link --samples 16 -j $(JOBS) --out build/signoff/mismatch-link

# the comparator's switched cross fingers shifted (patched copy of its netlist, never the product)
# so that the trim bench reads the widest seed's trips, then the link at ff, 125 C, 2.7 V, wcs;
# shifts found on the drawn core (trips +6.44 / -8.14 mV); tuned again for each comparator
SHIFT10    ?= 0.01613
SHIFT20    ?= 0.01899
diag-window: netlist cosim layout
	@mkdir -p build/diag
	$(PYTHON) scripts/force_window.py build/extracted/comparator.spice build/diag/comparator.spice \
	    --shift h10:tn:$(SHIFT10) --shift h20:tp:$(SHIFT20)
	signoff sim corners/diag_window.toml trim link --corner ff_hot_lowv_wcs -j 2 --out build/signoff/diag-window

# the carrier's peak rises at 0.1 V/us from 1.2 V on the soa_peakdet bench: the largest peak at
# which every terminal pair of the peak detector stays within 3.6 V, at each corner (outside CI)
.PHONY: soa-sweep
soa-sweep: netlist layout
	@signoff sim $(CONFIG) soa_peakdet --corner tt,slow,fast --at ramp=0.1 -j 2 \
	    --out build/signoff/soa-sweep > build/soa-sweep.log 2>&1; cat build/soa-sweep.log
	@# the sweep runs past 3.6 V on purpose, so the row reads missed; each corner must print its peak
	@test $$(grep -c '^soa_peakdet .*vpk_max_soa_v=' build/soa-sweep.log) -eq 3 || \
	    { echo "soa-sweep: a corner printed no vpk_max_soa_v"; exit 1; }
	@grep -o '^soa_peakdet [a-z]*\|vpk_max_soa_v=[0-9.]*' build/soa-sweep.log | paste - - | \
	    sort -t= -k2 -g | head -n 1 | sed 's/^/largest input peak within 3.6 V (worst corner): /'

test:                         ## measurement scripts' known-answer tests
	$(PYTHON) -m pytest -q tests

# run.txt beside a run's reports names it (command, commit, date, verdict) for the datasheet
RUN_ID = commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes' || true)"; \
	date="$$(date -u '+%Y-%m-%d %H:%M UTC')"
define run_txt
{ echo "command: signoff run $(1)"; echo "commit: $$commit"; echo "date: $$date"; \
	  echo "verdict: $$(grep '^SIGNOFF ' $(2) | tail -n 1)"; } > $(3)/run.txt
endef

check: netlist cosim layout test ## the README's test command: build, pytest, sign-off of every configuration
	@set -eo pipefail; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  $(RUN_ID); log=build/signoff-$$(basename $$c .toml).log; \
	  echo "== signoff run $$c"; signoff run $$c | tee $$log || true; \
	  [ ! -d build/signoff/$$(basename $$c .toml) ] || $(call run_txt,$$c,$$log,build/signoff/$$(basename $$c .toml)); \
	  [ ! -d build/signoff/$$(basename $$c .toml) ] || $(PYTHON) scripts/bench_times.py \
	    build/signoff/$$(basename $$c .toml) $$c || echo "bench times of $$c: no table (above)"; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ---- core layout: Magic Tcl scripts draw build/layout/*.mag; signoff extracts and matches each
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
# every block with a drawing script; make layout draws and extracts each; the macro
# (layout/auburn_demod.tcl) places the five drawn leaves and has a configuration of its own
DRAWN      := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
MACRO      := auburn_demod

# cells with an isolbox: Magic extracts none, so their 'extracted' netlist is Magic's extraction
# with the isolbox sized from the drawn nBuLay (design review R24); ISO_NETS: isosub,nwell,bn
ISOCELLS   := peakdet $(MACRO)
ISO_NETS_peakdet := pk,vdd,vss
ISO_NETS_$(MACRO) := pk,vdd,vss

# cells whose long resistors are joined bar by bar into the sheet's segments for the whole-macro
# benches (scripts/join_bars.py: the lpf's 112 rppd bars into 12 devices of at most ten bars)
JOINED     := lpf

layout: netlist $(DRAWN:%=build/layout/%.mag) build/lef/$(MACRO).lef $(ISOCELLS:%=build/extracted/%_iso.spice)
	@set -e; for c in $(DRAWN); do t=signoff/$$c.toml; [ $$c != $(MACRO) ] || t=signoff/$(MACRO)_macro.toml; \
	  signoff extract $$t $$c; done
	@set -e; for c in $(JOINED); do $(PYTHON) scripts/join_bars.py build/extracted/$$c.spice \
	    build/extracted/$${c}_joined.spice --cell $$c --bars 10; done
	$(PYTHON) scripts/wire_caps.py build/extracted/$(MACRO).spice spice/$(MACRO).spice \
	    build/extracted/$(MACRO)_wires.spice $(WIRE_BLOCKS:%=--block %) --source "$(WIRE_SOURCE)" > /dev/null

# the wiring between the blocks for the whole-macro benches: the macro's extraction less its five
# blocks' own (as the benches take them); `make wires` renews the committed include, and the
# macro's sign-off holds the committed one equal to the one just built ([[rebuilt]])
WIRE_BLOCKS := xpd=build/extracted/peakdet.spice xlpf=build/extracted/lpf_joined.spice \
	xcmp=build/extracted/comparator.spice xdac=build/extracted/trimdac.spice xob=build/extracted/outbuf.spice
WIRE_SOURCE := make layout (signoff extract signoff/$(MACRO)_macro.toml $(MACRO), then this script)
.PHONY: wires
wires: layout                ## spice/auburn_demod_wires.spice from the drawn macro's extraction
	cp build/extracted/$(MACRO)_wires.spice spice/$(MACRO)_wires.spice

build/extracted/%.magic.spice: build/layout/%.mag scripts/magic_extract.tcl
	@mkdir -p build/extracted
	$(MAGIC) scripts/magic_extract.tcl $* > build/extracted/$*.magic.log 2>&1 < /dev/null
	@grep -q '^extracted $*' build/extracted/$*.magic.log || { tail -n 5 build/extracted/$*.magic.log; exit 1; }

build/extracted/peakdet_iso.spice: build/extracted/peakdet.magic.spice build/netlist/peakdet.spice scripts/iso_netlist.py
	$(PYTHON) scripts/iso_netlist.py $< build/layout/peakdet.mag build/netlist/peakdet.spice $@ \
	    --iso $(ISO_NETS_peakdet) --cell peakdet

# the macro: peakdet's nBuLay, Magic's names (the schematic is hierarchical), the lpf's bars
# joined into devices of at most ten bars as in the whole-macro benches
build/extracted/$(MACRO)_iso.spice: build/extracted/$(MACRO).magic.spice spice/$(MACRO).spice scripts/iso_netlist.py
	$(PYTHON) scripts/iso_netlist.py $< build/layout/peakdet.mag spice/$(MACRO).spice $@ \
	    --iso $(ISO_NETS_$(MACRO)) --cell $(MACRO) --names magic --bars 10

layout-png: layout           ## doc/CELL_layout.png of each drawn cell
	$(PYTHON) scripts/layout_png.py $(DRAWN)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@grep -q '^$*: ' build/layout/$*.log || { tail -n 5 build/layout/$*.log; exit 1; }

# the macro after its leaves; its drawing script writes the LEF abstract (Magic's lef write)
build/layout/$(MACRO).mag: $(LEAVES:%=build/layout/%.mag)
build/lef/$(MACRO).lef: build/layout/$(MACRO).mag
	@test -s $@ || { echo "$@ not written by layout/$(MACRO).tcl"; exit 1; }

# ---- the real-number model: each corner's block runs give its parameters (bench model_params),
# then long bit-error records on the model at 0.4 and 1.2 V peak
MODEL_RUNS := build/signoff/model
model: netlist cosim layout   ## BER against depth on the model at tt, slow, fast: build/model/ber.csv, doc/model_ber.png
	MODEL_BENCH_JOBS=$(JOBS) $(SIM) model_params --corner tt,slow,fast -j 1 --out $(MODEL_RUNS)
	$(PYTHON) scripts/model_ber.py $(MODEL_RUNS) --out build/model/ber.csv --jobs $(JOBS)
	$(PYTHON) scripts/plot_model_ber.py build/model/ber.csv --out doc/model_ber.png \
	    --run "make model (model_params at tt, slow, fast), $$(date -u +%F)"

# ---- parts not built yet: each names its pending row
# ---- datasheet: doc/datasheet.md and doc/datasheet_*.png from one whole sign-off run. Without
# that run's values and run.txt it makes the run first: `signoff run` of the whole configuration
# takes about 25 min on 8 cores (build/signoff/auburn_demod; SIGNOFF_JOBS=N limits its cores).
# The model's curve needs `make model`.
SHEET_RUN  := build/signoff/auburn_demod
SIGNOFF_JOBS ?=
SHEET_CMD  := $(CONFIG)$(if $(SIGNOFF_JOBS), -j $(SIGNOFF_JOBS))
datasheet:
	@if [ ! -s $(SHEET_RUN)/spec/values.csv ] || [ ! -s $(SHEET_RUN)/run.txt ]; then \
	  $(MAKE) signoff-run || echo "datasheet: the sign-off run did not pass; its sheet says so"; fi
	@[ -s build/model/ber.csv ] || $(MAKE) model
	$(PYTHON) scripts/datasheet.py $(SHEET_RUN)

signoff-run: netlist cosim layout ## the whole sign-off of auburn_demod, named by its run.txt
	@set -o pipefail; $(RUN_ID); log=build/signoff-auburn_demod.log; \
	signoff run $(SHEET_CMD) | tee $$log; status=$$?; \
	if [ -d $(SHEET_RUN) ]; then $(call run_txt,$(SHEET_CMD),$$log,$(SHEET_RUN)); fi; exit $$status

clean:
	rm -rf build
