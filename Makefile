# klayout-pex needs Python 3.12: the image's, which pyenv names.
PY312   ?= $(shell pyenv prefix 3.12.1 2>/dev/null)/bin/python
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := lark_tspc_div2 lark_tspc_div23 lark_pgen lark_ppcla lark_pl_div2_core lark_pl_div2
# the row cells of the cells configuration, the cores of the window
# configuration, and the cells the characteriser takes
ROW_CELLS  := lark_tspc_div2 lark_tspc_div23 lark_pgen lark_ppcla lark_pl_div2
CORE_CELLS := lark_pl_div2_core
CHAR_CELLS := $(ROW_CELLS) $(CORE_CELLS)
SIGNOFF_CONF := signoff/lark.toml
WINDOW_CONF  := signoff/lark_window.toml
# ngspice runs at once in the characteriser; empty takes one a core.
JOBS    ?=

# the kit cells that the benches use: the reference divider's flip-flop, the
# divider bench's input driver and the capture bench's inverter
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_inv_2 sg13g2_inv_1

BUILD_CELL   := $(PY) -m lark_prescaler.build
CHARACTERISE := $(PY) -m lark_prescaler.characterise --out build/lib$(if $(JOBS), --jobs $(JOBS))

GDS           := $(CELLS:%=build/gds/%.gds)
EXTRACTED     := $(ROW_CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
CORE_EXTRACTED := $(CORE_CELLS:%=build/extracted/%.spice)
LIBS          := $(foreach lib,lark lark_cores,build/lib/$(lib)_tt.lib build/lib/$(lib)_ss.lib)
CHARACTERISED := $(foreach corner,tt ss,$(CHAR_CELLS:%=build/characterise/$(corner)/%.json))
# the modules that draw a GDS, and those that the characteriser runs
GENERATOR     := $(wildcard lark_prescaler/cells/*.py) \
                 $(addprefix lark_prescaler/,build.py circuit.py sizingfile.py tomlfile.py \
                   template.py geom.py layoutgen.py router.py)
CHARACTERISER := $(wildcard lark_prescaler/characterise/*.py) lark_prescaler/benches/spice.py \
                 signoff/lark.limits.toml

.PHONY: all setup apt cells views install-views extract characterise install-lib datasheets \
        block block-report signoff signoff-window studies sizing reference test clean \
        $(addprefix cell-,$(CELLS)) $(addprefix view-,$(CELLS))

all: views extract characterise block signoff signoff-window

setup: apt $(VENV)/.done

# ngspice, magic, netgen, klayout, iverilog, OpenSTA and yosys come with the
# machine image; patch is the one Debian package the project adds.
apt:
	@command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)

$(VENV)/.done: pyproject.toml
	$(PY312) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

views cells: $(addprefix cell-,$(CELLS))

# One cell's views, always rebuilt.  A fault's build calls only its own
# cell's target (review finding R15).
$(addprefix cell-,$(CELLS)): cell-%:
	$(BUILD_CELL) $*

# one cell's views copied to cells/CELL/
$(addprefix view-,$(CELLS)): view-%: cell-%
	mkdir -p cells/$* && cp build/views/$*/$*.cdl build/views/$*/$*.lef build/views/$*/$*.v cells/$*/

install-views: $(addprefix view-,$(CELLS))

# the netlists that signoff's checks simulate, for the benches and studies;
# lark_pl_div2_core is a cell of the window configuration only
extract: views
	signoff extract $(SIGNOFF_CONF)
	signoff extract $(SIGNOFF_CONF) $(KIT_CELLS)
	signoff extract $(WINDOW_CONF) $(CORE_CELLS)

characterise: extract
	$(CHARACTERISE)

# Copies the Liberty to lib/ and rebuilds the views, whose specify blocks
# come from the libraries at tt.
install-lib: characterise
	mkdir -p lib && cp $(LIBS) lib/
	$(MAKE) install-views

datasheets:
	$(PY) -m lark_prescaler.datasheet

# The studies and second methods of the design reference, section 9; each
# writes its report in reports/studies/.
studies: extract
	$(PY) -m lark_prescaler.study.min_pulse_width
	$(PY) -m lark_prescaler.study.retention_decay
	$(PY) -m lark_prescaler.study.retention_decay_check
	$(PY) -m lark_prescaler.study.divider_check
	$(PY) -m lark_prescaler.study.fmax_check
	$(PY) -m lark_prescaler.study.delay_vs_length
	$(PY) -m lark_prescaler.study.fmin_check
	$(PY) -m lark_prescaler.study.pulse_window

# The routed block of every row cell (flow/block) in build/block, which
# signoff's routed check reads; OpenROAD takes BLOCK_THREADS threads.
BLOCK_THREADS ?= 3
block: $(GDS)
	$(PY) -m lark_prescaler.block run --threads $(BLOCK_THREADS)

# reports/block.md, from the last `make block` on a clean tree and the signoff
# run that judged its GDS
block-report:
	$(PY) -m lark_prescaler.block report

# signoff's report does not name the commit it judged: runrecord notes the
# tree before the run and binds it to the report after it.
signoff:
	$(PY) -m lark_prescaler.runrecord start
	signoff run $(SIGNOFF_CONF)
	$(PY) -m lark_prescaler.runrecord finish

# the window configuration, after the cells configuration
signoff-window:
	$(PY) -m lark_prescaler.runrecord start lark_window
	signoff run $(WINDOW_CONF)
	$(PY) -m lark_prescaler.runrecord finish lark_window

reference:
	$(PY) -m lark_prescaler.report_reference

# The sizing loop of one cell (the design reference, section 2), resumed from
# reports/sizing/CELL.csv; its final re-measure writes reports/sizing/CELL.md.
# Not run by CI.  BUDGET sets the evaluations, AT_ONCE the bench runs at once.
sizing: $(VENV)/.done $(KIT_EXTRACTED)
	@test -n "$(CELL)" || { echo "make sizing CELL=NAME: name a cell"; exit 1; }
	$(PY) -m lark_prescaler.sizing $(CELL)$(if $(BUDGET), --budget $(BUDGET))$(if $(AT_ONCE), --at-once $(AT_ONCE))

# What the tests read, built by file: on a fresh clone `make test` builds it,
# after `make` it is up to date and nothing is built twice.
$(GDS): build/gds/%.gds: cells/%/sizing.toml $(GENERATOR) | $(VENV)/.done
	$(BUILD_CELL) $*

# a sub-cell's sizing file draws its parent too
build/gds/lark_pl_div2.gds: cells/lark_pl_div2_core/sizing.toml

.SECONDEXPANSION:
$(EXTRACTED): build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(SIGNOFF_CONF) $*

$(KIT_EXTRACTED) &:
	signoff extract $(SIGNOFF_CONF) $(KIT_CELLS)

# the cores are no row cells: the window configuration holds them
$(CORE_EXTRACTED): build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(WINDOW_CONF) $*

$(LIBS) $(CHARACTERISED) &: $(EXTRACTED) $(CORE_EXTRACTED) $(CHARACTERISER)
	$(CHARACTERISE)

TEST_INPUTS := $(VENV)/.done $(EXTRACTED) $(KIT_EXTRACTED) $(CHARACTERISED)

# The test groups run at once, each in its own pytest, which numbers its own
# run folder outside the work tree (tests of runs outside git need one).  The
# group rest takes every file that the others do not name.  -k lets every
# group finish and print its failures, and the target fails when any does.
TEST_GROUPS := sizing layout pins window rest
TEST_FILES_sizing := tests/test_sizing_loop.py
TEST_FILES_layout := tests/test_faults.py tests/test_template.py
TEST_FILES_pins   := tests/test_pin_access.py
TEST_FILES_window := tests/test_fmin.py tests/test_margin.py
TEST_FILES_rest   := $(foreach f,$(TEST_FILES_sizing) $(TEST_FILES_layout) $(TEST_FILES_pins) $(TEST_FILES_window),--ignore=$(f))
.PHONY: $(TEST_GROUPS:%=test-%)

test: $(TEST_INPUTS)
	@$(MAKE) --no-print-directory -k -j $(words $(TEST_GROUPS)) --output-sync=target \
		$(TEST_GROUPS:%=test-%)

$(TEST_GROUPS:%=test-%): test-%: $(TEST_INPUTS)
	$(PY) -m pytest -q $(TEST_FILES_$*)

clean:
	rm -rf build
