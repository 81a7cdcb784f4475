CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
BUILD := build
TOOLS := $(filter-out common,$(notdir $(wildcard tools/*)))
COMMON := $(wildcard tools/common/*.cpp)
UNITS := $(patsubst tests/unit/%_test.cpp,%,$(wildcard tests/unit/*_test.cpp))

# Debian's python3-matplotlib serves /usr/bin/python3 alone, and the python3 first on PATH may be another
PLOT_PYTHON := /usr/bin/python3
PLOT_PACKAGE := python3-matplotlib

tool_sources = $(wildcard tools/$(1)/*.cpp)
tool_library = $(filter-out tools/$(1)/main.cpp,$(call tool_sources,$(1)))

.PHONY: all tools unit test lane channel plots crossed bias clean layout layout_plot
all: tools model

include model/model.mk tb/logic.mk

tools: $(addprefix $(BUILD)/bin/,$(TOOLS))

define tool_rule
$(BUILD)/bin/$(1): $(call tool_sources,$(1)) $(COMMON) $(wildcard tools/$(1)/*.hpp tools/common/*.hpp)
	@mkdir -p $$(@D)
	$$(CXX) $$(CXXFLAGS) -o $$@ $(call tool_sources,$(1)) $(COMMON)
endef
$(foreach tool,$(TOOLS),$(eval $(call tool_rule,$(tool))))

define unit_rule
$(BUILD)/test/$(1): tests/unit/$(1)_test.cpp tests/unit/check.hpp $(call tool_library,$(1)) $(COMMON) $(wildcard tools/$(1)/*.hpp tools/common/*.hpp)
	@mkdir -p $$(@D)
	$$(CXX) $$(CXXFLAGS) -o $$@ tests/unit/$(1)_test.cpp $(call tool_library,$(1)) $(COMMON)
endef
$(foreach unit,$(UNITS),$(eval $(call unit_rule,$(unit))))

unit: tools $(addprefix $(BUILD)/test/,$(UNITS))
	@status=0; for unit in $(UNITS); do echo "== $$unit"; $(BUILD)/test/$$unit || status=1; done; exit $$status

test: unit model-test model-program-test layout
	signoff run -j 3 signoff/rx_frontend.toml
	signoff run -j 3 signoff/tayra.toml
	@echo "== signoff/pending"
	@cat signoff/pending

# signoff keeps a command bench's output in its command.log and shows nothing until the bench
# ends, so the log's progress lines are followed while the lane runs, without its figures
LANE_LOG := $(BUILD)/signoff/tayra.sim.lane/spec/lane/tt/command.log

lane: tools model layout
	@rm -f $(LANE_LOG)
	@echo "signoff sim signoff/tayra.toml lane --corner tt"
	@signoff sim signoff/tayra.toml lane --corner tt & sim=$$!; \
	trap 'kill $$sim 2>/dev/null' INT TERM; \
	tail -n +1 -F --pid=$$sim $(LANE_LOG) 2>/dev/null | grep --line-buffered -v '^[A-Za-z_][A-Za-z0-9_]* = '; \
	wait $$sim

# the drawn receivers, from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/gds/rx_frontend.gds $(BUILD)/gds/rx_strobe.gds

$(BUILD)/gds/%.gds: layout/%.tcl layout/receiver.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl > $(BUILD)/gds/$*.log 2>&1 || \
		{ tail -20 $(BUILD)/gds/$*.log >&2; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/gds/$*.log >&2; echo "layout: magic wrote no $@" >&2; exit 1; }

# PYTHON_EXE names the machine's python with the klayout module
layout_plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "layout_plot: set PYTHON_EXE to a python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $(BUILD)/gds/rx_frontend.gds doc/plots/layout.png 420

channel: $(BUILD)/bin/changen
	$(BUILD)/bin/changen --output channel/chan_pkg.spice

# AC file of the channel bench, from signoff sim signoff/tayra.toml channel --corner tt
CHANNEL_RUN ?= $(BUILD)/signoff/tayra.sim.channel/spec/channel/tt

plots: plot-python leg_plot eye_plot
	$(PLOT_PYTHON) doc/plots/channel_plot.py $(CHANNEL_RUN) doc/plots/channel.png

# installs the package as root, and otherwise stops with its name
.PHONY: plot-python
plot-python:
	@$(PLOT_PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || [ "$$(id -u)" != 0 ] || { \
		echo "installing $(PLOT_PACKAGE) for $(PLOT_PYTHON)"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(PLOT_PACKAGE) >/dev/null; }
	@$(PLOT_PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || \
		{ echo "plots: $(PLOT_PYTHON) cannot import matplotlib; install the apt package $(PLOT_PACKAGE)" >&2; exit 1; }

# far-pad eye of the last lane run at tt (make lane, or a sign-off run's lane folder)
LANE_RUN ?= $(BUILD)/signoff/tayra.sim.lane/spec/lane/tt

.PHONY: eye_plot
eye_plot: plot-python
	$(PLOT_PYTHON) doc/plots/eye_plot.py $(LANE_RUN) tt doc/plots/eye_tt.png

# leg tables at tt, ss and ff; every signoff sim empties its run folder, so each table is copied out first
LEG_CONFIG ?= benches/blocks.toml
LEG_RUNS = $(BUILD)/signoff/$(basename $(notdir $(LEG_CONFIG))).sim.leg_table/spec/leg_table

.PHONY: leg_plot
leg_plot: plot-python tools
	@for corner in tt ss ff; do \
		signoff sim $(LEG_CONFIG) leg_table --corner $$corner || exit 1; \
		mkdir -p $(BUILD)/plots/leg_table/$$corner; \
		cp $(LEG_RUNS)/$$corner/leg_table.dat $(BUILD)/plots/leg_table/$$corner/ || exit 1; \
	done
	$(PLOT_PYTHON) doc/plots/leg_plot.py $(BUILD)/plots/leg_table doc/plots/leg_table.png

# resolve and threshold at 0.8 and 1.2 times the receiver bias at ss and ff, outside CI
bias: tools
	bash benches/bias.sh

# block testbenches at the crossed corners, outside CI; figures in build/crossed/figures.csv
crossed: tools
	bash benches/crossed.sh

clean:
	rm -rf $(BUILD)

