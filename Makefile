# cells listed in the sign-off configuration
CELLS := $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('signoff/plmuller.toml', 'rb'))['library']['cells']))")
VENV := .venv
PYTHON := $(VENV)/bin/python
SOURCES := plmuller/lib.py plmuller/rules.py plmuller/rules.toml $(wildcard plmuller/*.py plmuller/*/*.py plmuller/*/templates/* benches/*)
# the views steps up to characterisation, for make corners
CHAR_STEPS := cdl,gds,extract,char
# wall time of each step, for the budget
STEP = @printf '%s %s\n' "step" "$(1)"; start=$$(date +%s); $(2); status=$$?; printf 'step %s: %s s\n' "$(1)" "$$(( $$(date +%s) - start ))"; exit $$status

.PHONY: all cells corners sizing alone views check test test-built signoff pending clean gallery signoff-gallery

all: cells

$(VENV)/.installed: pyproject.toml
	$(call STEP,setup,python3 -m venv $(VENV) && $(PYTHON) -m pip install --quiet --upgrade pip && $(PYTHON) -m pip install --quiet -e .)
	touch $@

# every view of one cell: CDL, GDS, LEF, extraction, characterisation, Liberty, Verilog, datasheet
build/views/%.stamp: $(VENV)/.installed $(SOURCES)
	$(PYTHON) -m plmuller.views $*
	touch $@

cells: $(VENV)/.installed
	$(call STEP,cells,$(MAKE) --no-print-directory $(CELLS:%=build/views/%.stamp) && $(PYTHON) -m plmuller.char.budget)
	@$(MAKE) --no-print-directory $(DRIVE)

# the drive floor of every listed cell against sg13g2_inv_1, with sg13g2_mux2_1 as the control
DRIVE := build/drive/drive.rst

$(DRIVE): $(CELLS:%=build/views/%.stamp)
	$(call STEP,drive,$(PYTHON) -m plmuller.study.drive)

corners: $(VENV)/.installed
	$(call STEP,corners,for cell in $(CELLS); do $(PYTHON) -m plmuller.views $$cell --only $(CHAR_STEPS) || exit 1; done)

# the topology study of c2_1 against the kit's C-element, the reset study of c2r_1, which read
# the gallery's on-currents, the sizing study of c2asym_1, and mutex_1's latch sizing and its
# comparison with the kit's NAND mutex; designer's runs, which CI leaves out
sizing: $(VENV)/.installed signoff-gallery
	$(PYTHON) -m plmuller.study.sizing c2_1
	$(PYTHON) -m plmuller.study.sizing c2r_1
	$(PYTHON) -m plmuller.study.asym
	$(PYTHON) -m plmuller.study.mutex --study
	$(PYTHON) -m plmuller.study.mutex --kit

# each PCell alone through the kit's DRC; a designer's run
alone: $(VENV)/.installed
	$(PYTHON) -m plmuller.study.alone

# the committed views are copies of the built ones; CI never runs this. mutex_1's datasheet is
# written again once the kit comparison's tau file is in doc/, which it quotes
views: cells sizing alone
	cp build/mutex/kit.toml doc/mutex_kit.toml
	$(PYTHON) -m plmuller.views mutex_1 --only datasheet
	for view in cdl lef verilog; do mkdir -p $$view && cp build/views/$$view/* $$view/; done
	for corner in build/views/lib/*; do mkdir -p lib/$${corner##*/} && cp $$corner/* lib/$${corner##*/}/; done
	mkdir -p doc/cells && cp build/views/doc/cells/* doc/cells/
	cp build/views/doc/characterisation.rst doc/
	cp build/drive/drive.rst doc/
	mkdir -p doc/sizing && cp build/sizing/c2_1/c2_1.rst build/sizing/c2r_1/c2r_1.rst build/sizing/c2asym_1/c2asym_1.rst doc/sizing/
	cp build/mutex/mutex_1.rst doc/sizing/mutex_1.rst
	cp build/mutex/kit.rst doc/mutex_kit.rst
	cp build/alone/alone.rst doc/pcells_alone.rst

test: $(VENV)/.installed
	$(call STEP,pytest,$(PYTHON) -m pytest -q -m "not built")

# the PCell gallery: one template cell and its CDL for each entry
GALLERY := build/gallery/gallery.stamp

gallery: $(GALLERY)

$(GALLERY): $(VENV)/.installed $(SOURCES)
	$(call STEP,gallery,rm -rf build/gallery && $(PYTHON) -m plmuller.layouts.gallery --out build/gallery)
	touch $@

# the tests that read what `make`, `make gallery` and `make block` built
test-built: cells $(GALLERY) $(BLOCK)
	$(call STEP,pytest-built,$(PYTHON) -m pytest -q -m built)

signoff: cells $(BLOCK)
	$(call STEP,signoff,signoff run signoff/plmuller.toml)

signoff-gallery: $(GALLERY)
	$(call STEP,signoff-gallery,signoff run signoff/pcells.toml)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: $(VENV)/.installed
	$(MAKE) --no-print-directory test
	rm -rf build/gds build/views build/extracted build/char build/modelcheck build/handcheck build/block build/drive build/gallery
	$(MAKE) --no-print-directory cells
	$(MAKE) --no-print-directory gallery
	$(MAKE) --no-print-directory block-test
	$(MAKE) --no-print-directory test-built
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory signoff-gallery; gallery=$$?; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$gallery

clean:
	rm -rf build

# the routed block, from ORFS in its own run folder, and its testbench
BLOCK_RESULTS := build/block/flow/results/ihp-sg13g2/pipe4/base
BLOCK_FLOW = $(MAKE) --no-print-directory -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk
BLOCK := build/block/6_final.odb

.PHONY: block block-test

block: $(BLOCK)

$(BLOCK): $(CELLS:%=build/views/%.stamp) $(wildcard block/*)
	$(call STEP,block,test -f "$(FLOW_HOME)/Makefile" || { echo "no OpenROAD-flow-scripts at FLOW_HOME '$(FLOW_HOME)'"; false; } && rm -rf build/block && mkdir -p build/block && $(BLOCK_FLOW) finish > build/block/flow.log 2>&1 && cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef build/block/ || { tail -n 30 build/block/flow.log; false; })

block-test: $(BLOCK)
	$(call STEP,block-test,$(PYTHON) -m plmuller.block)
