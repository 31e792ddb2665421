# antler-step build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
JOBS ?= 3

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: sim test unit signoff layout crossings overload

# run the whole chain at typical
sim: layout
	$(SIGNOFF) sim signoff/antler_step.toml chain --corner tt

# run unit tests, then the sign-off
test: unit signoff

unit:
	tclsh tests/run.tcl

# draw the core, then add the rppd EXTBlock
layout:
	mkdir -p build/layout
	rm -f build/layout/antler_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/antler_core.tcl </dev/null
	$(PYTHON_EXE) layout/rppd_extblock.py build/layout/antler_core.gds

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# rerun the crossing corners record
crossings:
	JOBS=$(JOBS) SIGNOFF=$(SIGNOFF) tclsh records/crossings/crossings.tcl

# rerun the overload recovery record on the drawn core
overload: layout
	SIGNOFF=$(SIGNOFF) tclsh records/overload/overload.tcl
