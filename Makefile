# ==============================================================================
# Makefile    build and test the tandem-wave library
# ==============================================================================

PYTHON   ?= python3
VENV     ?= .venv
BIN      := $(VENV)/bin
JOBS     ?=
export PDK_ROOT ?= /opt/pdk

JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: run test install lib gates signoff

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
	$(BIN)/tandem-wave lib --refine $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# Test: unit tests, library on committed indices, own gates, signoff
#
# signoff runs twice: first on the candidate libraries, whose tables it checks
# against ngspice and the kit even where an arc is left out of the written
# library, then on the written libraries, whose verdict is the last line.
# ------------------------------------------------------------------------------

test: install
	$(BIN)/tandem-wave pending-guard
	$(BIN)/pytest -q
	$(BIN)/tandem-wave lib $(JOBS_FLAG)
	$(BIN)/tandem-wave gates $(JOBS_FLAG)
	signoff run signoff/tandem_wave.toml -D libs=build/lib/candidate
	signoff run signoff/tandem_wave.toml
