# argbeat-tia
SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff lock layout layout-png plots clean sweep-hd3 sweep-codes sweep-leak

# sweeps, each written to a table under doc/sweeps
SWEEP_JOBS ?= 3
HD3_SWINGS := 0.2,0.4,0.6,0.8,1.0,1.2
CODE_CORNERS := tt,ss_cold,ff_hot
LEAKAGES_UA := 0,25,50,60,70,80,90,100
# both ranges; the hd3 and channel benches run the short range for its rows
RANGES := 0,1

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

# datasheet plots, drawn into doc/img from the runs under build/plots
PLOT_RUNS := build/plots
PLOT_JOBS ?= 3
PLOT_CORNERS := tt,ss_cold,ff_hot
HD3_TABLE ?= doc/sweeps/hd3.md
RANGE_PROFILE := $(PLOT_RUNS)/model/spec/model/tt/range_profile.txt

# signoff sim exits with 1 when a point fails or misses its row, and with 2 or
# more when it cannot run at all. Only the latter stops here, because
# argbeat.plots checks every run file that it reads.
define plot_sim
	@start=$$(date +%s); \
	$(SIGNOFF) sim -j $(PLOT_JOBS) --out $(PLOT_RUNS)/$(1) signoff/tia.toml $(1) $(2) > $(PLOT_RUNS)/$(1).log 2>&1; \
	status=$$?; echo "$(1): signoff sim exit $$status after $$(( $$(date +%s) - start )) s"; \
	test $$status -le 1 || { tail -20 $(PLOT_RUNS)/$(1).log; exit 1; }
endef

plots: layout-png
	rm -rf $(PLOT_RUNS)
	$(PYTHON) -m argbeat.plots stamp $(PLOT_RUNS)
	$(call plot_sim,ac,--corner $(PLOT_CORNERS))
	$(call plot_sim,noise,--corner $(PLOT_CORNERS))
	$(call plot_sim,leakage_step,--corner tt)
	$(call plot_sim,offset_mc,--corner ss_cold --samples 100)
	$(call plot_sim,model,--corner tt)
	$(PYTHON) -m argbeat.plots draw --runs $(PLOT_RUNS) --out doc/img --hd3-table $(HD3_TABLE) --range-profile $(RANGE_PROFILE)

# our own tests, then the sign-off of every configuration
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGNOFF FAIL or ERROR exits non-zero and stops make
signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# signoff sim exits with 1 when a point fails or misses its row, which the
# table records, and with 2 or more when it cannot run at all.
define simulate
	@mkdir -p build/sweeps
	@date +%s > build/sweeps/$(1).started
	{ $(SIGNOFF) sim signoff/tia.toml $(2) -j $(SWEEP_JOBS); echo $$? > build/sweeps/$(1).status; } | tee build/sweeps/$(1).log
	@status=$$(cat build/sweeps/$(1).status); test "$$status" -le 1 || { echo "signoff sim could not run the $(1) sweep (exit $$status)" >&2; exit 1; }
endef

define tabulate
	$(PYTHON) -m argbeat.sweeps $(1) --log build/sweeps/$(1).log --out doc/sweeps/$(1).md --jobs $(SWEEP_JOBS) --started $$(cat build/sweeps/$(1).started) $(2)
endef

sweep-hd3: layout
	$(call simulate,hd3,hd3 --corner ss_cold --at swing_vpp=$(HD3_SWINGS))
	$(call tabulate,hd3,--corners ss_cold --values $(HD3_SWINGS) --ranges $(RANGES))

sweep-codes: layout
	$(call simulate,codes,codes --corner $(CODE_CORNERS))
	$(call tabulate,codes,--corners $(CODE_CORNERS))

sweep-leak: layout
	$(call simulate,leak,channel --corner ss_cold --at leakage_ua=$(LEAKAGES_UA))
	$(call tabulate,leak,--corners ss_cold --values $(LEAKAGES_UA) --ranges $(RANGES))

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
