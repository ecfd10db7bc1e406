# ivlane build

# The machine's $PDK names another kit, so every tool run from here sees SG13G2
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
SHELL := /bin/bash
.SECONDEXPANSION:

KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/ivlane.toml

# Cells, corners, libraries and characterisation jobs, as char/char.tcl reads them from the
# configuration. A failed read stops make, because an empty list would pass every stage.
define configured
$(shell tclsh char/char.tcl $(1))$(if $(filter 0,$(.SHELLSTATUS)),,$(error char/char.tcl $(1) failed))
endef
CELLS := $(call configured,cells)
JOBS := $(call configured,jobs)
CORNERS := $(call configured,corners)
LIBRARIES := $(call configured,libraries)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
TYPICAL := $(firstword $(CORNERS))
RESULTS := $(JOBS:%=build/char/%/result.tcl)
LIBERTY := $(foreach library,$(LIBRARIES),$(CORNERS:%=build/views/$(library)_%.lib))
VERILOG := $(CELLS:%=build/views/%.v)
CHAR_CODE := char/char.tcl char/cells.tcl char/spice.tcl char/measure.tcl char/config.tcl char/config.py

# Run a stage and print its elapsed time
define timed
	@start=$$(date +%s); echo "== stage $(1)"; \
	$(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s"; \
	exit $$status
endef

.PHONY: all test unit views layouts layouts-check template-check extract char signoff \
	update-views block study datasheets pending clean lowswing-check

all: views extract char block signoff study datasheets

test:
	$(call timed,unit,$(MAKE) --no-print-directory unit)
	$(call timed,views,$(MAKE) --no-print-directory views layouts-check template-check)
	$(call timed,extract,$(MAKE) --no-print-directory extract)
	$(call timed,char,$(MAKE) --no-print-directory char)
	$(call timed,block,$(MAKE) --no-print-directory block)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending
	@cat build/tests/summary.txt

# Unit tests of the project's own code
unit: build/template.json
	tclsh tests/all.tcl

# Kit template
build/template.json build/template.tcl &: tech/template.py
	$(PYTHON_EXE) tech/template.py --out-dir build

# Layout views
views: $(GDS) $(LEF)

build/gds/%.gds: cells/$$*/$$*.mag magic/gds.tcl
	CELL=$* $(MAGIC) magic/gds.tcl </dev/null

build/views/%.lef: cells/$$*/$$*.mag magic/lef.tcl
	CELL=$* $(MAGIC) magic/lef.tcl </dev/null

template-check: $(GDS) build/template.json
	$(PYTHON_EXE) tech/check_template.py --template build/template.json $(GDS)

# Regenerate every generated layout into cells/
layouts: build/template.tcl
	@for cell in $(CELLS); do \
		if [ -f cells/$$cell/gen.tcl ]; then $(MAGIC) cells/$$cell/gen.tcl </dev/null || exit 1; fi; \
	done

# Hold every committed generated layout equal to a fresh run of its generator
layouts-check: build/template.tcl
	@mkdir -p build/layouts
	@for cell in $(CELLS); do \
		[ -f cells/$$cell/gen.tcl ] || continue; \
		LAYOUT_OUT=build/layouts/$$cell.mag $(MAGIC) cells/$$cell/gen.tcl </dev/null >build/layouts/$$cell.log 2>&1 \
			|| { cat build/layouts/$$cell.log; echo "layouts-check: generator of $$cell failed"; exit 1; }; \
		if grep -v '^timestamp ' cells/$$cell/$$cell.mag | cmp -s - <(grep -v '^timestamp ' build/layouts/$$cell.mag); then \
			echo "layouts-check: $$cell.mag equals its generator's output"; \
		else \
			echo "layouts-check: cells/$$cell/$$cell.mag differs from its generator's output (run make layouts)"; exit 1; \
		fi; \
	done

# Netlists that characterisation and signoff simulate
extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

signoff:
	signoff run $(CONFIG)

# Characterisation, one ngspice run a job
char: $(LIBERTY) $(VERILOG) lowswing-check

build/char/%/result.tcl: build/extracted/$$(word 2,$$(subst /, ,$$*)).spice cells/$$(word 2,$$(subst /, ,$$*))/cell.tcl $(CHAR_CODE) $(CONFIG)
	tclsh char/char.tcl job $*

define liberty_rule
build/views/$(1)_$(2).lib: $$(filter build/char/$(2)/%,$$(RESULTS)) char/liberty.tcl char/report.tcl $$(LEF)
	tclsh char/liberty.tcl $(1) $(2) $$@
endef
$(foreach library,$(LIBRARIES),$(foreach corner,$(CORNERS),$(eval $(call liberty_rule,$(library),$(corner)))))

# Re-simulate the tables of each arc from a low-swing input at the characterised ramp. Signoff's
# arcs check ramps such an input to other voltages, so its items for these cells are pending.
LOWSWING_CELLS := iv_lsrcv_1
LOWSWING_LIBERTY := $(CORNERS:%=build/views/ivlane_ls_%.lib)

lowswing-check: $(LOWSWING_LIBERTY) $(LOWSWING_CELLS:%=build/extracted/%.spice) char/lowswing_check.tcl
	@for corner in $(CORNERS); do \
		for cell in $(LOWSWING_CELLS); do \
			tclsh char/lowswing_check.tcl -config $(CONFIG) build/views/ivlane_ls_$$corner.lib $$cell \
				build/extracted/$$cell.spice $$corner || exit 1; \
		done; \
	done

build/views/%.v: cells/$$*/$$*.v char/verilog.tcl $(filter %_$(TYPICAL).lib,$(LIBERTY))
	tclsh char/verilog.tcl $* $@ $(filter %_$(TYPICAL).lib,$(LIBERTY))

update-views: $(LEF) $(LIBERTY) $(VERILOG)
	@mkdir -p lib
	@for cell in $(CELLS); do \
		cp build/views/$$cell.lef cells/$$cell/$$cell.lef; echo "update-views: cells/$$cell/$$cell.lef"; \
		cp build/views/$$cell.v cells/$$cell/$$cell.v; echo "update-views: cells/$$cell/$$cell.v"; \
	done
	@for path in $(LIBERTY); do cp $$path lib/; echo "update-views: lib/$$(basename $$path)"; done

# Kit cells that the studies compare against, extracted as the project's own are
KIT_CELLS := sg13g2_buf_1 sg13g2_buf_16 sg13g2_inv_4 sg13g2_buf_8
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

$(KIT_EXTRACTED) &: signoff/kit.toml
	signoff extract signoff/kit.toml $(KIT_CELLS)

# Block through OpenROAD-flow-scripts, one core a tool. The flow runs its steps one at a time,
# because its own Makefile is not safe under make -j.
BLOCK_WORK := $(CURDIR)/build/block
BLOCK_RESULTS := build/block/results/ihp-sg13g2/bus/base
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
ORFS := $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(BLOCK_WORK) FLOW_HOME=$(FLOW_HOME)
block_libs = $(KIT_LIB)/sg13g2_stdcell_$(1).lib $(filter %_$(1).lib,$(LIBERTY))

block: $(BLOCK_RESULTS)/6_final.odb

$(BLOCK_RESULTS)/6_final.odb: $(wildcard block/*) $(GDS) $(LEF) $(LIBERTY)
	@[ -n "$(FLOW_HOME)" ] || { echo "block: FLOW_HOME is not set"; exit 1; }
	@rm -rf $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/reports $(BLOCK_WORK)/objects
	@mkdir -p $(BLOCK_WORK)
	@set -o pipefail; $(ORFS) 2>&1 | tee $(BLOCK_WORK)/flow.log | grep --line-buffered -E '^Running |Number of violations' \
		|| { tail -40 $(BLOCK_WORK)/flow.log; echo "block: the flow failed, see build/block/flow.log"; exit 1; }
	@set -o pipefail; for corner in $(CORNERS); do \
		tclsh block/liberty_check.tcl $(BLOCK_RESULTS)/6_final.v $(KIT_LIB)/sg13g2_stdcell_$$corner.lib \
			build/views/ivlane*_$$corner.lib 2>&1 | sed "s/^/$$corner: /" || exit 1; \
	done
	@BLOCK_RESULTS=$(BLOCK_RESULTS) TYP_LIBS="$(call block_libs,typ_1p20V_25C)" \
		SLOW_LIBS="$(call block_libs,slow_1p08V_125C)" FAST_LIBS="$(call block_libs,fast_1p32V_m40C)" \
		openroad -no_splash -no_init -threads 1 -exit block/timing.tcl > $(BLOCK_WORK)/timing.txt 2>&1 \
		|| { cat $(BLOCK_WORK)/timing.txt; echo "block: the timing report failed"; exit 1; }
	@grep -E '^(timing: .* setup|lane: )' $(BLOCK_WORK)/timing.txt
	@grep 'detailed route wire length' $(BLOCK_WORK)/timing.txt | sed 's/^.*Net /block: /'

# Studies, outside CI
study: $(EXTRACTED) $(KIT_EXTRACTED)
	tclsh study/iv_buf_24.tcl
	tclsh study/iv_lsdrv_4.tcl
	tclsh study/iv_lsrcv_1.tcl
	tclsh study/iv_bufsl_8.tcl

# Stages that are not built yet
datasheets:
	@echo "make $@: this stage is not built yet (see signoff/pending)"; exit 1

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending
	@echo "== tests/known-misses"
	@cat tests/known-misses

clean:
	rm -rf build
