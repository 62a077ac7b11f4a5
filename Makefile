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

# each drawn block from the kit's pcells, with sizes read from the cells' netlists. the kit's pcell library
# is not safe when two scripts start at once (signoff builds fault copies side by side), hence the lock
BLOCKS := $(filter-out draw plot,$(basename $(notdir $(wildcard layout/*.py))))
CORE_CELLS := $(addprefix cells/,core.spice gm.spice quad.spice bleed.spice load.spice)
.PHONY: layout layout-png

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py cells/%.spice $(VENV)/installed
	mkdir -p $(@D)
	flock /tmp/thetamix-layout.lock $(PYTHON) layout/$*.py $@

build/gds/core.gds: $(CORE_CELLS)

layout-png: $(BLOCKS:%=build/gds/%.gds)
	@for block in $(BLOCKS); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$$block.png || exit 1; done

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

# supply wiring record on the schematic: 2 ohm (and none) in vdd and in vss between the core and the
# bias block, at the current cells and at the commit before the strings moved, into notes/supply-wiring.md.
# the earlier cells come from git archive, so the target needs the repository's history
.PHONY: supply-wiring
WIRING_OUT ?= build/supply-wiring
WIRING_BEFORE := bccc3af

supply-wiring: setup model
	rm -rf $(WIRING_OUT)/before/cells && mkdir -p $(WIRING_OUT)/before
	git archive $(WIRING_BEFORE) cells | tar -x -C $(WIRING_OUT)/before
	$(PYTHON) -m meas.supply_wiring before $(WIRING_OUT)/before/cells benches/supply_wiring.sp $(WIRING_OUT)/before/supply_wiring.sp
	$(PYTHON) -m meas.supply_wiring config $(WIRING_OUT)/after.toml --cells cells
	$(PYTHON) -m meas.supply_wiring config $(WIRING_OUT)/before.toml --cells $(WIRING_OUT)/before/cells --deck $(WIRING_OUT)/before/supply_wiring.sp
	status=0; \
	signoff sim $(WIRING_OUT)/after.toml supply_wiring --corner slow_cold,slow_hot --schematic --at rwire=2,1e-6 -j 2 --out $(WIRING_OUT)/after || status=$$?; \
	signoff sim $(WIRING_OUT)/before.toml supply_wiring --corner slow_cold,slow_hot --schematic --at rwire=2,1e-6 -j 2 --out $(WIRING_OUT)/before/run || status=$$?; \
	$(PYTHON) -m meas.supply_wiring notes $(WIRING_OUT)/after $(WIRING_OUT)/before/run --before-top $(WIRING_OUT)/before/cells/thetamix.spice notes/supply-wiring.md --command "make supply-wiring" && exit $$status

# servo loop gain with the lo running, by injection at the servo amplifier's gate, at every corner beside the
# stability bench, into notes/servo-loop.md; run outside CI. it runs on the schematic only, because it rewrites
# the amplifier's input device line in a copy of cells/bias.spice and an extracted bias block has no such line.
# each corner's tones divide 5.1 GHz and bracket its unity-gain frequency at cm; about 40 minutes on 2 cores
.PHONY: servo-loop
SERVO_OUT ?= build/servo-loop
SERVO_TONES := typ:15e6,30e6,60e6 slow_hot:5e6,10e6,20e6 slow_cold:10e6,20e6,40.8e6 \
  fast_cold:17e6,34e6,68e6 fast_hot:10e6,20e6,40.8e6

servo-loop: setup model
	$(PYTHON) -m meas.servo_loop patch $(SERVO_OUT)/cells
	$(PYTHON) -m meas.servo_loop config $(SERVO_OUT)/servo_loop.toml --cells $(SERVO_OUT)/cells --tones $(SERVO_TONES)
	corners=$$($(PYTHON) -m meas.servo_loop corners) || exit 1; \
	status=0; \
	signoff sim signoff/thetamix.toml stability --corner $$corners --schematic -j 2 --out $(SERVO_OUT)/stability || status=$$?; \
	signoff sim $(SERVO_OUT)/servo_loop.toml servo_loop_ac --corner $$corners --schematic -j 2 --out $(SERVO_OUT)/ac || status=$$?; \
	for entry in $(SERVO_TONES); do \
	  corner=$${entry%%:*}; \
	  signoff sim $(SERVO_OUT)/servo_loop.toml servo_loop --corner $$corner --schematic --at ftest=$${entry#*:} --at lo_amp=0,0.3 -j 2 --out $(SERVO_OUT)/tones_$$corner || status=$$?; \
	done; \
	$(PYTHON) -m meas.servo_loop notes $(SERVO_OUT) notes/servo-loop.md --command "make servo-loop" --tones $(SERVO_TONES) && exit $$status

# input match at every corner into notes/match.md: Sdd11 at 5.4 GHz, its minimum and the input impedance.
# MATCH_VIEW=schematic simulates the schematic core, MATCH_VIEW=extracted the drawn core; the notes
# say which netlist the runs were given
.PHONY: match
MATCH_VIEW ?= schematic
MATCH_OUT ?= build/match

match: setup model $(if $(filter extracted,$(MATCH_VIEW)),layout)
	status=0; \
	signoff sim signoff/thetamix.toml sparam --corner typ,slow_hot,slow_cold,fast_cold,fast_hot $(if $(filter schematic,$(MATCH_VIEW)),--schematic) -j 2 --out $(MATCH_OUT) || status=$$?; \
	$(PYTHON) -m meas.match notes $(MATCH_OUT) notes/match.md --command "make match MATCH_VIEW=$(MATCH_VIEW)" && exit $$status

# current density of the drawn blocks' straps, vias and strips against the device currents over the operating
# range: ss and ff, -20 and 85 C, 1.08 and 1.32 V, the lo nominal and 3 dB above, each with en high and with en
# low (schematic, read by device name), into notes/current-density.md. the notes are written even when a run is missing or a piece is over, and the
# target then fails
.PHONY: current-density tnode-wiring
DENSITY := build/current_density

current-density: setup layout model
	rm -rf $(DENSITY) && mkdir -p $(DENSITY)
	$(PYTHON) -m meas.current_density config $(DENSITY)/current_density.toml
	status=0; \
	signoff sim $(DENSITY)/current_density.toml current_density --corner $$($(PYTHON) -m meas.current_density corners) \
	  --at lo_amp=$$($(PYTHON) -m meas.current_density levels) --schematic -j 2 --out $(DENSITY)/run || status=$$?; \
	$(PYTHON) -m meas.current_density record $(DENSITY)/run $(BLOCKS:%=build/gds/%.straps.json) --notes notes/current-density.md --command "make current-density" && exit $$status

# wiring on each t node from the core's extracted netlist as signoff run signoff/core.toml leaves it, into
# notes/tnode-wiring.md; fails on a t node over 30 fF and on a netlist that is missing, unread or older than the GDS
TNODE_NETLIST ?= build/signoff/core/netlists/core.spice

tnode-wiring: setup
	$(PYTHON) -m meas.tnode_wiring $(TNODE_NETLIST) --gds build/gds/core.gds --notes notes/tnode-wiring.md --command "make tnode-wiring"

# ci's simulation cost: accepted transient time points of every transistor-level run in the folders,
# against the budget, with the job's processor time that .ci/run writes with bash's times first
.PHONY: cost
COST_FOLDERS := $(addprefix build/signoff/,$(notdir $(basename $(CONFIGS)))) $(DENSITY)/run
COST_TIMES ?= build/ci-times.txt
COST_BUDGET ?= 1600000
COST_NOTES ?= notes/ci-cost.md

cost: setup
	$(PYTHON) -m meas.cost $(COST_FOLDERS) --times $(COST_TIMES) --budget $(COST_BUDGET) --notes $(COST_NOTES) --command "make cost"

# settled standby current at every standby condition, from a long reference-off transient beside the
# standby bench as CI runs it, into the generated section of notes/power-down.md; run outside CI.
# the raised supply is a second run, because a row's 'at' would apply to every corner.
# about an hour on 2 cores (about 300,000 time points a long run)
.PHONY: standby-settled
SETTLED_OUT ?= build/standby-settled

standby-settled: setup layout model
	$(PYTHON) -m meas.standby_settled config $(SETTLED_OUT)/settled.toml
	status=0; \
	signoff sim $(SETTLED_OUT)/settled.toml standby standby_settled --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --out $(SETTLED_OUT)/run || status=$$?; \
	signoff sim $(SETTLED_OUT)/settled.toml standby standby_settled --corner fast_hot --at vdd=1.32 -j 2 --out $(SETTLED_OUT)/high_supply || status=$$?; \
	$(PYTHON) -m meas.standby_settled notes $(SETTLED_OUT)/run $(SETTLED_OUT)/high_supply notes/power-down.md --command "make standby-settled" && exit $$status

# the kit's antenna deck on every drawn block, one process and one thread, into notes/antenna.md; signoff runs
# no antenna rules. fails on a violation, on a report that is missing or unreadable, and on a deck that crashes.
# the notes are written even when a block fails
.PHONY: antenna
ANTENNA := build/antenna
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

antenna: setup layout
	@for block in $(BLOCKS); do \
	  folder=$(CURDIR)/$(ANTENNA)/$$block; rm -rf $$folder && mkdir -p $$folder; \
	  start=$$(date +%s.%N); \
	  $(PYTHON) $(ANTENNA_DECK) --path=$(CURDIR)/build/gds/$$block.gds --topcell=$$block --antenna_only \
	    --mp=1 --density_thr=1 --run_dir=$$folder > $$folder/deck.log 2>&1; \
	  echo $$? > $$folder/deck.status; \
	  awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { print end - start }' > $$folder/deck.seconds; \
	done
	$(PYTHON) -m meas.antenna $(addprefix $(ANTENNA)/,$(BLOCKS)) --notes notes/antenna.md --command "make antenna"
