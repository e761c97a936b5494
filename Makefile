PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DOGLEG := $(BIN)/dogleg
BUILD := build/dac8

.PHONY: dac8 characterise check test signoff pending clean

dac8: $(VENV)/installed
	$(DOGLEG) size designs/dac8.toml --out $(BUILD)/sizing.json --work $(BUILD)/sizing_runs
	$(DOGLEG) netlist --sizing $(BUILD)/sizing.json --out $(BUILD)/netlist
	$(DOGLEG) layout --sizing $(BUILD)/sizing.json --out $(BUILD)

# rewrites the committed tables under data/characterisation
characterise: $(VENV)/installed
	$(DOGLEG) characterise --tables
	$(DOGLEG) characterise --mismatch

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

test: $(VENV)/installed
	$(BIN)/pytest -q

signoff: dac8
	PATH="$(abspath $(BIN)):$$PATH" signoff run signoff/dac8.toml

# the cell and bias benches are printed only, so they run through signoff sim;
# the settling check reads the step figures that signoff run leaves in its spec values
check: dac8
	@status=0; \
	$(BIN)/pytest -q || status=1; \
	$(DOGLEG) characterise --ci --unit-check || status=1; \
	$(BIN)/python -m dogleg.measure.logic --sizing $(BUILD)/sizing.json --work build/logic || status=1; \
	$(BIN)/python -m dogleg.measure.weights_check || status=1; \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml msb_cell || status=1; \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias --schematic || status=1; \
	PATH="$(abspath $(BIN)):$$PATH" signoff run signoff/dac8.toml || status=1; \
	$(BIN)/python -m dogleg.measure.settling_check || status=1; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
