# antler-step build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
JOBS ?= 3

.PHONY: sim test unit signoff crossings

# run the whole chain at typical
sim:
	$(SIGNOFF) sim signoff/antler_step.toml chain --corner tt

# run unit tests, then the sign-off
test: unit signoff

unit:
	tclsh tests/run.tcl

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# rerun the crossing corners record
crossings:
	JOBS=$(JOBS) SIGNOFF=$(SIGNOFF) tclsh records/crossings/crossings.tcl
