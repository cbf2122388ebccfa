# Set-up and the two jobs of the README. Python 3.11 or later is taken from PYTHON.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAGE := bash .ci/stage

# balancepoint refuses a PDK that names another kit. These jobs run on ihp-sg13g2 whatever
# the shell's PDK holds (this machine's shell sets sky130A), and say so when it differs;
# `make release PDK=nokit` on the command line still reaches balancepoint and is refused.
ifneq ($(origin PDK),command line)
ifneq ($(filter-out ihp-sg13g2,$(PDK)),)
$(info make: the shell's PDK is $(PDK); these jobs run on kit ihp-sg13g2)
endif
PDK := ihp-sg13g2
endif
export PDK

.PHONY: release release1 release2ab release2c liberty transient fault-refit fault-rerun fault-liberty test unit signoff install

# the CI sample of signoff/ci.toml
SAMPLE := --cells sg13g2_dfrbp_1 sg13g2_dlhq_1 --corners tt

release: install
	$(BIN)/balancepoint release1
	$(BIN)/balancepoint release2ab
	$(BIN)/balancepoint release2c
	$(MAKE) --no-print-directory liberty

release1: install
	$(BIN)/balancepoint release1

release2ab: install
	$(BIN)/balancepoint release2ab

release2c: install
	$(BIN)/balancepoint release2c

# The libraries of all six cells at the five corners from release 2 (c)'s results, then signoff's
# judgement of them, which reports/liberty.md quotes; the report is written whatever signoff says,
# and the job then fails with signoff's status.
liberty: install
	$(BIN)/balancepoint liberty
	signoff run signoff/library.toml --only liberty,arcs,reference,goals; status=$$?; \
	$(BIN)/balancepoint report --stage liberty && exit $$status

# The CI sample's release 1, (a)(b), and (c) with its handover, for signoff's benches; the
# reports go under build/.
transient: install
	$(BIN)/balancepoint release1 $(SAMPLE)
	$(BIN)/balancepoint release2ab $(SAMPLE)
	$(BIN)/balancepoint release2c $(SAMPLE) --no-unseen

# Builds of signoff's faults, run in its patched copy of the project: the copy's own sources
# come first on the path, because the venv's editable install points at the original.
fault-refit:
	PYTHONPATH=src $(BIN)/balancepoint release2c $(SAMPLE) --refit --no-unseen
	PYTHONPATH=src $(BIN)/balancepoint liberty $(SAMPLE) --rewrite

fault-rerun:
	PYTHONPATH=src $(BIN)/balancepoint release2c --cells sg13g2_dfrbp_1 --corners tt --edges rise --no-unseen
	PYTHONPATH=src $(BIN)/balancepoint liberty $(SAMPLE) --rewrite

fault-liberty:
	PYTHONPATH=src $(BIN)/balancepoint liberty $(SAMPLE) --rewrite

test: install
	$(STAGE) "transient build" $(MAKE) --no-print-directory transient
	$(STAGE) "liberty build" $(BIN)/balancepoint liberty $(SAMPLE) --build-only
	$(STAGE) "unit tests" $(BIN)/python -m pytest -q
	$(STAGE) "signoff ci" signoff run signoff/ci.toml

unit: install
	$(BIN)/python -m pytest -q

signoff: install
	signoff run signoff/ci.toml

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@
