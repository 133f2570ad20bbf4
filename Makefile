# wander-bits

VENV_PYTHON := build/venv/bin/python
PYTHON ?= $(VENV_PYTHON)
BASE_PYTHON ?= python3.11
# the venv is made and used only while PYTHON is left at its default
VENV := $(if $(filter $(VENV_PYTHON),$(PYTHON)),build/venv/.installed)
JOBS ?= $(shell nproc)

CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CHARACTERISED := wb_tiehi_1 wb_tielo_1 wb_inv_1 wb_inv_2 wb_inv_4 wb_buf_1 wb_buf_4 wb_pulsegen_1 wb_pulselatch_1 wb_detff_1 \
                 wb_launch_1 wb_racestage_1 wb_pufbit_1
# the longest parts first, so that make -j starts them early
PARTS := wb_detff_1.hold_rise wb_detff_1.hold_fall wb_detff_1.setup_rise wb_detff_1.setup_fall \
         wb_detff_1.arcs wb_racestage_1.arcs wb_pulselatch_1.constraints wb_racestage_1.select wb_pufbit_1.arcs wb_pufbit_1.constraints \
         wb_pulselatch_1.arcs wb_inv_4.arcs wb_buf_4.arcs wb_inv_2.arcs wb_buf_1.arcs wb_inv_1.arcs \
         wb_launch_1.arcs wb_pulsegen_1.arcs wb_pulsegen_1.pins wb_pufbit_1.leakage wb_tiehi_1.leakage wb_tielo_1.leakage
RESULTS := $(foreach part,$(PARTS),$(foreach corner,$(CORNERS),build/characterise/$(corner)/$(part).json))
LIBS := $(foreach corner,$(CORNERS),build/views/lib/wb_$(corner).lib)

# run a step and print its time; the step's exit status is kept
define stage
start=$$(date +%s); $(2); status=$$?; printf 'stage %-26s %5d s\n' "$(1)" $$(( $$(date +%s) - start )); exit $$status
endef

.PHONY: all layouts extract characterise liberty views platform block check test signoff pending clean \
        paper datasheet

all: block

# create the venv when missing and install the pinned packages into it
VENV_INSTALL = { [ -x $(VENV_PYTHON) ] || $(BASE_PYTHON) -m venv build/venv; } && \
               $(VENV_PYTHON) -m pip install -q --disable-pip-version-check -c constraints.txt \
               -e '.[test,plot]' && touch build/venv/.installed
build/venv/.installed: pyproject.toml constraints.txt
	@$(call stage,python environment,$(VENV_INSTALL))

# draw every cell of wanderbits.build and write its abstract under build/
layouts: $(VENV)
	@$(call stage,draw and abstract,$(PYTHON) -m wanderbits.build all)

# the netlists that signoff simulates, which characterisation must use too; a netlist is copied on only when
# it changed, so that an unchanged cell is not characterised again
extract: layouts
	@$(call stage,extract,signoff extract signoff/wb_cells.toml $(CHARACTERISED) >/dev/null)
	@mkdir -p build/netlists
	@for cell in $(CHARACTERISED); do \
	    cmp -s build/extracted/$$cell.spice build/netlists/$$cell.spice || cp build/extracted/$$cell.spice build/netlists/; \
	done

characterise: extract
	@$(call stage,characterise,$(MAKE) --no-print-directory -j$(JOBS) liberty)

liberty: $(RESULTS) $(LIBS) build/views/verilog/.done

.SECONDEXPANSION:
build/characterise/%.json: build/netlists/$$(basename $$(notdir $$*)).spice wanderbits/characterise.py wanderbits/spice.py | $(VENV)
	@mkdir -p $(dir $@)
	@$(PYTHON) -m wanderbits.characterise $(subst ., ,$(notdir $*)) $(notdir $(patsubst %/,%,$(dir $*))) \
	    --netlists build/netlists --out build/characterise

define corner_library
build/views/lib/wb_$(1).lib: $(filter build/characterise/$(1)/%,$(RESULTS)) wanderbits/liberty.py $(wildcard build/views/lef/wb_*.lef) | $(VENV)
	@$$(PYTHON) -m wanderbits.liberty lib --corner $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_library,$(corner))))

build/views/verilog/.done: $(filter build/characterise/tt_025C_1v80/%,$(RESULTS)) wanderbits/liberty.py | $(VENV)
	@$(PYTHON) -m wanderbits.liberty verilog --corner tt_025C_1v80 && touch $@

# copy the built cell views, not the tech LEF, to their committed paths
views: characterise
	cp build/views/lef/wb_*_[0-9].lef lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp build/views/verilog/wb_*.v verilog/

test: platform $(VENV)
	@$(call stage,unit tests,$(PYTHON) -m pytest -q)

signoff: block
	@$(call stage,signoff run cells,signoff run signoff/wb_cells.toml)

# the paper bench at the three corners on the cells as signoff extracts them, the kit's flip-flop among them
PAPER_CELLS := wb_inv_1 wb_detff_1 wb_pulsegen_1 wb_pulselatch_1 sky130_fd_sc_hd__dfxtp_1
paper: layouts
	@signoff extract signoff/wb_cells.toml $(PAPER_CELLS) >/dev/null
	@$(call stage,paper bench,$(PYTHON) -m wanderbits.paper)

# the flip-flop's datasheet tables and plots, into build/doc, with the kit's flip-flop characterised alike
datasheet: paper
	@mkdir -p build/doc
	@$(call stage,kit flip-flop,$(PYTHON) -m wanderbits.compare --flop --jobs $(JOBS))
	@$(PYTHON) -m wanderbits.energy
	@$(PYTHON) -m wanderbits.datasheet tables > build/doc/detff_tables.rst
	@$(PYTHON) -m wanderbits.datasheet plots --corners tt_025C_1v80
	@echo "wrote build/doc/detff_tables.rst"

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

check: test signoff pending

clean:
	rm -rf build/gds build/views build/extracted build/netlists build/characterise build/spice build/signoff \
	    build/platform build/orfs build/block build/paper build/energy build/doc

# ORFS platform and routed test block

FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
NUM_CORES ?= $(shell nproc)
BLOCK_ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
             FLOW_VARIANT=base WORK_HOME=$(CURDIR)/build/orfs NUM_CORES=$(NUM_CORES)
BLOCK_RESULTS = build/orfs/results/wanderbits/wb_block/base

# the platform writes only the files that changed, so the block is routed again only when an input changed
platform: characterise $(VENV)
	@$(PYTHON) -m wanderbits.platform

block: platform
	@$(MAKE) --no-print-directory build/block/6_final.odb build/block/taps.txt

# ORFS starts afresh on every run; the log of each of its steps is in build/orfs/logs
build/block/6_final.odb: $(shell find build/platform -type f 2>/dev/null) $(wildcard flow/block/*)
	@rm -rf build/orfs build/block
	@mkdir -p build/block
	@$(call stage,ORFS test block,{ $(BLOCK_ORFS) > build/block/orfs.log 2>&1 || { tail -40 build/block/orfs.log; false; }; })
	@cp $(foreach view,gds def v sdc spef odb,$(BLOCK_RESULTS)/6_final.$(view)) build/block/
	@$(OPENROAD) -no_init -exit flow/block/report.tcl > build/block/report.log 2>&1 || \
	    { cat build/block/report.log; rm build/block/6_final.odb; exit 1; }
	@tail -3 build/block/report.log

# no diffusion of the placed block may lie farther from a tap of its well than the row template allows
build/block/taps.txt: build/block/6_final.odb wanderbits/block.py | $(VENV)
	@$(PYTHON) -m wanderbits.block build/block/6_final.def > $@.part; status=$$?; cat $@.part; \
	    [ $$status -eq 0 ] && mv $@.part $@
