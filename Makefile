PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/khuta.toml

CORE_CONFIG := signoff/core.toml
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_cap_low ff_cap_high
CROSSING_BENCHES := comparator trim settle calibrate bootstrap
MISMATCH_SEEDS := 3

.PHONY: all convert check test signoff lock clean crossings mismatch plots trim-drift power-blocks budget

all: rtl

include mk/logic.mk
include mk/model.mk
include mk/layout.mk

# MAIN JOB
convert: rtl layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# The drawn core and the converter share no run, so the core runs beside the converter.
check: rtl layout model test logic-test logic-reset
	@mkdir -p build
	( $(SIGNOFF) run $(CORE_CONFIG) > build/core-signoff.log 2>&1; echo $$? > build/core-signoff.status ) & \
	$(SIGNOFF) run $(CONFIG); status=$$?; wait; \
	echo "== $(CORE_CONFIG)"; cat build/core-signoff.log; \
	test $$status -eq 0 && test "$$(cat build/core-signoff.status)" = 0

# LONGER RUNS, OUTSIDE CI
# Each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, one bench a worker, since corners of one bench share a folder.
crossings: rtl layout
	@mkdir -p build/crossings
	$(MAKE) -j 5 $(CROSSING_BENCHES:%=crossing-%) crossing-core

crossing-%:
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim crossings/khuta.toml $* --corner $$corner --samples 0; \
	done > build/crossings/$*.log 2>&1 || true
	grep -h "^row\|^$* " build/crossings/$*.log

crossing-core:
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim crossings/core.toml comparator --corner $$corner; \
	done > build/crossings/core.log 2>&1 || true
	grep -h "^row\|^comparator " build/crossings/core.log

# Whole converter at the typical corner with DAC and comparator mismatch drawn
mismatch: rtl layout
	@mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples $(MISMATCH_SEEDS) 2>&1 | tee build/mismatch/convert.log

# Trim held from 27 C and read at -40 and 85 C, at tt over ten fixed mismatch seeds
trim-drift: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at temp=-40,27,85 --samples 10 > build/trim-drift.log 2>&1
	$(PYTHON) -m khuta.trim_drift build/signoff/khuta.sim.trim/spec/trim --reference 27

# Power by block: each convert run of the last sign-off run again, with a 0 V source in
# every block group's supply
POWER_CORNERS := tt ss_cold ff_hot
power-blocks: $(POWER_CORNERS:%=power-blocks-%)

power-blocks-%:
	@mkdir -p build/power/$*
	$(PYTHON) -m khuta.power_blocks build/signoff/khuta/spec/convert/$* build/power/$* > build/power/$*.txt
	@sed 's/^/$* /' build/power/$*.txt

# Bit period by stage and charge by net: the settle bench at one corner, then its deck again
# with a 0 V source on every supply terminal of the drawn core and the CKCB inverter, by the
# net it drives. A settle row that misses does not stop the budget, and a run that left no
# waveforms stops it in khuta.budget.
BUDGET_CORNERS := tt ss_cold
budget: $(BUDGET_CORNERS:%=budget-%)

budget-%: layout
	@rm -rf build/budget/signoff-$* build/budget/$*
	@mkdir -p build/budget
	$(SIGNOFF) sim $(CONFIG) settle --corner $* -j 1 --out build/budget/signoff-$* > build/budget/signoff-$*.log 2>&1 \
	  || echo "signoff sim settle --corner $* failed, see build/budget/signoff-$*.log" >&2
	$(PYTHON) -m khuta.budget build/budget/signoff-$*/spec/settle/$* build/budget/$* > build/budget/$*.txt
	@sed 's/^/$* /' build/budget/$*.txt

# Datasheet plots from the last sign-off run of the converter
plots:
	PYTHONPATH=. $(PYTHON) doc/plot_results.py build/signoff/khuta

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
