# ---------------------------------------------------------------------------
# Makefile  lpf netlists, tests and sign-off
# ---------------------------------------------------------------------------

CELLS      := lpf_bias lpf_core lpf_pmir lpf_rsw lpf_cap lpf_buf
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3

.PHONY: all deps netlist layout layout-png test pytest signoff pending plots clean

all: netlist

# xschem netlists
# The top cell's .subckt and .ends come out commented, so they are restored.
# Runs are serial because several xschem runs in the same second can exit
# with no netlist.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@

.NOTPARALLEL:

# layout of lpf_core, drawn by the kit's device generator in Magic
# The GDS is built, never committed. The picture uses the kit's layer colours.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/layout
	rm -f build/layout/lpf_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lpf_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/lpf_core.gds || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	@grep '^lpf_core:' build/layout/magic.log

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/lpf_core.gds $(KLAYOUT_LYP) doc/layout.png

# Python packages of the measurements
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# tests
pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# datasheet curves from the last whole sign-off run
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plot_curves.py build/signoff/lpf/spec

clean:
	rm -rf build
