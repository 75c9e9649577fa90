# Gwatta

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/pa_core.toml

.PHONY: all test venv layouts decks signoff pytest budget pictures inverter analysis sizing schematic study margins topologies clean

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

# write the start benches of pa_core from benches/steady.sp
decks: $(PY)
	$(PY) -m gwatta.starts build/benches

# pa_core has no layout yet, so its variant "schematic" judges every row on the schematic.
signoff: layouts decks
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done; \
	echo "== signoff run signoff/pa_core.toml -D variant=schematic -D layout="; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/pa_core.toml -D variant=schematic -D layout= || status=1; \
	exit $$status

budget: $(PY)
	$(PY) tools/budget.py

PICTURES := inv_small inv_last rppd_2k cmim_4 cmim_decap strap_1ma strap_100ma

# characterisation of the inverter cells, outside CI
inverter: layouts
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/inverter.toml

pictures: layouts
	$(PY) tools/render.py --gds build/gds --out doc/pictures $(PICTURES)

CORNERS := tt ss_hot_low ff_cold_high ff_hot_high
JOBS ?= 4

analysis: schematic
	$(VENV)/bin/gwatta analyse --report doc/analysis.md --schematic build/schematic

schematic: $(PY)
	@# signoff sim exits non-zero on a missed row, so every corner runs; the report refuses a missing value
	@for corner in $(CORNERS); do \
	  echo "== signoff sim steady gate --schematic --corner $$corner"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/pa_core.toml steady gate --schematic \
	    --corner $$corner --out build/schematic/$$corner -j $(JOBS) | grep -v '^row '; \
	done

study: $(PY)
	$(VENV)/bin/gwatta study --jobs $(JOBS) --table build/study/table.md

margins: $(PY)
	$(VENV)/bin/gwatta margins --jobs $(JOBS) --table build/margins/table.md

topologies: $(PY)
	$(VENV)/bin/gwatta topologies --draws 200 --rounds 4 --seed 17 --jobs $(JOBS) --work build/topologies

# the chosen knobs confirmed at every corner; --points and --rounds search about them
sizing: $(PY)
	$(VENV)/bin/gwatta size --points 0 --rounds 0 --seed 5 --jobs $(JOBS) --start design/row6/attempt4.toml \
	  --set vcas=1.992 --set g1_ratio=0.584 --set follow=0.155 --set en_um=24

clean:
	rm -rf build
