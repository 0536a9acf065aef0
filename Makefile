# ---------------------------------------------------------------------------
# Makefile  lpf netlists, tests and sign-off
# ---------------------------------------------------------------------------

CELLS      := lpf_bias lpf_core lpf_pmir lpf_rsw lpf_cap lpf_buf
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3

.PHONY: all deps netlist test pytest signoff pending plots devices clean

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

# device runs behind the design notes, outside CI
# Each deck loads the kit itself, so its path follows PDK_ROOT.
DEVICE_DECKS := $(wildcard benches/dev/*.sp)

devices: $(DEVICE_DECKS:benches/dev/%.sp=build/dev/%.log)

build/dev/%.log: benches/dev/%.sp
	@mkdir -p build/dev
	sed 's|/opt/pdk|$(PDK_ROOT)|' $< > build/dev/$*.sp
	cd build/dev && ngspice -b $*.sp > $*.log 2>&1
	@grep -E '^(diode|[a-z0-9_]+ = )' $@

clean:
	rm -rf build
