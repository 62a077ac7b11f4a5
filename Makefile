# thetamix make targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conversion
CORNER ?= typ

# signoff runs the benches' post scripts as python3, which must be the project's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test signoff convert sim ci gmid devices model clean

all: test signoff

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole, on the drawn core
signoff: setup layout model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the mixer converting at the typical corner
convert: setup layout model
	signoff sim signoff/thetamix.toml conversion --corner typ

# one bench at one corner while designing: make sim BENCH=noise CORNER=slow_hot
sim: setup layout model
	signoff sim signoff/thetamix.toml $(BENCH) --corner $(CORNER)

ci: test signoff
	@echo "== signoff/pending"; cat signoff/pending

# gm/id sweeps that size m1 and the bleed pair, at tt 27 C and ss 85 C
gmid: setup
	@for run in tt_27 ss_85; do \
	  corner=$${run%_*}; temp=$${run#*_}; folder=build/gmid/$$run; \
	  mkdir -p $$folder && cp $(SPICEINIT) $$folder/.spiceinit; \
	  sed "s/@CORNER@/$$corner/; s/@TEMP@/$$temp/" benches/gmid.sp > $$folder/gmid.sp; \
	  (cd $$folder && PDK=ihp-sg13g2 ngspice -b gmid.sp > gmid.log 2>&1) || exit 1; \
	done
	$(PYTHON) -m meas.gmid build/gmid --plot doc/gmid.png

# device facts the benches rely on: junction capacitance, rppd noise and tc
devices:
	mkdir -p build/devices && cp $(SPICEINIT) build/devices/.spiceinit && cp benches/devices.sp build/devices/
	cd build/devices && PDK=ihp-sg13g2 ngspice -b devices.sp > devices.log 2>&1
	@! grep -i "error" build/devices/devices.log
	@grep " = " build/devices/devices.log | grep -v "^Doing"

# the verilog-a model; signoff loads the .osdi and does not notice a stale one
MODEL_OSDI := build/model/thetamix.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/thetamix.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the drawn core from the kit's pcells, with sizes read from the cells' netlists
CORE_CELLS := $(addprefix cells/,core.spice gm.spice quad.spice bleed.spice load.spice)
.PHONY: layout layout-png

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py $(CORE_CELLS) $(VENV)/installed
	$(PYTHON) layout/core.py $@

layout-png: build/gds/core.gds
	$(PYTHON) layout/plot.py $< doc/core.png

# each block's shortest benches once at the crossings of the corner ranges, into notes/crossings.md.
# signoff exits 1 when a row misses, which the notes record, and 2 when it cannot run
.PHONY: crossings records

crossings: setup layout model
	$(PYTHON) -m meas.crossings config build/crossings/crossings.toml
	signoff run build/crossings/crossings.toml -j 3 --out build/signoff/crossings || test $$? -eq 1
	$(PYTHON) -m meas.crossings notes build/signoff/crossings notes/crossings.md --config build/crossings/crossings.toml --command "make crossings"

# one-off mismatch records (30 samples, schematic), run outside CI, into notes/mismatch-records.md.
# the notes are written even when a run fails, and say what is missing
records: setup model
	$(PYTHON) -m meas.records config build/records/records.toml
	status=0; \
	signoff sim build/records/records.toml pairs offset powerup --schematic --samples 30 -j 3 --out build/records/run || status=$$?; \
	$(PYTHON) -m meas.records notes build/records/run notes/mismatch-records.md --command "make records" && exit $$status

clean:
	rm -rf build .pytest_cache

# datasheet plots from short runs on the drawn core, into doc/. signoff exits 1 when a point misses
# its row, which the plots show, and 2 when it cannot run; meas.plots fails on any run that left no figure.
# the input power is swept through vrf, because signoff sets only parameters that a deck names in braces
.PHONY: plots
PLOT_LO_AMP := 0.1,0.15,0.212,0.25,0.3,0.36,0.424,0.5
PLOT_PRF_DBM := -40,-30,-25,-22,-20,-18,-16,-14,-12

plots: setup layout model
	signoff sim signoff/thetamix.toml conversion --corner typ,slow_hot,fast_hot --at lo_amp=$(PLOT_LO_AMP) -j 2 --out build/plots/lo_drive || test $$? -eq 1
	signoff sim signoff/thetamix.toml conversion --corner typ --at lo_amp=0.3 --at vrf=$$($(PYTHON) -m meas.plots vrf --dbm=$(PLOT_PRF_DBM)) -j 2 --out build/plots/compression || test $$? -eq 1
	signoff sim signoff/thetamix.toml sparam --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --out build/plots/sparam || test $$? -eq 1
	signoff sim signoff/thetamix.toml noise --corner typ -j 2 --out build/plots/noise || test $$? -eq 1
	$(PYTHON) -m meas.plots draw build/plots doc

# two-tone record on the extracted core at typ and slow_cold, run outside CI, into notes/twotone.md.
# the notes are written even when a run fails, and say what is missing
.PHONY: twotone

twotone: setup layout model
	$(PYTHON) -m meas.twotone_notes config build/twotone/twotone.toml
	status=0; \
	signoff sim build/twotone/twotone.toml twotone --corner typ,slow_cold -j 2 --out build/twotone/run || status=$$?; \
	$(PYTHON) -m meas.twotone_notes notes build/twotone/run notes/twotone.md --command "make twotone" && exit $$status

# porting studies on the schematic (headroom stack, bleed share, cex sizing), into notes/porting.md.
# the notes are written even when a run fails, and say what failed
.PHONY: porting

porting: setup model
	$(PYTHON) -m meas.porting run build/porting notes/porting.md --jobs 2 --command "make porting"
