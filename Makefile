PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DOGLEG := $(BIN)/dogleg
BUILD := build/dac8
# the longest tests run beside the others, because each of them waits on one simulation at a time
SLOW_TESTS := tests/test_faults.py tests/test_kick.py

.PHONY: dac8 design characterise check test signoff pending clean

dac8: $(VENV)/installed
	$(DOGLEG) build designs/dac8.toml --out $(BUILD)

# any specification, into build/NAME: make design SPEC=path/to/spec.toml
design: $(VENV)/installed
	@test -n "$(SPEC)" || { echo "make design: name a specification, SPEC=path/to/spec.toml" >&2; exit 2; }
	$(DOGLEG) build $(SPEC)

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

# wall time of a step of make check, which restarts the clock; STARTED is read when make
# parses this file, so the first lap covers the dac8 prerequisite
STARTED := $(shell date +%s)
# with the processor time (user and system) of this recipe's steps so far; times runs in the recipe's
# own shell, because a subshell counts only its own children
lap = times > $(BUILD)/times.txt; echo "step $(1): $$(( $$(date +%s) - start )) s, processor time so far $$(tail -n 1 $(BUILD)/times.txt)"; start=$$(date +%s)

# the cell, bias and source-array benches are printed only, so they run through signoff sim (the bias on
# its schematic and on its rc extraction, the array on its rc extraction);
# the settling and convergence checks read what signoff run leaves in build/signoff/dac8
check: dac8
	@status=0; start=$(STARTED); $(call lap,dac8); \
	$(BIN)/pytest -q -p no:cacheprovider --basetemp=build/pytest-slow $(SLOW_TESTS) > build/pytest-slow.log 2>&1 & slow=$$!; \
	$(BIN)/pytest -q $(addprefix --ignore=,$(SLOW_TESTS)) || status=1; \
	wait $$slow || status=1; echo "pytest $(SLOW_TESTS):"; cat build/pytest-slow.log; $(call lap,pytest); \
	$(DOGLEG) characterise --ci --unit-check || status=1; $(call lap,unit check); \
	rm -rf build/extracted build/logic/logic.json; \
	PATH="$(abspath $(BIN)):$$PATH" signoff extract signoff/dac8.toml decoder_row_column lsb_delay switch_driver || status=1; \
	$(BIN)/python -m dogleg.measure.logic --sizing $(BUILD)/sizing.json --work build/logic --jobs $$(nproc) --extracted build/extracted || status=1; $(call lap,logic); \
	$(BIN)/python -m dogleg.measure.weights_check || status=1; $(call lap,weights check); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml msb_cell || status=1; $(call lap,signoff sim msb_cell); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias --schematic || status=1; $(call lap,signoff sim bias); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias_restart --schematic || status=1; $(call lap,signoff sim bias_restart); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias_loop --schematic || status=1; $(call lap,signoff sim bias_loop); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias || status=1; \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias_restart || status=1; \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml bias_loop || status=1; $(call lap,signoff sim bias extracted); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml sources || status=1; $(call lap,signoff sim sources); \
	PATH="$(abspath $(BIN)):$$PATH" signoff sim signoff/dac8.toml array --corner tt || status=1; $(call lap,signoff sim array); \
	PATH="$(abspath $(BIN)):$$PATH" signoff run signoff/dac8.toml || status=1; $(call lap,signoff run); \
	$(BIN)/python -m dogleg.measure.settling_check --logic build/logic/logic.json || status=1; $(call lap,settling check); \
	$(BIN)/python -m dogleg.measure.convergence || status=1; $(call lap,convergence); \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
