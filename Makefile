CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
BUILD := build
TOOLS := $(filter-out common,$(notdir $(wildcard tools/*)))
COMMON := $(wildcard tools/common/*.cpp)
UNITS := $(patsubst tests/unit/%_test.cpp,%,$(wildcard tests/unit/*_test.cpp))

tool_sources = $(wildcard tools/$(1)/*.cpp)
tool_library = $(filter-out tools/$(1)/main.cpp,$(call tool_sources,$(1)))

.PHONY: all tools unit test lane clean
all: tools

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

test: unit
	signoff run signoff/tayra.toml
	@echo "== signoff/pending"
	@cat signoff/pending

lane: tools
	signoff sim signoff/tayra.toml lane --corner tt

clean:
	rm -rf $(BUILD)
