# argbeat-tia
SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff lock layout layout-png clean

# the channel bench at typical
sim: layout
	$(SIGNOFF) sim signoff/tia.toml channel --corner tt

# the layout first, because the benches simulate the extracted core
test: layout unit signoff

# Drawn afresh each time, so a patched script (the layout's fault) is never
# met by an older GDS that make would take as up to date.
layout:
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for sky130A under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/tia_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl > build/layout.log 2>&1 < /dev/null || { tail -20 build/layout.log; exit 1; }
	@test -f build/layout/tia_core.gds || { tail -20 build/layout.log; echo "magic wrote no GDS" >&2; exit 1; }

# the committed picture of the layout
layout-png: layout
	$(KLAYOUT) -zz -rd gds=build/layout/tia_core.gds -rd png=doc/img/tia_core_layout.png -r layout/plot_layout.py

# our own tests, then the sign-off of every configuration
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGNOFF FAIL or ERROR exits non-zero and stops make
signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
