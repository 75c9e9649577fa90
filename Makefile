# Gwatta

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/pa_core.toml

.PHONY: all test venv layouts signoff pytest budget analysis clean

all: layouts signoff

test: pytest layouts signoff

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

venv: $(PY)

layouts: $(PY)
	$(PY) -m gwatta.build

pytest: $(PY)
	$(PY) -m pytest

signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done; exit $$status

budget: $(PY)
	$(PY) tools/budget.py

analysis: $(PY)
	$(VENV)/bin/gwatta analyse --report doc/analysis.md

clean:
	rm -rf build
