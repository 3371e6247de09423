# Geknee

PROFILE ?= ci
CORNER ?= tt_025C_1v80
CELLS ?= ci
ARCS ?=
JOBS ?= 2
TCLSH ?= tclsh
OUT := build/$(PROFILE)/lib/$(CORNER)
LIBRARY := $(OUT)/geknee_sky130_fd_sc_hd__$(CORNER).lib
STAGE := bin/stage

.PHONY: all characterise merge suites checks signoff pending test study clean clean-cache

all: merge

# Characterise the cells and merge them into the corner's library
characterise:
	$(STAGE) characterise $(TCLSH) bin/geknee characterise -corner $(CORNER) -profile $(PROFILE) -cells "$(CELLS)" $(if $(ARCS),-arcs '$(ARCS)') -j $(JOBS)

merge: characterise
	$(STAGE) merge $(TCLSH) bin/geknee merge -corner $(CORNER) -profile $(PROFILE)

suites:
	$(STAGE) suites $(TCLSH) tests/all.tcl

# Run the project's own checks on the merged library
checks: merge
	$(STAGE) check-arcs $(TCLSH) bin/geknee check arcs -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-unseen $(TCLSH) bin/geknee check unseen -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-misses $(TCLSH) bin/geknee check misses -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-bands $(TCLSH) bin/geknee check bands -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-centres $(TCLSH) bin/geknee check centres -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-gates $(TCLSH) bin/geknee check gates
	$(STAGE) check-paths $(TCLSH) bin/geknee check paths -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-mapping $(TCLSH) bin/geknee check mapping -corner $(CORNER) -profile $(PROFILE)
	$(STAGE) check-dcalc $(TCLSH) sta/dcalc_check.tcl $(LIBRARY)

# Run sign-off, then print the kit median of its report, which sign-off judges
signoff: merge
	$(STAGE) signoff signoff run signoff/hd_tt_025C.toml
	$(STAGE) kit-median $(TCLSH) bin/geknee kit-median -corner tt_025C_1v80 -profile ci

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: suites checks signoff pending

study:
	@echo "make study: the study profile is not built yet; it stands on signoff/pending" >&2
	@exit 1

clean:
	rm -rf build/ci build/study build/signoff build/run

clean-cache:
	rm -rf build/cache
