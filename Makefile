PYTHON ?= python3
CONFIG := signoff/orobal.toml
CORNER ?= tt

.PHONY: all gmid sizing conversion layout layout-png test signoff check clean

all: gmid sizing

gmid: build/gmid/nmos.npz

build/gmid/nmos.npz: sizing/gmid.py
	$(PYTHON) sizing/gmid.py

sizing: gmid
	@for block in lna mixer balun bias; do \
	  [ -f sizing/$$block.py ] || { echo "sizing/$$block.py is missing"; exit 1; }; \
	  echo "== $$block"; $(PYTHON) sizing/$$block.py || exit 1; \
	done

# Main bench at one corner: prints the conversion gain and power
conversion: gmid
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# Drawn blocks: kit PCells one at a time, then the placement and wiring script
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
DEVICES := build/layout/devices
DRAWN := balun bias lna

layout: $(DRAWN:%=build/gds/%.gds)

$(DEVICES)/made: layout/pcells.py layout/devices.csv
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/pcells.py \
	  -rd table=layout/devices.csv -rd out=$(DEVICES)
	touch $@

build/gds/%.gds: layout/core.py $(DEVICES)/made
	$(PYTHON) layout/core.py $*

layout-png: doc/layout_balun.png doc/layout_bias.png doc/layout_lna.png

doc/layout_balun.png: build/gds/balun.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$@

doc/layout_bias.png: build/gds/bias.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$@

doc/layout_lna.png: build/gds/lna.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$@

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout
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
