CONFIG := signoff/kokum_shunt.toml
MARGIN := signoff/kokum_shunt_margin.toml
CROSSINGS := signoff/crossings/kokum_shunt_crossings.toml
CORNER ?= tt
PYTHON ?= python3

ROW_BENCHES := channel gain linearity offset rejection bandwidth wakeup supply powerdown stability startup railstart step noise ripple \
	gain_range1 linearity_range1 stability_range1 rangestep supply_range1 powerdown_range1 lshift wiring model
MARGIN_BENCHES := op trimstep trim
JOBS ?= $(shell nproc)

.PHONY: all typical setup test gmid op bias signoff layout layout-png $(addprefix bench-,$(ROW_BENCHES))

all: typical

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
# Every row bench of both ranges at the typical corner, with ks_core extracted, and the pair
# margins and the offset trim on the schematic core, side by side, then the tables of rows and
# verdicts with the range that each row is taken in.
typical: setup layout
	@mkdir -p build
	@status=0; \
	signoff sim $(CONFIG) $(ROW_BENCHES) --corner tt -j $(JOBS) --out build/signoff/typical > build/typical.txt 2>&1 & channel=$$!; \
	signoff sim $(MARGIN) $(MARGIN_BENCHES) --corner tt -j $(JOBS) --out build/signoff/typical_margin > build/typical_margin.txt 2>&1 || status=1; \
	wait $$channel || status=1; \
	grep -hv '^row\|^Not a sign-off' build/typical.txt build/typical_margin.txt; \
	$(PYTHON) tools/range_table.py build/signoff/typical/spec/table.md || status=1; \
	$(PYTHON) tools/range_table.py build/signoff/typical_margin/spec/table.md || status=1; \
	exit $$status

# TESTS AND SIGN-OFF
# The configurations run side by side, because the channel's faults and the smaller
# configurations each keep only a few cores busy. Each one's log is printed once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup gmid layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	@mkdir -p build/ci; status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/ci/$$(basename $$config .toml).log; \
	done; \
	exit $$status

signoff:
	signoff run $(CONFIG)

# LU.B AND WIDE-LINE SPACE ON THE DRAWN CORE
.PHONY: rules
rules:
	$(PYTHON) tools/kit_rules.py build/layout/ks_core.gds --cell ks_core

# SIZING TABLES
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid -j 2

# ONE BENCH AT ONE CORNER
$(addprefix bench-,$(ROW_BENCHES)):
	signoff sim $(CONFIG) $(@:bench-%=%) --corner $(CORNER)

# VDS - VDSsat of the gain devices and A0 at 1, 10 and 100 mV
op:
	@mkdir -p build
	signoff sim $(MARGIN) op --corner $(CORNER) --out build/signoff/op_$(CORNER) > build/op_$(CORNER).txt || (cat build/op_$(CORNER).txt; exit 1)
	@grep -hE '^(point|vrail_pin|m[0-9a-z]*_(margin|as|ad)|a0_db)' build/signoff/op_$(CORNER)/spec/op/$(CORNER)/run.log

bias:
	signoff sim $(CONFIG) bias --corner $(CORNER)

# DRAWN CORE
layout:
	$(PYTHON) layout/ks_core.py build/layout/ks_core.gds

layout-png: layout
	$(PYTHON) layout/plot_layout.py build/layout/ks_core.gds doc/ks_core_layout.png

# RECORDS OUTSIDE CI
# Each target keeps signoff's output under build/ and prints the rows, misses included. A miss or
# a failed run still ends the target with an error, after everything has run.
CROSSING_CORNERS := fs_cold,fs_hot,ff_3v0_hot,ss_3v0_hot,ss_cold_res_bcs,ff_hot_res_wcs,sf_3v0_cold,sf_hot
RECORD_BENCHES := $(filter-out offset trim model wiring,$(ROW_BENCHES)) bias

.PHONY: crossings offset-300 trim-300 trim-extracted wakeup-sweep range-records
crossings:
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS) $(RECORD_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out build/signoff/crossings > build/crossings.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) op --schematic --corner $(CROSSING_CORNERS) -j 4 --out build/signoff/crossings_op > build/crossings_op.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) trimstep --schematic --corner $(CROSSING_CORNERS) -j 4 --out build/signoff/crossings_trim > build/crossings_trim.txt 2>&1 || status=1; \
	grep -h '^row' build/crossings.txt; \
	grep -h '^trimstep' build/crossings_trim.txt; \
	grep -hE '^op .*(m1|m2)_margin_ut' build/crossings_op.txt | sed -E 's/, (m[3-9]|mpl|a0).*//'; \
	exit $$status

offset-300:
	@mkdir -p build
	@status=0; \
	signoff sim $(CONFIG) offset --corner tt --samples 300 -j 4 --out build/signoff/offset_300 > build/offset_300.txt 2>&1 || status=1; \
	grep -h '^row\|mismatch' build/offset_300.txt; \
	exit $$status

wakeup-sweep:
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS) wakeup_sweep --corner tt,ss_cold --at pct=1,10,50,100 --at tend=102u -j 4 --out build/signoff/wakeup_sweep > build/wakeup_sweep.txt 2>&1 || status=1; \
	grep -h '^wakeup_sweep' build/wakeup_sweep.txt; \
	exit $$status

# The trim search over 300 mismatch samples at tt: the searched code and the residual at 27, -40
# and 125 C in both ranges, each sample's figures in its run.log
trim-300:
	@mkdir -p build
	@status=0; \
	signoff sim $(MARGIN) trim --corner tt --samples 300 -j 4 --out build/signoff/trim_300 > build/trim_300.txt 2>&1 || status=1; \
	grep -h '^row\|mismatch' build/trim_300.txt; \
	exit $$status

# The trim's rows on the extracted core: its 128 codes at the channel's five corners and the
# search over 30 samples at tt. CI takes the same rows on the schematic core.
trim-extracted: layout
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS) trimstep --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 5 --out build/signoff/trim_extracted > build/trim_extracted.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) trim --corner tt -j $(JOBS) --out build/signoff/trim_search_extracted > build/trim_search_extracted.txt 2>&1 || status=1; \
	grep -h '^row\|^trimstep\|mismatch' build/trim_extracted.txt build/trim_search_extracted.txt; \
	exit $$status

# Range changes at five shunt voltages in both directions, and the wake-up at five shares of
# range 1's full scale and three of range 0's, at tt and ss_cold
range-records:
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS) rangestep --corner tt,ss_cold --at vs=0.2m,1m,2m,5m,15m --at rng=0,1 -j 4 --out build/signoff/range_settle > build/range_settle.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) wakeup_sweep --corner tt,ss_cold --at rng=1 --at pct=1,5,10,50,100 --at tend=42u -j 4 --out build/signoff/range_wakeup > build/range_wakeup.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) wakeup_sweep --corner tt,ss_cold --at rng=0 --at pct=1,10,50 --at tend=42u -j 4 --out build/signoff/range0_wakeup > build/range0_wakeup.txt 2>&1 || status=1; \
	grep -h '^rangestep\|^wakeup_sweep' build/range_settle.txt build/range_wakeup.txt build/range0_wakeup.txt; \
	exit $$status

# MODEL RECORDS
# The model bench at the channel's four corners, then the long records on the model, each held
# once against a short transistor window at tt. model-cases refreshes the model's test inputs.
MODEL_RUNS := build/signoff/model/spec/model

.PHONY: model-runs model-linearity model-ripple model-cases
model-runs: setup layout
	@mkdir -p build
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,fs_hot -j 4 --out build/signoff/model > build/model_runs.txt 2>&1 || (cat build/model_runs.txt; exit 1)
	@grep -h '^row' build/model_runs.txt

model-linearity: model-runs
	signoff sim $(CROSSINGS) linearity_window --corner tt --out build/signoff/model_linearity_window > build/model_linearity_window.txt 2>&1 || (cat build/model_linearity_window.txt; exit 1)
	$(PYTHON) model/records.py linearity --runs $(MODEL_RUNS) --window build/signoff/model_linearity_window/spec/linearity_window/tt/linearity_window.txt --out build/model

model-ripple: model-runs
	signoff sim $(CROSSINGS) ripple_window --corner tt --out build/signoff/model_ripple_window > build/model_ripple_window.txt 2>&1 || (cat build/model_ripple_window.txt; exit 1)
	$(PYTHON) model/records.py ripple --runs $(MODEL_RUNS) --window build/signoff/model_ripple_window/spec/ripple_window/tt/ripple_window.txt --out build/model

model-cases: model-runs
	$(PYTHON) model/records.py cases --runs $(MODEL_RUNS) --out tests/cases

# Datasheet curves from the model's long sweep, the wake-up sweep and three AC records at tt
# The model's transistor window is a bare CSV with no cells beside it, so its netlist is named here.
.PHONY: datasheet
datasheet: setup layout
	$(MAKE) --no-print-directory model-linearity
	$(MAKE) --no-print-directory wakeup-sweep
	signoff sim $(CONFIG) stability --corner tt --out build/signoff/datasheet_stability > build/datasheet_stability.txt 2>&1 || (cat build/datasheet_stability.txt; exit 1)
	signoff sim $(CROSSINGS) rejection_sweep --corner tt --out build/signoff/datasheet_rejection > build/datasheet_rejection.txt 2>&1 || (cat build/datasheet_rejection.txt; exit 1)
	signoff sim $(CROSSINGS) noise_density --corner tt --out build/signoff/datasheet_noise > build/datasheet_noise.txt 2>&1 || (cat build/datasheet_noise.txt; exit 1)
	$(PYTHON) tools/plot_datasheet.py --window-netlist "transistors, ks_core extracted, ks_bias schematic"

# EN thresholds on the skewed corners at both ends of the rail
EN_CORNERS := sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: en-sweep
en-sweep:
	@mkdir -p build
	signoff sim $(CROSSINGS) enthreshold --corner $(EN_CORNERS) --at vdd=3.0,3.6 -j 2 --out build/signoff/en_sweep > build/en_sweep_run.txt 2>&1 || (tail -20 build/en_sweep_run.txt; exit 1)
	@grep -h '^enthreshold' build/en_sweep_run.txt > build/en_sweep.txt
	@cat build/en_sweep.txt
