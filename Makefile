# ==============================================================================
# Makefile    build and test the tandem-wave library
# ==============================================================================

PYTHON   ?= python3
VENV     ?= .venv
BIN      := $(VENV)/bin
JOBS     ?=
REPLAY   ?=
export PDK_ROOT ?= /opt/pdk

JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: run refine test install rewrite gates replay ibis study coefficients study-check record ccomp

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
# Full build on the committed indices, and the refinement that writes them
# ------------------------------------------------------------------------------

run: install
	$(TANDEM) lib $(JOBS_FLAG)
	$(TANDEM) ibis $(JOBS_FLAG)
	$(TANDEM) study --record $(JOBS_FLAG)
	$(TANDEM) study --whole $(JOBS_FLAG)
	PYTHONPATH=src $(BIN)/python -m tandem_wave.study.ccomp_sweep $(JOBS_FLAG)

refine: install
	$(TANDEM) lib --refine $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# Libraries rewritten from stored results, and the accuracy gates
# ------------------------------------------------------------------------------

rewrite: install
	$(TANDEM) lib --write-only

gates: install
	$(TANDEM) gates $(JOBS_FLAG)

replay: install
	$(if $(REPLAY),,$(error REPLAY=FILE names the case list, e.g. REPLAY=tests/cases/replay_sg13g2_inv_1_tt.txt))
	$(TANDEM) gates --replay-file $(REPLAY) $(JOBS_FLAG)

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

# C_comp sensitivity of the single and dual waveform methods, from the .ibs files
ccomp: install
	PYTHONPATH=src $(BIN)/python -m tandem_wave.study.ccomp_sweep $(JOBS_FLAG)

# ------------------------------------------------------------------------------
# Test: unit tests, library on committed indices, own gates, IBIS files, the
# study's reproduction check, signoff
#
# signoff runs whole on the written libraries, whose verdict is the last line.
# Before it, its model checks run on the candidate libraries only when the
# pending list leaves an arc out of the written library, because the candidate
# then holds tables that the whole run never reads.
# ------------------------------------------------------------------------------

test: install
	$(TANDEM) pending-guard
	PYTHONPATH=src $(BIN)/pytest -q
	$(TANDEM) lib $(JOBS_FLAG)
	$(TANDEM) gates $(JOBS_FLAG)
	$(TANDEM) ibis $(JOBS_FLAG)
	$(TANDEM) study --coefficients $(JOBS_FLAG)
	$(TANDEM) study --check $(JOBS_FLAG)
	@arcs="$$($(TANDEM) left-out)" || exit 1; \
	if [ -n "$$arcs" ]; then \
		echo "signoff on the candidate libraries, for the arcs left out:" $$arcs; \
		signoff run signoff/tandem_wave.toml -D libs=build/lib/candidate --only logic,liberty,arcs,reference; \
	else \
		echo "signoff on the candidate libraries not run: no arc row in signoff/pending, so the written libraries hold every arc"; \
	fi
	signoff run signoff/tandem_wave.toml
