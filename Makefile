LOGIC_SOURCES := $(sort $(wildcard logic/*.sv))
LOGIC_BUILD := build/logic

.PHONY: all logic layout test whole flow signoff slow-ramp-mismatch joined-rail clean

all: logic layout

logic: $(LOGIC_BUILD)/arrow_taper_logic.vvp $(LOGIC_BUILD)/gain_rom.spice

$(LOGIC_BUILD)/arrow_taper_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s arrow_taper_logic -o $@ $(LOGIC_SOURCES)

$(LOGIC_BUILD)/gain_rom.spice: $(LOGIC_SOURCES) tools/print_rom.py tools/print_rom_tb.sv
	python3 tools/print_rom.py --build $(LOGIC_BUILD)

# klayout.db runs in the kit's python when PYTHON_EXE names it
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/rf_core.gds

build/layout/rf_core.gds: layout/rf_core.py
	$(LAYOUT_PYTHON) layout/rf_core.py

test: logic
	python3 -m pytest -q tests

whole: logic
	signoff sim signoff/arrow_taper.toml whole --corner tt

flow:
	python3 flow/run_flow.py

# the slow-ramp calibration over eight mismatch samples at tt and fast_cold, too long for CI
# a missed row at tt must not stop the fast_cold run, so both lines ignore the exit status
slow-ramp-mismatch: logic layout
	-signoff sim signoff/arrow_taper.toml slow_ramp --corner tt --samples 8 --out build/signoff/slow_ramp_mismatch_tt
	-signoff sim signoff/arrow_taper.toml slow_ramp --corner fast_cold --samples 8 --out build/signoff/slow_ramp_mismatch_fast_cold

signoff: logic
	signoff run signoff/arrow_taper.toml

# sparam and cm_stability with each vcc pin on its bond wire and the pins joined by the on-chip
# rail (vcc_rail = 1), at the four corners, too long for CI
joined-rail: logic layout
	signoff sim signoff/arrow_taper.toml sparam cm_stability --corner tt,slow_cold,slow_hot,fast_cold --samples 0 --at vcc_rail=1 -j 2 --out build/signoff/joined_rail

clean:
	rm -rf $(LOGIC_BUILD)
