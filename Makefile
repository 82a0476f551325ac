SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh
KLAYOUT ?= klayout
GNUPLOT ?= gnuplot
PDK_ROOT ?= /opt/pdk
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BAND_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
TABLE_FILES := README.md doc/datasheet.rst
FROM ?= build/signoff

.PHONY: sim unit check layout layout-png codes trim-curve trim-cases txpower-curve txpower-cases trim-yield crossings iip3 iip3-record p1db-full \
	plot-p1db rx-ratings noise-check rfmode clean band plot-band width-record plot-width tables record-run model-record plot-model mim-removal

sim: layout
	$(SIGNOFF) sim signoff/pemrx.toml frontend --corner tt
	$(SIGNOFF) sim signoff/pemrx.toml trim --corner tt

unit:
	$(TCLSH) tests/unit.tcl

check: unit layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# the kit's PCell library writes preprocessed modules under fixed names in TMPDIR, so builds that run
# at once (the planted faults) each get their own
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/pemrx_core.py

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py

# the codes set at test, from the trim and tx benches at one corner of each process and passives
codes: layout
	$(TCLSH) trim/make_codes.tcl

trim-curve:
	$(TCLSH) trim/make_curve.tcl

trim-cases:
	$(TCLSH) trim/make_cases.tcl

txpower-curve: layout
	$(TCLSH) trim/make_txpower.tcl curve

txpower-cases: layout
	$(TCLSH) trim/make_txpower.tcl cases

# the mismatch sigma comes from the named run's values
YIELD_RUN ?= ci-7ec8770
trim-yield:
	$(TCLSH) trim/yield.tcl $(YIELD_RUN) doc/records/runs/$(YIELD_RUN)/pemrx/values.csv

crossings:
	$(TCLSH) crossings/crossings.tcl

iip3:
	$(SIGNOFF) sim signoff/pemrx.toml iip3 --corner tt

iip3-record: layout
	$(TCLSH) studies/iip3_record.tcl

# about 70 min at five corners, three runs at once; P1DB_FULL_ARGS="-corners tt,ff_cold -powers 0,4,8" narrows it
P1DB_FULL_ARGS ?=
p1db-full: layout
	$(TCLSH) studies/p1db_full.tcl $(P1DB_FULL_ARGS)

# about 17 min and 31 cpu-minutes at five corners, two runs at once; RX_RATINGS_ARGS="-corners tt -record build/rx_ratings.csv" narrows it
RX_RATINGS_ARGS ?=
rx-ratings: layout
	$(TCLSH) studies/rx_ratings.tcl $(RX_RATINGS_ARGS)

plot-p1db:
	cd doc/plots && $(GNUPLOT) compression.gp && $(GNUPLOT) device_voltage.gp

noise-check:
	$(SIGNOFF) sim signoff/pemrx.toml noise --corner tt

clean:
	rm -rf build spec

rfmode:
	$(SIGNOFF) sim studies/pemrx_studies.toml rfmode --corner tt

mim-removal: layout
	$(SIGNOFF) sim studies/pemrx_studies.toml mim_removal --corner tt

band:
	$(TCLSH) doc/record_band.tcl $(BAND_CORNERS)

model-record: layout
	$(TCLSH) doc/record_model.tcl $(BAND_CORNERS)

plot-model:
	$(GNUPLOT) doc/plots/trim_curve.gp

plot-band:
	$(GNUPLOT) doc/plots/rx_band.gp
	$(GNUPLOT) doc/plots/tx_band.gp

width-record:
	$(TCLSH) doc/record_width.tcl

plot-width:
	$(GNUPLOT) doc/plots/width.gp

tables:
	$(TCLSH) doc/tables.tcl "$(RUN)" "$(CONFIGS)" $(TABLE_FILES)

record-run:
	$(TCLSH) doc/record_run.tcl "$(RUN)" "$(FROM)" $(CONFIGS)
