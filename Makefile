# IREF100N build and checks

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS   := ngspice iverilog vvp yosys klayout $(SIGNOFF)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tools rtl gmid layout layout-png sim test pytest signoff lint plots clean crossings crossing-runs FORCE

all: tools rtl gmid layout

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool is not installed (see README.md)"; exit 1; }; \
	done
	@$(PYTHON) -c 'import pytest' 2>/dev/null || { echo "make: pytest is not installed for $(PYTHON)"; exit 1; }

# trim logic for d_cosim (Icarus through ngspice's ivlng)
rtl: build/rtl/trim_ctrl_cosim.vvp

build/rtl/trim_ctrl_cosim.vvp: rtl/trim_ctrl.sv bench/trim_ctrl_cosim.sv | tools
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_ctrl_cosim -o $@ rtl/trim_ctrl.sv bench/trim_ctrl_cosim.sv

lint: | tools
	yosys -q -p "read_slang rtl/trim_ctrl.sv; synth -top trim_ctrl; check -assert"

gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: tools/gmid.py | tools
	$(PYTHON) tools/gmid.py build

# drawn blocks of the core (build/gds), from the kit's PCells
LAYOUTS := build/gds/trimdac.gds build/gds/stcell.gds build/gds/bmul.gds

layout: $(LAYOUTS)

build/gds/%.gds: layout/draw_core.py netlist/%.spice | tools
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/draw_core.py -rd blocks=$*

# the layout follows a change of the netlist's generator
netlist/trimdac.spice: netlist/trimdac_gen.py
	$(PYTHON) netlist/trimdac_gen.py

netlist/stcell.spice netlist/bmul.spice &: netlist/core_gen.py
	$(PYTHON) netlist/core_gen.py

# layout pictures for the docs (not part of CI)
layout-png: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(KLAYOUT) -r layout/snapshot.py -rd block=$$(basename $$gds .gds) || exit 1; done

# whole-macro trim at tt, 27 C and 1.2 V, once and without the mismatch samples: prints the code and IOUT
sim: all
	$(SIGNOFF) sim signoff/iref.toml macro --corner tt_27C_1v20 --at vdd=1.2 --at temp=27 --samples 0

pytest: | tools
	$(PYTHON) -m pytest -q tests

# what CI runs: own tests, then every configuration through signoff
test: all lint pytest signoff

# The configurations run side by side (the drawn blocks' DRC and LVS beside the macro's
# benches); each leaves its exit code beside its log, and a missing code fails.
signoff: all
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; rm -f $$log $$log.rc; \
	  ( $(SIGNOFF) run $$config > $$log 2>&1; echo $$? > $$log.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF FAIL\|^SIGNOFF ERROR' && status=1; \
	  [ "$$(cat $$log.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# each block's shortest bench once at the further corner crossings (not part of CI)
CROSSING_CONFIG  := signoff/crossings/iref.toml
CROSSING_BENCHES := tc line stability startup trimdac icomp power
CROSSING_CORNERS := ss_0C_1v08 ff_70C_1v08 sf_27C_1v20 fs_27C_1v20 ff_70C_1v32_rcwcs ss_0C_1v08_rcbcs
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) -j2 crossing-runs
	@mkdir -p runs
	$(PYTHON) tools/crossings.py --logs build/crossings --commit $$(git rev-parse --short HEAD) \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --out runs/crossings.rst

crossing-runs: $(CROSSING_LOGS)

# a run that stops leaves its exit code beside the log, and the table reports it
build/crossings/%.log: FORCE
	@mkdir -p $(@D)
	@echo "signoff sim $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*))"
	@$(SIGNOFF) sim -j 1 $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 --out build/crossings/$* > $@ 2>&1; echo $$? > build/crossings/$*.rc

FORCE:

# datasheet plots from the last signoff run (needs matplotlib; not part of CI)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
