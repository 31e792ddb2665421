# antler-step build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
JOBS ?= 3

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: sim test unit antenna signoff layout model model-records crossings overload datasheet

# run the whole chain at typical
sim: layout model
	$(SIGNOFF) sim signoff/antler_step.toml chain --corner tt

# run unit tests, the antenna check, then the sign-off
test: unit antenna signoff

unit: model
	tclsh tests/run.tcl

# draw the core, then add the rppd EXTBlock
layout:
	mkdir -p build/layout
	rm -f build/layout/antler_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/antler_core.tcl </dev/null
	$(PYTHON_EXE) layout/rppd_extblock.py build/layout/antler_core.gds

# run the kit's antenna deck on the core, which signoff's drc leaves out
antenna: layout
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/antenna.tcl build/layout/antler_core.gds build/antenna

# compile the Verilog-A model
model:
	mkdir -p build/model
	openvaf model/antler_step.va -o build/model/antler_step.osdi

signoff: layout model
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# rerun the model records
model-records: layout model
	SIGNOFF=$(SIGNOFF) tclsh records/model/model_records.tcl

# rerun the crossing corners record
crossings: layout model
	JOBS=$(JOBS) SIGNOFF=$(SIGNOFF) tclsh records/crossings/crossings.tcl

# run the datasheet plots outside CI
datasheet: layout model
	@if ! command -v gnuplot >/dev/null; then \
	  echo "installing gnuplot-nox and fonts-liberation"; \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y -q --no-install-recommends gnuplot-nox fonts-liberation; \
	fi
	SIGNOFF=$(SIGNOFF) PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/datasheet_plots.tcl

# rerun the overload recovery record on the drawn core
overload: layout model
	SIGNOFF=$(SIGNOFF) tclsh records/overload/overload.tcl
