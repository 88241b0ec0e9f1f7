MODEL_SOURCES := rtl/khuta_cal.sv model/khuta_model_comparator.sv model/khuta_model.sv model/khuta_model_bench.sv
MODEL_BENCH   := build/model/khuta_model_bench

.PHONY: model model-clean

# REAL-NUMBER MODEL
model: $(MODEL_BENCH)

$(MODEL_BENCH): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -j 1 --top-module khuta_model_bench -Mdir build/model/verilator \
	  -o khuta_model_bench $^ > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	cp build/model/verilator/khuta_model_bench $@

model-clean:
	rm -rf build/model
