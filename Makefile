# ---------------------------------------------------------------------------
# Makefile  lpf netlists, tests and sign-off
# ---------------------------------------------------------------------------

CELLS      := lpf_bias lpf_core lpf_pmir lpf_rsw lpf_cap lpf_buf lpf_fbf
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3
JOBS       ?= 2

.PHONY: all deps netlist layout layout-png test pytest signoff pending plots area devices crossings mismatch convert-slow clean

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

signoff: deps netlist layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# datasheet curves and model records from the last whole sign-off run
# The model is rebuilt from the block data of the model bench at tt.
plots:
	$(PYTHON) -m pip install -q matplotlib==3.11.2
	$(PYTHON) doc/plot_curves.py build/signoff/lpf/spec

# device and MIM area of the blocks that are not drawn
area: netlist
	$(PYTHON) doc/area_estimate.py build/xschem

# device runs behind the design notes, outside CI
# Each deck loads the kit itself, so its path follows PDK_ROOT.
DEVICE_DECKS := benches/dev/pmirror_width.sp

devices: $(DEVICE_DECKS:benches/dev/%.sp=build/dev/%.log)

build/dev/%.log: benches/dev/%.sp
	@mkdir -p build/dev
	sed 's|/opt/pdk|$(PDK_ROOT)|' $< > build/dev/$*.sp
	cd build/dev && ngspice -b $*.sp > $*.log 2>&1
	@grep -E '^(diode|[a-z0-9_]+ = )' $@

# crossings of process, supply and passives, outside CI
# Each corner is given its own temperature with --at, because the fc rows
# would otherwise sweep -40, 27 and 85 C.
CROSSINGS := ss_cold@-40 ff_hot_low_vdd@85 ss_cold_rc_low@-40 ff_hot_rc_high@85

crossings: deps netlist
	@mkdir -p build/crossings
	@{ echo "bench   blocks"; \
	   echo "idd     lpf_bias (tail and buffer bias, supply current)"; \
	   echo "ac      lpf_core, lpf_rsw, lpf_cap (corners and ratio)"; \
	   echo "offset  lpf_pmir (offset through the mirror)"; \
	   echo "stab    lpf_buf (phase margins)"; } > build/crossings/summary.txt
	@for entry in $(CROSSINGS); do \
	  corner=$${entry%@*}; temp=$${entry#*@}; \
	  signoff sim benches/crossings.toml idd ac offset stab --corner $$corner --at temp=$$temp \
	    --samples 0 -j $(JOBS) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  { echo; echo "== $$corner"; grep -E '^(idd|ac|offset|stab|row) ' build/crossings/$$corner.log; } \
	    >> build/crossings/summary.txt; \
	done
	@cat build/crossings/summary.txt

# offset and corner ratios under mismatch, 300 samples at each corner, outside CI
# Each corner runs at its own temperature, where the sampled ratio rows of
# signoff/lpf.toml are judged (-40 C at ss_cold, 85 C at ff_hot).
MISMATCH := tt@27 ss_cold@-40 ff_hot@85

mismatch: deps netlist layout
	@mkdir -p build/mismatch
	@rm -f build/mismatch/summary.txt
	@for entry in $(MISMATCH); do \
	  corner=$${entry%@*}; temp=$${entry#*@}; \
	  signoff sim signoff/lpf.toml offset ac --corner $$corner --at temp=$$temp --samples 300 -j $(JOBS) \
	    --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1; \
	  { echo "== $$corner, $$temp C, 300 samples"; \
	    grep -E '^(offset|ac) .*mismatch' build/mismatch/$$corner.log; \
	    for row in fc_ratio_sampled fc_ratio_slow_sampled offset_sigma_low offset_sigma_high offset_sigma_slow; do \
	      $(PYTHON) benches/sample_stats.py build/mismatch/$$corner/spec/values.csv $$row; \
	    done; \
	    echo; } >> build/mismatch/summary.txt; \
	done
	@cat build/mismatch/summary.txt

# 1 Hz range under a sampling converter, outside CI
# The deck runs 1.2 s of samples, about 40 minutes a corner, so the three
# corners run side by side at their own temperatures.
CONVERT_SLOW := tt@27 ss_cold@-40 ff_hot@85

convert-slow: deps netlist layout
	@mkdir -p build/convert
	@for entry in $(CONVERT_SLOW); do \
	  corner=$${entry%@*}; temp=$${entry#*@}; \
	  signoff sim benches/convert.toml convert_slow --corner $$corner --at temp=$$temp --samples 0 -j 1 \
	    --out build/convert/$$corner > build/convert/$$corner.log 2>&1 & \
	done; wait
	@for entry in $(CONVERT_SLOW); do \
	  corner=$${entry%@*}; \
	  echo "== $$corner"; grep -E '^convert_slow .*sample_err_slow_mv=' build/convert/$$corner.log || { cat build/convert/$$corner.log; exit 1; }; \
	done

clean:
	rm -rf build
