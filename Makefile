# ==============================================================================
# Makefile    build and test the tandem-wave library
# ==============================================================================

PYTHON   ?= python3
VENV     ?= .venv
BIN      := $(VENV)/bin
JOBS     ?=
export PDK_ROOT ?= /opt/pdk

JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: run test install rewrite gates ibis study coefficients study-check record

# the copy's own sources come first, so a fault planted in a copy is what runs
TANDEM := PYTHONPATH=src $(BIN)/python -m tandem_wave.cli

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(BIN)/tandem-wave: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

install: $(BIN)/tandem-wave

# ------------------------------------------------------------------------------
# Full build: refined indices, then the library
# ------------------------------------------------------------------------------

run: install
	$(TANDEM) lib --refine $(JOBS_FLAG)
	$(TANDEM) ibis $(JOBS_FLAG)
	$(TANDEM) study --record $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# Libraries rewritten from stored results, and the accuracy gates
# ------------------------------------------------------------------------------

rewrite: install
	$(TANDEM) lib --write-only

gates: install
	$(TANDEM) gates $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# IBIS tables, fixture waveforms and .ibs files of every cell and study point
# ------------------------------------------------------------------------------

ibis: install
	$(TANDEM) ibis $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# Study check set: coefficients from the .ibs files, then the replay against
# reports/findings.csv; record writes that file anew
# ------------------------------------------------------------------------------

coefficients: install
	$(TANDEM) study --coefficients $(JOBS_FLAG)

study-check: install
	$(TANDEM) study --check $(JOBS_FLAG)

study: coefficients study-check

record: install
	$(TANDEM) study --record $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# Test: unit tests, library on committed indices, own gates, IBIS files, the
# study's reproduction check, signoff
#
# signoff runs twice: first its model checks on the candidate libraries, whose
# tables it checks against ngspice and the kit even where an arc is left out of
# the written library, then whole on the written libraries, whose verdict is
# the last line.
# ------------------------------------------------------------------------------

test: install
	$(TANDEM) pending-guard
	PYTHONPATH=src $(BIN)/pytest -q
	$(TANDEM) lib $(JOBS_FLAG)
	$(TANDEM) gates $(JOBS_FLAG)
	$(TANDEM) ibis $(JOBS_FLAG)
	$(TANDEM) study --coefficients $(JOBS_FLAG)
	$(TANDEM) study --check $(JOBS_FLAG)
	signoff run signoff/tandem_wave.toml -D libs=build/lib/candidate --only logic,liberty,arcs,reference
	signoff run signoff/tandem_wave.toml
