CONFIG  := signoff/giga_retain.toml
CORNER  ?= typical
CORNERS := typical slow fast

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
RTL        := $(wildcard rtl/*.sv)

KIT_CELLS  := BUFx2_ASAP7_75t_R

# The model and the logic bench run in their own Python environment.
PYTHON_BASE ?= python3
comma := ,
space := $(empty) $(empty)
VENV       := build/venv
PYTHON     := $(VENV)/bin/python

.PHONY: all cells kit cosim venv loop model loop-trace bench logic test kat clean check-corner check-reference wires2x crossings

all: cells kit cosim venv

# NETLISTS
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym cells/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl build/cells $<

kit: $(KIT_CELLS:%=build/kit/%.spice)

build/kit/%.spice: scripts/kitcells.tcl
	tclsh scripts/kitcells.tcl build/kit $*

# CO-SIMULATION
cosim: build/cosim/logic.vvp

build/cosim/logic.vvp: $(RTL) build/rtl/pump_table_flat.svh
	mkdir -p build/cosim
	iverilog -g2012 -I rtl -I build/rtl -o $@ -s cosim_wrapper rtl/cosim_wrapper.sv $(filter-out rtl/cosim_wrapper.sv,$(RTL))

# Icarus has no unpacked array parameters, so its builds read a flat copy of the pump table.
build/rtl/pump_table_flat.svh: rtl/pump_table.svh scripts/pump_table.tcl
	tclsh scripts/pump_table.tcl $< $@

# PYTHON
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# BENCHES
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2;; esac

loop: check-corner all
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The model bench, then its figures and the phase-step agreement against the
# newest transistor settling trace of this corner. The summary is printed even
# when a row misses, and the target still fails then.
model: check-corner all
	signoff sim $(CONFIG) model --corner $(CORNER); status=$$?; \
	tclsh scripts/model_summary.tcl $(CORNER) && exit $$status

# Copies the newest loop run's settling trace to model/traces/ for committing.
loop-trace: check-corner
	tclsh scripts/loop_trace.tcl $(CORNER)

bench: check-corner all
	@test -n "$(BLOCK)" || { echo "name the bench with BLOCK=..." >&2; exit 2; }
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

logic: all
	signoff sim $(CONFIG) logic
	signoff sim $(CONFIG) flow

# MARGIN RERUNS
# Recorded runs, not part of CI: each costs about as much as a sign-off run.
# Their tables set each figure beside the one of a sign-off run at 1x wires
# and the sign-off corners, by default the last one in this clone (make test);
# REFERENCE names another run's spec folder. The wall seconds and the shell's
# times output go beside the runs for the tables' last line, and the table is
# printed even when a bench fails, after which the target fails too.
REFERENCE        ?= build/signoff/giga_retain/spec
SPEC_BENCHES     := loop vco dac power pfdcp model dcc comparator
CROSSING_BENCHES := vco pfdcp dac comparator dcc model

check-reference:
	@test -d "$(REFERENCE)" || { echo "no sign-off run in $(REFERENCE): run make test first, or name a run's spec folder with REFERENCE=" >&2; exit 2; }

# Every local net at 0.30 fF in place of 0.15 fF, every row's bench at every corner.
wires2x: all check-reference
	rm -rf build/wires2x && mkdir -p build/wires2x
	start=$$(date +%s); \
	GIGA_WIRE_SCALE=2 signoff sim $(CONFIG) $(SPEC_BENCHES) --corner $(subst $(space),$(comma),$(CORNERS)) --out build/wires2x/run; \
	status=$$?; git rev-parse --short HEAD > build/wires2x/run/commit.txt; times > build/wires2x/times.txt; echo $$(( $$(date +%s) - start )) > build/wires2x/wall_s.txt; \
	tclsh scripts/margins.tcl wires2x "$(REFERENCE)" build/wires2x "$(SPEC_BENCHES)" && exit $$status

# The supply and temperature crossings that the sign-off corners leave out:
# slow and fast transistors at 0.665 and 0.735 V, each at -20 and 110 C, with
# the passives at the opposite extreme. The two processes run side by side,
# four benches each at one ngspice job a bench.
crossings: all check-reference
	rm -rf build/crossings && mkdir -p build/crossings
	start=$$(date +%s); \
	GIGA_JOBS=1 signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner slow --at vdd=0.665,0.735 --at temp=-20,110 \
	    --at res_scale=0.85 --at cap_scale=0.85 -j 4 --out build/crossings/ss > build/crossings/ss.log 2>&1 & ss=$$!; \
	GIGA_JOBS=1 signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner fast --at vdd=0.665,0.735 --at temp=-20,110 \
	    --at res_scale=1.15 --at cap_scale=1.15 -j 4 --out build/crossings/ff > build/crossings/ff.log 2>&1 & ff=$$!; \
	wait $$ss; ss_status=$$?; wait $$ff; ff_status=$$?; \
	for part in ss ff; do git rev-parse --short HEAD > build/crossings/$$part/commit.txt; done; \
	times > build/crossings/times.txt; echo $$(( $$(date +%s) - start )) > build/crossings/wall_s.txt; \
	cat build/crossings/ss.log build/crossings/ff.log; \
	tclsh scripts/margins.tcl crossings "$(REFERENCE)" build/crossings "$(CROSSING_BENCHES)" && \
	test $$ss_status -eq 0 && test $$ff_status -eq 0

# TESTS
kat: model-kat
	tclsh tests/all.tcl
	tclsh tests/logic/run.tcl

test: all kat
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build

# MODEL
.PHONY: model-kat model-table

model-kat: venv
	$(PYTHON) -m unittest discover -s tests/model

MODEL_CASES := $(foreach corner,$(CORNERS),tests/cases/model_parameters_$(corner).json)

model-table: venv
	$(PYTHON) -m model pump-table --parameters $(MODEL_CASES) --output rtl/pump_table.svh

# The logic's standby exit around the plant, against the model's exit run
.PHONY: model-exit-check

model-exit-check: venv build/rtl/pump_table_flat.svh
	$(PYTHON) tests/model/logic_exit_run.py --build build/tests/model_exit --include build/rtl
