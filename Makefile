CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all rtl flow gates test check crossings core-ac model-f0 model-thd datasheet clean

# the whole circuit calibrating and filtering at tt
all: gates
	signoff sim signoff/ganta.toml system --corner tt --samples 0

rtl:
	$(MAKE) -C rtl

# sar_cal through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(MAKE) -C flow

# sar_cal for d_cosim from the flow's routed netlist, and its check against the RTL over random sequences
gates:
	$(MAKE) -C flow gates gates-check

test:
	python3 -m pytest -q tests layout/test_rules.py

check: rtl gates test layout-lvs
	@mkdir -p build/signoff
	@echo "the tree of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" \
		> build/signoff/ganta.tree
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run -j $(JOBS) $$config || exit 1; \
		echo "signoff run $$config took $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	done

# the crossings of the specification's ranges, once and outside CI; make -j4 crossings
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs_hot ff_wcs_cold
CROSSING_BENCHES := lshift vref comparator_ramp bias_dac_sweep stability system
CROSSING_RUNS := $(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c).$(b).log))

crossings: $(CROSSING_RUNS)
	@grep -H -v -E '^(Not a sign-off|real|user|sys)' $(CROSSING_RUNS)

build/crossings/%.log: gates layout
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) \
		--samples 0 --out build/crossings/$* > $@ 2>&1 || (cat $@; exit 1)

# the model's records, outside CI: f0 after the model's calibration against temperature and supply, with the
# transistors at its code (make -j8 model-f0), and LP THD against amplitude and frequency (make model-thd)
RECORD_CORNERS := $(shell sed -n 's/^name = "\(t[^"]*\)"$$/\1/p' benches/records.toml)

model-f0: $(foreach c,$(RECORD_CORNERS),build/records/$(c).log)
	python3 benches/model_records.py f0 build/records $(RECORD_CORNERS)

model-thd: build/records/t27_v3p3.log
	python3 benches/model_records.py thd build/records/t27_v3p3/spec/model/t27_v3p3 build/records/thd

build/records/%.log: layout
	@mkdir -p build/records
	signoff sim benches/records.toml model --corner $* --samples 0 --out build/records/$* > $@ 2>&1 || (cat $@; exit 1)

# the biquad alone at the bias that a probe conveyor's rx sets, outside CI
CORNER ?= tt
SAMPLES ?= 0
core-ac:
	signoff sim benches/biquad_ac.toml biquad_ac --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
		--out build/core_ac/$(CORNER)

clean:
	rm -rf build

# drawn core
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS ?= cells
LVS_CELL ?= biquad_core
LVS_GDS ?= build/gds/$(LVS_CELL).gds
LVS_SCHEMATIC ?= $(addprefix $(CELLS)/,$(LVS_CELL).sp cc1.sp cc2.sp cc3.sp cc_core.sp)
LVS_JUNCTIONS ?= layout/$(LVS_CELL)_wells.sp
LVS_DIR = build/layout/lvs

.PHONY: layout layout-lvs layout-test layout-plot

# the kit's PCell library writes a preprocessed module under a fixed name in the temporary directory and
# deletes it after loading, so two klayout runs at once (a fault and its clean run) race on it; each run
# gets a directory of its own
layout:
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KLAYOUT_TECH) TMPDIR=$$tmp klayout -zz -r layout/biquad_core.py -rd cells=$(CELLS); \
		status=$$?; rm -rf $$tmp; exit $$status

# the kit's KLayout deck on the CDL form stands in for the isolboxes, which signoff's LVS refuses
layout-lvs: layout
	mkdir -p $(LVS_DIR)
	python3 layout/cdl.py $(LVS_CELL) $(LVS_JUNCTIONS) $(LVS_SCHEMATIC) > $(LVS_DIR)/$(LVS_CELL).cdl
	klayout -b -r $(KLAYOUT_TECH)/tech/lvs/sg13g2.lvs -rd input=$(CURDIR)/$(LVS_GDS) -rd topcell=$(LVS_CELL) \
		-rd schematic=$(CURDIR)/$(LVS_DIR)/$(LVS_CELL).cdl -rd report=$(CURDIR)/$(LVS_DIR)/$(LVS_CELL).lvsdb \
		-rd target_netlist=$(CURDIR)/$(LVS_DIR)/$(LVS_CELL).cir -rd run_mode=flat -rd thr=1 -rd top_lvl_pins=true \
		> $(LVS_DIR)/$(LVS_CELL).log 2>&1
	@grep -q "Netlists match" $(LVS_DIR)/$(LVS_CELL).log || { echo "kit LVS of $(LVS_CELL) failed, see $(LVS_DIR)/$(LVS_CELL).log"; exit 1; }
	@echo "kit LVS of $(LVS_CELL): netlists match"

layout-test:
	python3 -m pytest -q layout/test_rules.py

layout-plot: layout
	python3 layout/plot.py build/gds/biquad_core.gds biquad_core doc/layout.png

# the datasheet's table and plots from make check's sign-off runs and the model's THD record (make model-thd)
datasheet: layout-plot
	python3 doc/datasheet.py build/signoff build/records/thd/thd.csv
