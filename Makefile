PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

COSIM_DIR := build/cosim
COSIM_TARGETS := 64 1024
COSIM_SOURCES := rtl/trim_controller_cosim.sv rtl/trim_controller.sv

LAYOUT_DIR := build/layout
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all deps signoff test cosim model flow yield datasheet sim layout layout-plot clean

all: signoff

# PYTHON PACKAGES
# What the project imports.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# SIGN-OFF
signoff: deps cosim model layout
	mkdir -p build/signoff
	git describe --always --dirty > build/signoff/commit
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# One bench at one corner while designing: make sim BENCH=spiking CORNER=tt
sim: cosim model layout
	$(SIGNOFF) sim signoff/keenspike.toml $(BENCH) --corner $(CORNER)

# TESTS
test: deps cosim model
	$(PYTHON) -m pytest -q tests

# CO-SIMULATION
cosim: $(foreach target,$(COSIM_TARGETS),$(COSIM_DIR)/trim_controller_$(target).vvp)

$(COSIM_DIR)/trim_controller_%.vvp: $(COSIM_SOURCES)
	mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -s trim_controller_cosim -P trim_controller_cosim.TARGET=$* -o $@ $(COSIM_SOURCES)

# PIXEL MODEL
MODEL_DIR := build/model

model: $(MODEL_DIR)/pixel.osdi

$(MODEL_DIR)/pixel.osdi: model/pixel.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

# OPENROAD FLOW
FLOW_DIR := build/flow

flow:
	flow/run.sh $(FLOW_DIR)

# TRIM YIELD
# The controller against the pixel model, over draws from the trim bench's mismatch samples.
yield: cosim model layout
	$(PYTHON) -m keenspike.trim_yield

# DATASHEET
# From the last whole sign-off (make signoff) and the yield records.
datasheet: model
	$(PYTHON) -m keenspike.datasheet

# LAYOUT
layout: $(LAYOUT_DIR)/pixel.gds

# The kit's PCell library writes its preprocessed code under a fixed name in
# TMPDIR, so each build gets a TMPDIR of its own: two layouts built at once read
# each other's half-written file.
$(LAYOUT_DIR)/pixel.gds: layout/pixel.py $(wildcard circuits/*.spice)
	mkdir -p $(LAYOUT_DIR)/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR))/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/pixel.py -rd output=$@

layout-plot: $(LAYOUT_DIR)/pixel.gds
	mkdir -p $(LAYOUT_DIR)/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR))/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py -rd source=$< -rd output=doc/pixel_layout.png

clean:
	rm -rf build
