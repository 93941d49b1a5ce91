CONFIG := signoff/orobal.toml
CORNER ?= tt

# Python packages live in build/venv, so a system Python that refuses pip installs still works.
# The venv's bin leads PATH, because signoff runs the benches' posts as python3.
VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gmid sizing conversion layout layout-png model flow test signoff check clean

all: gmid sizing

venv: $(VENV)/made

$(VENV)/made: requirements.txt
	python3 -m venv $(VENV) || { echo "python3 -m venv failed: the system needs python3-venv"; exit 1; }
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: build/gmid/nmos.npz

build/gmid/nmos.npz: sizing/gmid.py | $(VENV)/made
	$(PYTHON) sizing/gmid.py

sizing: gmid
	@for block in lna mixer balun bias; do \
	  [ -f sizing/$$block.py ] || { echo "sizing/$$block.py is missing"; exit 1; }; \
	  echo "== $$block"; $(PYTHON) sizing/$$block.py || exit 1; \
	done

# Main bench at one corner: prints the conversion gain and power
conversion: gmid layout
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# Verilog-A model, continuous-time only
model: build/model/orobal.osdi

build/model/orobal.osdi: model/orobal.va
	mkdir -p build/model
	openvaf $< -o $@

# Decoder through the stock OpenROAD flow: routing and timing at the slow and fast corners
flow:
	bash flow/run.sh

# Drawn blocks: kit PCells one at a time, then the placement and wiring script
export PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
DEVICES := build/layout/devices
DRAWN := balun bias lna

layout: $(DRAWN:%=build/gds/%.gds)

$(DEVICES)/made: layout/pcells.py layout/devices.csv
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/pcells.py \
	  -rd table=layout/devices.csv -rd out=$(DEVICES)
	touch $@

build/gds/%.gds: layout/core.py $(DEVICES)/made | $(VENV)/made
	$(PYTHON) layout/core.py $*

layout-png: doc/layout_balun.png doc/layout_bias.png doc/layout_lna.png

doc/layout_balun.png: build/gds/balun.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$@

doc/layout_bias.png: build/gds/bias.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$@

doc/layout_lna.png: build/gds/lna.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$@

test: | $(VENV)/made
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build

# Crossing corners outside CI: every bench of $(CONFIG) once at each corner that
# crossings/orobal.toml adds, mismatch rows left out, and the table written as reStructuredText.
# signoff sim exits 1 on a missed row, which a crossing run records, so its status is not
# checked here. A bench that gives no figure fails the table step instead.
CROSSINGS := crossings/orobal.toml
CROSSINGS_OUT := build/signoff/crossings
CROSSINGS_RST ?= doc/crossings.rst

.PHONY: crossings
crossings:
	rm -rf $(CROSSINGS_OUT)
	benches=$$($(PYTHON) -m crossings.table $(CROSSINGS) --benches) && \
	corners=$$($(PYTHON) -m crossings.table $(CROSSINGS) --corners) && \
	{ signoff sim $(CROSSINGS) $$benches --corner $$corners --samples 0 -j 2 --out $(CROSSINGS_OUT) || true; }
	$(PYTHON) -m crossings.table $(CROSSINGS) $(CROSSINGS_OUT)/spec/values.csv --date $$(date +%F) > $(CROSSINGS_OUT)/crossings.rst
	cp $(CROSSINGS_OUT)/crossings.rst $(CROSSINGS_RST)

# Datasheet curves outside CI, on the extracted core through curves/orobal.toml. Each curve
# target runs one sweep bench and records one CSV in doc/curves/, and `make plots` draws
# doc/curve_*.png from those files alone. Every target runs at most CURVES_JOBS simulations at
# once. The sweep benches have no rows, so a failed signoff sim is a failed run.
CURVES := curves/orobal.toml
CURVES_OUT := build/signoff/curves
CURVES_JOBS ?= 2
CURVES_RF := 4e8,8e8,1.2e9,1.6e9,2e9,2.4e9
CURVES_DATE := $(shell date +%F)

.PHONY: curves curves-conversion curves-s11 curves-noise curves-psrr curves-model plots psrr-lo

curves: curves-conversion curves-s11 curves-noise curves-psrr curves-model

curves-conversion: layout
	signoff sim $(CURVES) sweep_conversion --corner tt --at frf=$(CURVES_RF) -j $(CURVES_JOBS) \
	  --out $(CURVES_OUT)/conversion
	$(PYTHON) -m curves.collect conversion $(CURVES_OUT)/conversion doc/curves/conversion_gain.csv \
	  --corners tt --frf $(CURVES_RF) --target $@ --date $(CURVES_DATE)

curves-s11: layout
	corners=$$($(PYTHON) -m curves.collect corners) && \
	signoff sim $(CURVES) sweep_s11 --corner $$corners -j $(CURVES_JOBS) --out $(CURVES_OUT)/s11 && \
	$(PYTHON) -m curves.collect s11 $(CURVES_OUT)/s11 doc/curves/s11.csv \
	  --corners $$corners --target $@ --date $(CURVES_DATE)

curves-noise: layout
	corners=$$($(PYTHON) -m curves.collect corners) && \
	signoff sim $(CURVES) sweep_noise --corner $$corners -j $(CURVES_JOBS) --out $(CURVES_OUT)/noise && \
	$(PYTHON) -m curves.collect noise $(CURVES_OUT)/noise doc/curves/lna_noise.csv \
	  --corners $$corners --target $@ --date $(CURVES_DATE)

# Every corner runs, so the plot can show tt beside the corner of lowest rejection.
curves-psrr: layout
	corners=$$($(PYTHON) -m curves.collect corners) && \
	signoff sim $(CURVES) sweep_psrr --corner $$corners -j $(CURVES_JOBS) --out $(CURVES_OUT)/psrr && \
	$(PYTHON) -m curves.collect psrr $(CURVES_OUT)/psrr doc/curves/supply_rejection.csv \
	  --corners $$corners --target $@ --date $(CURVES_DATE)

# The model bench at tt writes its own compression and two-tone curves (about 6 CPU minutes).
curves-model: layout model
	signoff sim $(CURVES) model --corner tt --out $(CURVES_OUT)/model && \
	for curve in model_compression model_two_tone; do \
	  $(PYTHON) -m curves.collect $$curve $(CURVES_OUT)/model doc/curves/$$curve.csv \
	    --corners tt --target $@ --date $(CURVES_DATE) || exit 1; \
	done

plots:
	$(PYTHON) doc/plots.py

# Supply rejection with the LO running at tt, judged by its stretch row in curves/orobal.toml
# and recorded whether it is met or not. signoff sim exits 1 on a missed row, so its status is
# not checked, and a run that wrote no waveform fails the record step instead.
psrr-lo: layout
	signoff sim $(CURVES) psrr_lo --corner tt --out $(CURVES_OUT)/psrr_lo || true
	$(PYTHON) -m curves.collect psrr_lo $(CURVES_OUT)/psrr_lo doc/curves/psrr_lo_running.csv \
	  --corners tt --target $@ --date $(CURVES_DATE)

# Long runs outside CI through records/orobal.toml. Each records its bench's figures at CORNER
# with the run date in doc/records/FILE.txt (the bench's name unless a second argument gives
# one), a missed figure too.
define record
	mkdir -p doc/records
	signoff sim records/orobal.toml $(1) --corner $(CORNER) --out build/signoff/records_$(1)_$(CORNER) > build/$(1)_$(CORNER).log 2>&1 || true
	{ echo "# generated by make $@ CORNER=$(CORNER) on $$(date +%F), extracted core"; \
	  grep "^$(1) $(CORNER):" build/$(1)_$(CORNER).log || { cat build/$(1)_$(CORNER).log; exit 1; }; } > doc/records/$(or $(2),$(1)).txt
endef

.PHONY: startup-lo two-tone

# LG start-up with the LO running, about 3 CPU hours at tt
startup-lo: layout
	$(call record,startup_lo)

# HG two-tone intercept of the transistors at CORNER, about 6 CPU minutes at tt, against the
# model's iip3_hg_dbm, one record a corner
two-tone: layout
	$(call record,two_tone,two_tone_$(CORNER))

# Supply rejection over many mismatch seeds at tt, recorded whether its budget is met or not.
# signoff sim exits 1 on a missed row, so its status is not checked, and a sample that lacks one
# of its four held states fails the record step instead.
SEEDS ?= 300
SEEDS_JOBS ?= 4

.PHONY: psrr-seeds
psrr-seeds: layout
	signoff sim $(CONFIG) psrr --corner tt --samples $(SEEDS) -j $(SEEDS_JOBS) --out build/signoff/psrr_seeds || true
	mkdir -p doc/records
	{ echo "# generated by make $@ on $$(date +%F), corner tt, $(SEEDS) mismatch seeds, extracted core"; \
	  $(PYTHON) -m meas.seeds build/signoff/psrr_seeds/spec/psrr --corner tt; } > build/psrr_seeds.txt
	mv build/psrr_seeds.txt doc/records/psrr_seeds.txt
