# wander-bits

PYTHON ?= python3
CELLS := wb_tap_1 wb_fill_1 wb_fill_2 wb_fill_4 wb_fill_8 wb_inv_1 wb_pulsegen_1 wb_pulselatch_1 wb_detff_1
BUILT_LEF := $(foreach cell,$(CELLS),build/views/lef/$(cell).lef)

.PHONY: all layouts views check test signoff pending clean

all: layouts

# draw every cell and write its abstract under build/
layouts:
	$(PYTHON) -m wanderbits.build all $(CELLS)

# copy the built views to their committed paths
views: layouts
	cp $(BUILT_LEF) lef/

test:
	$(PYTHON) -m pytest -q

signoff: layouts
	signoff run signoff/wb_cells.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
