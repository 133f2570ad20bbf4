# wander-bits

PYTHON ?= python3
CELLS := wb_tap_1 wb_fill_1 wb_fill_2 wb_fill_4 wb_fill_8 wb_inv_1 wb_pulsegen_1 wb_pulselatch_1 wb_detff_1
BUILT_LEF := $(foreach cell,$(CELLS),build/views/lef/$(cell).lef)

# run a step and print its time; the step's exit status is kept
define stage
start=$$(date +%s); $(2); status=$$?; printf 'stage %-26s %5d s\n' "$(1)" $$(( $$(date +%s) - start )); exit $$status
endef

.PHONY: all layouts views check test signoff pending clean

all: layouts

# draw every cell and write its abstract under build/
layouts:
	@$(call stage,draw and abstract,$(PYTHON) -m wanderbits.build all $(CELLS))

# copy the built views to their committed paths
views: layouts
	cp $(BUILT_LEF) lef/

test:
	@$(call stage,unit tests,$(PYTHON) -m pytest -q)

signoff: layouts
	@$(call stage,signoff run cells,signoff run signoff/wb_cells.toml)

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

check: test signoff pending

clean:
	rm -rf build
