CONFIG  := signoff/giga_retain.toml
CORNER  ?= typical
CORNERS := typical slow fast

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
RTL        := $(wildcard rtl/*.sv)

KIT_CELLS  := BUFx2_ASAP7_75t_R

# The model and the logic bench run in their own Python environment.
PYTHON_BASE ?= python3
VENV       := build/venv
PYTHON     := $(VENV)/bin/python

.PHONY: all cells kit cosim venv loop model loop-trace bench logic test kat clean check-corner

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

# TESTS
kat:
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
