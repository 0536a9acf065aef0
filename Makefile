# ---------------------------------------------------------------------------
# Makefile  lpf netlists, tests and sign-off
# ---------------------------------------------------------------------------

CELLS      := lpf_bias lpf_core lpf_pmir lpf_rsw lpf_cap lpf_buf
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3

.PHONY: all netlist test pytest signoff pending clean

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

# tests
pytest:
	$(PYTHON) -m pytest -q

signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
