# lark-prescaler: set-up, views, sign-off and tests.
# `make setup` once on a fresh machine; `make` builds every cell's views and
# runs `signoff run`; `make test` runs the tests.

# The image's Python 3.12 (klayout-pex needs 3.12); pyenv names it.
PY312   ?= $(shell pyenv prefix 3.12.1 2>/dev/null)/bin/python
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := lark_tspc_div2 lark_tspc_div23 lark_pgen lark_ppcla
SIGNOFF_CONF := signoff/lark.toml

.PHONY: all setup apt cells views install-views extract characterise install-lib datasheets \
        signoff studies reference test clean \
        $(addprefix cell-,$(CELLS)) $(addprefix view-,$(CELLS))

all: views extract characterise signoff

setup: apt $(VENV)/.done

# Debian packages the project calls (ngspice, magic, netgen, klayout and
# openroad come with the machine image; these are what the project adds).
apt:
	@command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)

$(VENV)/.done: pyproject.toml
	$(PY312) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

views cells: $(addprefix cell-,$(CELLS))

# One cell's views: layout, schematic, LEF and Verilog.  A fault's build calls
# only its own cell's target (review finding R15).
$(addprefix cell-,$(CELLS)): cell-%:
	$(PY) -m lark_prescaler.build $*

# One cell's views, built and copied to cells/CELL/: what a fault's build
# runs after its patch changes a schematic or a sizing file.
$(addprefix view-,$(CELLS)): view-%: cell-%
	mkdir -p cells/$* && cp build/views/$*/$*.cdl build/views/$*/$*.lef build/views/$*/$*.v cells/$*/

# Developers: after a change to a generator or sizing file, copy the rebuilt
# views to cells/ and commit them ([[rebuilt]] in signoff/lark.toml checks).
install-views: $(addprefix view-,$(CELLS))

# The netlists that signoff's checks simulate, for the own studies and benches;
# and the kit cells that the benches use: the reference divider's flip-flop
# and the input driver.
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_inv_2
extract: views
	signoff extract $(SIGNOFF_CONF)
	signoff extract $(SIGNOFF_CONF) $(KIT_CELLS)

# Liberty at tt and ss from ngspice on the extracted netlists, into build/lib;
# [[rebuilt]] in signoff/lark.toml compares it with the committed lib/.
characterise: extract
	$(PY) -m lark_prescaler.characterise --out build/lib

# Developers: after a change that moves the Liberty, copy it to lib/ and
# rebuild the views (their specify blocks come from lib/lark_tt.lib).
install-lib: characterise
	mkdir -p lib && cp build/lib/lark_tt.lib build/lib/lark_ss.lib lib/
	$(MAKE) install-views

# One-page datasheets from lib/ and the last whole signoff run.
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

signoff:
	signoff run $(SIGNOFF_CONF)

# reports/reference.md from the last whole signoff run.
reference:
	$(PY) -m lark_prescaler.report_reference

test:
	$(PY) -m pytest -q

clean:
	rm -rf build
