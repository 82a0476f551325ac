SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: sim unit check trim-curve trim-cases crossings iip3 noise-check clean

sim:
	$(SIGNOFF) sim signoff/pemrx.toml frontend --corner tt
	$(SIGNOFF) sim signoff/pemrx.toml trim --corner tt

unit:
	$(TCLSH) tests/unit.tcl

check: unit
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

trim-curve:
	$(TCLSH) trim/make_curve.tcl

trim-cases:
	$(TCLSH) trim/make_cases.tcl

crossings:
	$(TCLSH) crossings/crossings.tcl

iip3:
	$(SIGNOFF) sim signoff/pemrx.toml iip3 --corner tt

noise-check:
	$(SIGNOFF) sim signoff/pemrx.toml noise --corner tt

clean:
	rm -rf build spec
