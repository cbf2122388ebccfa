# Set-up and the two jobs of the README. Python 3.11 or later is taken from PYTHON.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAGE := bash .ci/stage

.PHONY: release1 test unit signoff install

release1: install
	$(BIN)/balancepoint release1

test: install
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
