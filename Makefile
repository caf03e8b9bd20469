CONFIG := signoff/kokum_shunt.toml
CORNER ?= tt
PYTHON ?= python3

ROW_BENCHES := channel gain linearity offset rejection bandwidth wakeup supply powerdown stability startup noise ripple

.PHONY: all typical setup test gmid op bias signoff $(addprefix bench-,$(ROW_BENCHES))

all: typical

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
# Every bench of the channel at the typical corner, schematic, with each row's verdict
# A pipe would hide the status of signoff, so each bench's output goes to a file first.
typical: setup
	@mkdir -p build
	@for bench in $(ROW_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt > build/typical_$$bench.txt 2>&1 || { cat build/typical_$$bench.txt; exit 1; }; \
		grep -v '^Not a sign-off' build/typical_$$bench.txt; \
	done

# TESTS AND SIGN-OFF
test: setup gmid
	$(PYTHON) -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

# SIZING TABLES
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid -j 2

# ONE BENCH AT ONE CORNER
$(addprefix bench-,$(ROW_BENCHES)):
	signoff sim $(CONFIG) $(@:bench-%=%) --corner $(CORNER)

# VDS - VDSsat of the gain devices and A0 at 1, 10 and 100 mV
op:
	@mkdir -p build
	signoff sim $(CONFIG) op --corner $(CORNER) --schematic --out build/signoff/op_$(CORNER) > build/op_$(CORNER).txt || (cat build/op_$(CORNER).txt; exit 1)
	@grep -hE '^(point|vrail_pin|m[0-9a-z]*_(margin|as|ad)|a0_db)' build/signoff/op_$(CORNER)/spec/op/$(CORNER)/run.log

bias:
	signoff sim $(CONFIG) bias --corner $(CORNER)
