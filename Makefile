# cells listed in the sign-off configuration
CELLS := $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('signoff/plmuller.toml', 'rb'))['library']['cells']))")
VENV := .venv
PYTHON := $(VENV)/bin/python
VIEWS := cdl lef
# wall time of each step, for the budget
STEP = @printf '%s %s\n' "step" "$(1)"; start=$$(date +%s); $(2); status=$$?; printf 'step %s: %s s\n' "$(1)" "$$(( $$(date +%s) - start ))"; exit $$status

.PHONY: all cells views check test signoff pending clean

# the GDS of each cell is kept, for sign-off
.SECONDARY:

all: cells

$(VENV)/.installed: pyproject.toml
	$(call STEP,setup,python3 -m venv $(VENV) && $(PYTHON) -m pip install --quiet --upgrade pip && $(PYTHON) -m pip install --quiet -e .)
	touch $@

build/gds/%.gds: plmuller/lib.py plmuller/rules.py plmuller/rules.toml $(wildcard plmuller/pcell/*.py plmuller/layouts/*.py plmuller/circuits/*.py)
	klayout -zz -r plmuller/lib.py -rd cell=$* -rd out=$@

build/views/%.stamp: build/gds/%.gds $(VENV)/.installed $(wildcard plmuller/views/*.py plmuller/circuits/*.py)
	$(PYTHON) -m plmuller.views $*
	signoff extract signoff/plmuller.toml $*
	touch $@

cells: $(VENV)/.installed
	$(call STEP,cells,$(MAKE) --no-print-directory $(CELLS:%=build/views/%.stamp))

views: cells
	for view in $(VIEWS); do mkdir -p $$view && cp build/views/$$view/* $$view/; done

test: $(VENV)/.installed
	$(call STEP,pytest,$(PYTHON) -m pytest -q)

signoff: cells
	$(call STEP,signoff,signoff run signoff/plmuller.toml)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: $(VENV)/.installed
	$(MAKE) --no-print-directory test
	rm -rf build/gds build/views build/extracted
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
