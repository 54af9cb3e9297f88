# VCO macro build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all tank bank tables rtl generated test main signoff times clean

all: generated tables rtl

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

test:
	$(PYTHON) -m pytest -q tests

# whole circuit on transistors at typical
main: all
	$(SIGNOFF) sim signoff/vco.toml top --corner tt

signoff: all
	$(SIGNOFF) run signoff/vco.toml

# run time of each bench in the last sign-off run
times:
	$(PYTHON) tools/bench_times.py $(BUILD)/signoff/vco/spec

clean:
	rm -rf $(BUILD)
