# ratiotimed-sram: the project's commands (README). Every simulation goes through `signoff`,
# which supplies the kit's models for each corner of the specification.
SHELL   := /bin/bash
CONFIG  := signoff/sram.toml
CORNERS := tt ss ff sf fs
SIM     := signoff sim $(CONFIG)
CORNER  ?= ss

.PHONY: all tables typ corners mc trim layout model datasheet test

all: typ

# gm/ID, FO4, capacitance and cell read-current tables at each corner (written by the
# post script of the tables bench into tables/)
tables:
	@for c in $(CORNERS); do $(SIM) tables --corner $$c || exit 1; done

# the main job: the pattern on the whole macro at typical; prints pattern.bits_ok
typ:
	@mkdir -p build
	@$(SIM) pattern --corner tt | tee build/typ.log
	@python3 scripts/figure.py build/typ.log pattern tt bits_ok q_hold_ok --want bits_ok=128

# pattern and ripple at every corner
corners:
	@for c in $(CORNERS); do $(SIM) pattern --corner $$c && $(SIM) ripple --corner $$c || exit 1; done

# fixed-seed mismatch runs: sense amplifier offset and cell read SNM, 30 samples at tt
mc:
	@$(SIM) offset --corner tt --samples 30
	@$(SIM) snm --corner tt --samples 30

# the trim search at one corner (make trim CORNER=ss); prints the chosen code
trim:
	@mkdir -p build
	@$(SIM) trim --corner $(CORNER) | tee build/trim.$(CORNER).log
	@python3 scripts/figure.py build/trim.$(CORNER).log trim $(CORNER) first code sat fail

layout model datasheet:
	@echo "make $@: not built yet; it comes in a later issue (see signoff/pending)"; exit 1

# what CI runs: the whole sign-off, then the pending list; SIGNOFF FAIL or ERROR fails
test:
	@mkdir -p build
	@signoff run $(CONFIG) | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	  echo "== signoff/pending (items not met or not built yet)"; cat signoff/pending; \
	  exit $$status
