# VCO macro build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
comma := ,

.PHONY: all tank bank tables rtl model generated layout layout-png kitrules test main signoff times wiring crossings kick-settle modes sweep logic flow datasheet clean

all: generated tables rtl model layout

# generated netlists, checked against the committed copies
tank: spice/tank_inductor.spice
spice/tank_inductor.spice: tank/inductor.toml tools/tank.py
	$(PYTHON) tools/tank.py spice tank/inductor.toml -o $@

bank: spice/vco_bank.spice
spice/vco_bank.spice: tools/gen_bank.py
	$(PYTHON) tools/gen_bank.py $@

generated:
	@mkdir -p $(BUILD)/generated
	$(PYTHON) tools/tank.py spice tank/inductor.toml -o $(BUILD)/generated/tank_inductor.spice
	$(PYTHON) tools/gen_bank.py $(BUILD)/generated/vco_bank.spice
	@for file in tank_inductor.spice vco_bank.spice; do \
	  cmp -s spice/$$file $(BUILD)/generated/$$file || { echo "spice/$$file differs from its generator's output"; exit 1; }; \
	done
	@echo "generated netlists match their generators"

# gm/ID and delay tables
tables:
	$(PYTHON) tools/mos_table.py
	$(PYTHON) tools/delay_table.py

# counter RTL for the counting run
rtl: $(BUILD)/rtl/vco_counter.vvp
$(BUILD)/rtl/vco_counter.vvp: rtl/vco_counter.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s vco_counter -o $@ $<

# Verilog-A model for ngspice
model: $(BUILD)/model/vco.osdi
$(BUILD)/model/vco.osdi: model/vco.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

# every block's layout from the kit's PCells, and their pictures for the documents
BLOCKS := vco_core vco_buffer vco_detector vco_prescaler
DRAWN := vco_core vco_buffer vco_load vco_detector vco_prescaler
layout:
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

layout-png: layout
	$(PYTHON) layout/plot_layout.py $(BLOCKS)

# the kit's LU.b tie distance and wide-line spacing, measured on every drawn cell
kitrules: layout
	@for cell in $(DRAWN); do $(PYTHON) tools/kit_rules.py $(BUILD)/layout/$$cell.gds || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# whole circuit on transistors at typical
main: all
	$(SIGNOFF) sim signoff/vco.toml top --corner tt

signoff: all
	$(SIGNOFF) run signoff/vco.toml

# every drawn block extracted with capacitance only against with wiring resistance too, outside CI:
# disabled tank's impedance and swing at both band ends, the loss by net, the detector's slope
# and the buffer's output swing at 2.7 GHz
WIRING_CORNERS := tt,slow,fast
WIRING_JOBS ?= 6
wiring: all
	@mkdir -p $(BUILD)/wiring
	@for netlist in capacitive resistive; do \
	  $(SIGNOFF) sim wiring/$$netlist.toml tank swing detector --corner $(WIRING_CORNERS) -j $(WIRING_JOBS) \
	    --out $(BUILD)/wiring/$$netlist > $(BUILD)/wiring/$$netlist.log 2>&1 || { cat $(BUILD)/wiring/$$netlist.log; exit 1; }; \
	  $(SIGNOFF) sim wiring/$$netlist.toml prescaler --at fin=2.7e9 --corner $(WIRING_CORNERS) -j $(WIRING_JOBS) \
	    --out $(BUILD)/wiring/$$netlist/buffer > $(BUILD)/wiring/$$netlist.buffer.log 2>&1 || { cat $(BUILD)/wiring/$$netlist.buffer.log; exit 1; }; \
	done
	@for corner in $(subst $(comma), ,$(WIRING_CORNERS)); do for end in high low; do \
	  $(PYTHON) tools/wiring.py loss $(BUILD)/wiring/resistive/spec/tank/$$corner tank_$$end.raw --top 8 || exit 1; \
	done; done > $(BUILD)/wiring/loss.log; status=$$?; cat $(BUILD)/wiring/loss.log; exit $$status
	@$(PYTHON) tools/wiring.py compare $(BUILD)/wiring/capacitive/spec $(BUILD)/wiring/resistive/spec \
	  --corner $(WIRING_CORNERS) > $(BUILD)/wiring/compare.log; status=$$?; cat $(BUILD)/wiring/compare.log; exit $$status
	@$(PYTHON) tools/wiring.py periphery $(BUILD)/wiring/capacitive $(BUILD)/wiring/resistive \
	  --corner $(WIRING_CORNERS) > $(BUILD)/wiring/periphery.log; status=$$?; cat $(BUILD)/wiring/periphery.log; exit $$status

# shortest bench of each block at the four crossings, every block drawn, outside CI
CROSSINGS := ff_low_hot_bcs,ss_low_hot_wcs,ss_low_cold_bcs,ff_high_hot_wcs
CROSSINGS_JOBS ?= 8
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml band swing startup buffer detector prescaler top settle pnoise \
	  --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log

# code 0 at VTUNE 0 for 300 ns at slow, against the band run's window
kick-settle: all
	$(SIGNOFF) sim crossings/crossings.toml kick_settle --corner slow --out $(BUILD)/kick_settle | tee $(BUILD)/kick_settle.log

# counter testbenches in Icarus, and its place and route at slow and fast
logic: rtl
	$(PYTHON) tools/logic_bench.py

flow:
	bash flow/run_flow.sh

# every low-current figure and the whole circuit's current in test mode at every corner, outside CI;
# each step runs even when one before it failed, and the target fails at the end
MODES_CORNERS := tt,slow,fast
MODES_JOBS ?= 8
modes: all
	@mkdir -p $(BUILD)/modes
	@status=0; \
	$(SIGNOFF) sim signoff/vco.toml swing startup pnoise top --at lp=1 --samples 0 --corner $(MODES_CORNERS) \
	  -j $(MODES_JOBS) --out $(BUILD)/modes/low_current > $(BUILD)/modes/low_current.log 2>&1 || status=1; \
	$(SIGNOFF) sim signoff/vco.toml lp --corner $(MODES_CORNERS) -j $(MODES_JOBS) \
	  --out $(BUILD)/modes/edges > $(BUILD)/modes/edges.log 2>&1 || status=1; \
	$(SIGNOFF) sim signoff/vco.toml top --at tm=1 --corner $(MODES_CORNERS) -j $(MODES_JOBS) \
	  --out $(BUILD)/modes/test > $(BUILD)/modes/test.log 2>&1 || status=1; \
	cat $(BUILD)/modes/low_current.log $(BUILD)/modes/edges.log $(BUILD)/modes/test.log; \
	date -u "+make modes ended %Y-%m-%d %H:%M UTC" | tee $(BUILD)/modes/date.txt; exit $$status

# every code with VTUNE in 50 mV steps on the model cards of the last sign-off run
SWEEP_CARDS ?= $(CURDIR)/$(BUILD)/signoff/vco/spec
sweep: all
	SWEEP_CARDS=$(SWEEP_CARDS) $(SIGNOFF) sim sweep/sweep.toml sweep --corner tt,slow,fast -j 3 --out $(BUILD)/sweep > $(BUILD)/sweep.log 2>&1; \
	  status=$$?; cat $(BUILD)/sweep.log; exit $$status

# datasheet tables and plots from a sign-off run's records, make sweep and make modes; RUN,
# SWEEP_RUN, MODES_RUN and LABEL name the runs in the tables and on the plots
SIGNOFF_RECORDS ?= $(BUILD)/signoff
datasheet:
	@test -n "$(RUN)" -a -n "$(SWEEP_RUN)" -a -n "$(MODES_RUN)" -a -n "$(LABEL)" || { echo "give RUN=..., SWEEP_RUN=..., MODES_RUN=... and LABEL=..., the runs that the datasheet names"; exit 1; }
	$(PYTHON) doc/datasheet.py --signoff $(SIGNOFF_RECORDS) --sweep $(BUILD)/sweep/spec/sweep --modes $(BUILD)/modes \
	  --run "$(RUN)" --sweep-run "$(SWEEP_RUN)" --modes-run "$(MODES_RUN)" --plot-label "$(LABEL)"

# run time of each bench in the last sign-off run
times:
	$(PYTHON) tools/bench_times.py $(BUILD)/signoff/vco/spec

clean:
	rm -rf $(BUILD)
