PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?=
CORNERS := tt
CELLS := sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_1 \
	sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__einvp_1
LIB_CELLS := $(CELLS)

.PHONY: lib models accuracy stage check test signoff plots clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	# the solver's kernel compiles once here, into numba's cache beside its source
	$(PY) -c "from irstage import solver; solver.warm()"
	touch $@

models: $(VENV)/installed
	for corner in $(CORNERS); do \
	  $(PY) -m irstage characterise --corner $$corner $(if $(JOBS),--jobs $(JOBS)) $(CELLS) || exit 1; \
	done

lib: models
	for corner in $(CORNERS); do \
	  $(PY) -m irstage liberty --corner $$corner $(if $(JOBS),--jobs $(JOBS)) $(LIB_CELLS) || exit 1; \
	done

accuracy: $(VENV)/installed
	for corner in $(CORNERS); do \
	  $(PY) -m irstage check --corner $$corner $(if $(JOBS),--jobs $(JOBS)) $(CELLS) || exit 1; \
	done

# the stage gate and the light-load development cases against transistor-level ngspice, and
# played back in ngspice on the models' own tables
STAGE_CASES := tests/cases/stages/gate.toml tests/cases/stages/gate-more.toml \
	tests/cases/stages/gate-light.toml \
	tests/cases/stages/light.toml

stage: $(VENV)/installed
	$(PY) -m irstage stage --gate --playback $(if $(JOBS),--jobs $(JOBS)) $(STAGE_CASES)

# the tests run in one worker per CPU that the process may use, or JOBS
WORKERS = $(or $(JOBS),$$($(PY) -c 'import os; print(len(os.sched_getaffinity(0)))'))

test: $(VENV)/installed
	$(PY) -m pytest -q -n $(WORKERS)

check: lib
	$(PY) -m pytest -q -n $(WORKERS) -m ngspice

signoff: lib
	signoff run signoff/irstage.toml

plots:
	@echo "plots are not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
