# Subris flow for the reference target. `make` is the main job, `make check` the test command.

TARGET ?= targets/reference.toml
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SUBRIS := $(PYTHON) -m subris.cli --build $(BUILD)
SIGNOFF_CONFIG := signoff/filtering_tia.toml
CELL := fb_ota
GUARD_CELLS := fb_ota ff_opamp ota_reference

# each stage prints its wall time
STAGE = @start=$$(date +%s); echo "== stage $(1)"; $(2) && echo "== stage $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all check env tables solve size netlist check-op layout rules test signoff pending clean

all: layout signoff pending

check: layout rules test signoff pending

env: $(VENV)/.installed

# every package at the version in constraints.txt, the build backend too
$(VENV)/.installed: pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -c constraints.txt pip
	PIP_CONSTRAINT=$(CURDIR)/constraints.txt $(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

tables: $(BUILD)/tables/.done
$(BUILD)/tables/.done: $(VENV)/.installed $(wildcard subris/gmid/*.py subris/gmid/templates/*.j2) subris/spice.py
	$(call STAGE,tables,$(SUBRIS) tables)
	touch $@

solve: $(BUILD)/solve/.done
$(BUILD)/solve/.done: $(VENV)/.installed $(TARGET) $(wildcard subris/equations/*.py) subris/target.py subris/sizing/passives.py
	$(call STAGE,solve,$(SUBRIS) solve --target $(TARGET))
	mkdir -p $(@D) && touch $@

size: $(BUILD)/design.json
$(BUILD)/design.json: $(BUILD)/tables/.done $(BUILD)/solve/.done $(wildcard subris/sizing/*.py)
	$(call STAGE,sizing,$(SUBRIS) size --target $(TARGET))
	$(call STAGE,reference,$(SUBRIS) reference size)

netlist: $(BUILD)/netlist/$(CELL).spice
$(BUILD)/netlist/$(CELL).spice: $(BUILD)/design.json $(wildcard subris/netlist/*.py subris/netlist/templates/*.j2) subris/sizing/multiplicity.py
	$(call STAGE,netlist,$(SUBRIS) netlist)

check-op: $(BUILD)/sizing/ota_check.json
$(BUILD)/sizing/ota_check.json: $(BUILD)/netlist/$(CELL).spice subris/sizing/check.py subris/sizing/opamp_check.py $(wildcard subris/sizing/templates/*.j2)
	$(call STAGE,schematic characterisation,$(SUBRIS) check-op)

layout: $(BUILD)/gds/$(CELL).gds $(BUILD)/gds/ff_opamp.gds
$(BUILD)/gds/$(CELL).gds: $(BUILD)/sizing/ota_check.json $(wildcard subris/layout/*.py subris/netlist/templates/*.j2)
	$(call STAGE,layout,$(SUBRIS) layout)
# one run of the layout stage writes both cells
$(BUILD)/gds/ff_opamp.gds: $(BUILD)/gds/$(CELL).gds

rules: layout
	$(call STAGE,guard rings,$(PYTHON) -m subris.rules.guard_ring $(foreach cell,$(GUARD_CELLS),--gds $(BUILD)/gds/$(cell).gds --manifest $(BUILD)/layout/$(cell).guard.json))

test: $(VENV)/.installed
	$(call STAGE,pytest,$(PYTHON) -m pytest -q -rxX)

signoff: $(BUILD)/gds/$(CELL).gds $(BUILD)/gds/ff_opamp.gds
	$(call STAGE,sign-off,signoff run $(SIGNOFF_CONFIG))

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
