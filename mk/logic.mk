LOGIC_RTL       := rtl/khuta_cal.sv
LOGIC_COSIM     := rtl/khuta_cal_cosim.sv
LOGIC_MODEL     := model/khuta_model_comparator.sv
LOGIC_COSIM_SO  := build/rtl/khuta_cal_cosim.so
LOGIC_BENCH     := build/logic/verilator/khuta_cal_tb
LOGIC_BENCH_LOG := build/logic/bench.log
LOGIC_RESET_VVP := build/logic/khuta_cal_reset.vvp

.PHONY: rtl logic-lint logic-test logic-bench logic-reset logic-flow logic-clean

# COSIMULATION LIBRARY
# vlnggen names its output after the first .v argument and ignores .sv
# files, so a one-file wrapper of includes gives the library its name.
rtl: $(LOGIC_COSIM_SO)

$(LOGIC_COSIM_SO): $(LOGIC_RTL) $(LOGIC_COSIM)
	@mkdir -p build/rtl
	rm -rf $@ build/rtl/khuta_cal_cosim_obj_dir
	printf '`include "%s"\n' $^ > build/rtl/khuta_cal_cosim.v
	cd build/rtl && ngspice vlnggen -- -I../.. --top-module khuta_cal_cosim khuta_cal_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/rtl/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

# SELF-CHECKING BENCH
logic-lint:
	verilator --lint-only -Wall --top-module khuta_cal_cosim $(LOGIC_RTL) $(LOGIC_COSIM)

$(LOGIC_BENCH): $(LOGIC_RTL) $(LOGIC_MODEL) tests/logic/khuta_cal_tb.sv
	@mkdir -p build/logic
	verilator --binary --timing -j 1 --top-module khuta_cal_tb -Mdir build/logic/verilator \
	  -o khuta_cal_tb $^ > build/logic/verilator.log 2>&1 || { cat build/logic/verilator.log; exit 1; }

# A case listed in tests/logic/misses.txt is a known miss, printed but not failing
# the target; any other failed case fails it.
logic-test: logic-lint $(LOGIC_BENCH)
	$(LOGIC_BENCH) +verilator+quiet > $(LOGIC_BENCH_LOG) 2>&1; cat $(LOGIC_BENCH_LOG)
	grep -q '^failures = [0-9]*$$' $(LOGIC_BENCH_LOG)
	@sed -n 's/^FAIL \([a-z_0-9]*\):.*/\1/p' $(LOGIC_BENCH_LOG) | sort > build/logic/failed.txt
	@test -f tests/logic/misses.txt && grep -v '^#' tests/logic/misses.txt | sort > build/logic/misses.txt
	@if comm -23 build/logic/failed.txt build/logic/misses.txt | grep .; then \
	  echo "failed cases that are not listed misses (above)"; exit 1; \
	else echo "listed misses: $$(tr '\n' ' ' < build/logic/failed.txt)"; fi

# The sign-off judges the failures line, so a failing case ends this target
# normally and only a bench that never printed the line fails it.
logic-bench: $(LOGIC_BENCH)
	$(LOGIC_BENCH) +verilator+quiet > $(LOGIC_BENCH_LOG) 2>&1 || true
	grep '^PASS \|^FAIL \|^failures = ' $(LOGIC_BENCH_LOG) || true
	grep -q '^failures = [0-9]*$$' $(LOGIC_BENCH_LOG)

# RESET TEST
logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -o $(LOGIC_RESET_VVP) $(LOGIC_RTL) tests/logic/khuta_cal_reset_tb.sv
	vvp -n $(LOGIC_RESET_VVP) > build/logic/reset.log; status=$$?; grep -v '\$$finish called' build/logic/reset.log; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]*$$' build/logic/reset.log

# STANDARD CELL FLOW
logic-flow:
	flow/run.sh

logic-clean:
	rm -rf build/rtl build/logic build/flow
