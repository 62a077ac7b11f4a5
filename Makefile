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

.PHONY: all setup test signoff convert sim ci gmid devices clean

all: test signoff

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: setup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the mixer converting at the typical corner
convert: setup
	signoff sim signoff/thetamix.toml conversion --corner typ

# one bench at one corner while designing: make sim BENCH=noise CORNER=slow_hot
sim: setup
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

clean:
	rm -rf build .pytest_cache
