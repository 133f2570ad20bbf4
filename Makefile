# wander-bits

PYTHON ?= python3

# run a step and print its time; the step's exit status is kept
define stage
start=$$(date +%s); $(2); status=$$?; printf 'stage %-26s %5d s\n' "$(1)" $$(( $$(date +%s) - start )); exit $$status
endef

.PHONY: all layouts views check test signoff pending clean

all: layouts

# draw every cell of wanderbits.build and write its abstract under build/
layouts:
	@$(call stage,draw and abstract,$(PYTHON) -m wanderbits.build all)

# copy the built cell views, not the tech LEF, to their committed paths
views: layouts
	cp build/views/lef/wb_*_[0-9].lef lef/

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
