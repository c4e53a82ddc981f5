# ratiotimed-sram: the project's commands (README). Every simulation goes through `signoff`,
# which supplies the kit's models for each corner of the specification.
SHELL   := /bin/bash
CONFIG  := signoff/sram.toml
CORNERS := tt ss ff sf fs
SIM     := signoff sim $(CONFIG)
CORNER  ?= ss

.PHONY: all tables typ corners mc trim gds plots layout model fsm flow datasheet test

all: typ

# gm/ID, FO4, capacitance and cell read-current tables at each corner (written by the
# post script of the tables bench into tables/)
tables:
	@for c in $(CORNERS); do $(SIM) tables --corner $$c || exit 1; done

# the drawn blocks' GDS (never committed): the bit cell, the sense amplifier, the read column
gds:
	@mkdir -p build/layout
	@python3 layout/rt_cell.py && python3 layout/rt_sa.py && python3 layout/rt_col.py

# the small pictures of the drawn column and cell in doc/ (layout/plot.py, KLayout in batch)
plots: gds
	@klayout -zz -r layout/plot.py

# the main job: the pattern on the whole macro at typical; prints pattern.bits_ok
typ: gds
	@mkdir -p build
	@$(SIM) pattern --corner tt | tee build/typ.log
	@python3 scripts/figure.py build/typ.log pattern tt bits_ok q_hold_ok --want bits_ok=128

# pattern and ripple at every corner
corners: gds
	@for c in $(CORNERS); do $(SIM) pattern --corner $$c && $(SIM) ripple --corner $$c || exit 1; done

# fixed-seed mismatch runs: sense amplifier offset and cell read SNM, 30 samples at tt, the
# trim bench, 4 samples at tt (trim.first of each sample in its log), and the back-to-back
# reads at ss, 4 samples (altread)
mc: gds
	@$(SIM) offset --corner tt --samples 30
	@$(SIM) snm --corner tt --samples 30
	@$(SIM) trim --corner tt --samples 4
	@$(SIM) altread --corner ss --samples 4

# the trim search at one corner (make trim CORNER=ss); prints the chosen code
trim: gds
	@mkdir -p build
	@$(SIM) trim --corner $(CORNER) | tee build/trim.$(CORNER).log
	@python3 scripts/figure.py build/trim.$(CORNER).log trim $(CORNER) first code sat fail

# each drawn block's own sign-off (signoff help drawn): DRC in KLayout and Magic, LVS, the
# extraction and the block's own row; any SIGNOFF FAIL or ERROR stops it
DRAWN := rt_cell rt_sa rt_col
layout: gds
	@for b in $(DRAWN); do signoff run signoff/$$b.toml | tee build/layout/$$b.log || exit 1; \
	  tail -n 1 build/layout/$$b.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; done

# the model at one corner (make model CORNER=tt): each term of the replica equation from short
# simulations of the extracted column, the split at every code against the column's own, offset,
# ripple and the read-failure probability (model/)
model: gds
	@$(SIM) model --corner $(CORNER) --out build/model-$(CORNER) > build/model-$(CORNER).log; \
	  status=$$?; cat build/model-$(CORNER)/spec/model/$(CORNER)/command.log; tail -n 3 build/model-$(CORNER).log; \
	  exit $$status

# the trim state machine's own bench (Icarus Verilog) and its OpenROAD flow on sky130_fd_sc_hd
fsm:
	@$(SIM) fsm --corner tt
flow:
	@$(SIM) flow --corner tt

# the datasheet, doc/datasheet.md and its plots doc/ds_*.png, from the sign-off run that make test
# left in build/signoff/sram (scripts/datasheet.py; it needs matplotlib and gdstk, and the GDS)
RUN      ?= build/signoff/sram
RUN_NAME ?= make test (signoff run signoff/sram.toml) at commit $(shell git rev-parse --short HEAD)
datasheet: gds
	@python3 scripts/datasheet.py --run $(RUN) --name "$(RUN_NAME)"

# what CI runs: the drawn blocks' own sign-off, the whole sign-off of the macro, then the
# pending list; SIGNOFF FAIL or ERROR fails
test: layout
	@signoff run $(CONFIG) | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	  echo "== signoff/pending (items not met or not built yet)"; cat signoff/pending; \
	  exit $$status
