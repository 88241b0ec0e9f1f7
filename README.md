# KHUTA

KHUTA is a 10-bit, 10 MS/s fully differential SAR ADC macro for the analog
subsystem of a SKY130 microcontroller, built at transistor level with the kit's
1.8 V devices. It samples on the top plates of a binary capacitive DAC and resolves
its bits with an asynchronous loop in which the DAC switching signals themselves
discharge the clock node that clocks the comparator. A pulse generator recharges
that node, so no delay cell sets the bit period. A start-up search trims the
comparator offset at every reset release.

```
 INP --[bootstrap]--+ TOPP                 VCM
                    |                       |
               [CDAC P, 512 Cu] <-- drivers <-- bit cells <---+
                    |                       |                 |
                    +--> [comparator + trim] <-- cal switch   |
                    |            | QP/QN                      |
               [CDAC N, 512 Cu]  +--> [clock node + pulse] ---+--> D[9:0], DONE
                    |                       ^
 INN --[bootstrap]--+ TOPN                  START <-- CLK falling, gates sensed low
 RST_N, EN, CALEN --> [start-up search] --> TRIM[5:0], CAL, CALDONE
```

## Results

The table is the sign-off's own (spec/table.md) from the run named under it. Each
figure states whether it comes from the schematic, an extracted layout or the model.

RESULTS_TABLE

## Use

Two commands do everything on a machine with the tools below:

| Command | What it does |
|---|---|
| `make convert` | Builds the start-up search for ngspice and runs the whole converter at the typical corner: the power-up trim, then 32 DC levels, printing the codes and the integral code error |
| `make check` | The project's tests (code-error measurement, the search's own bench and reset test), then `signoff run signoff/khuta.toml`, whole |

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Sign-off

The project needs the sign-off command `signoff`, which runs the benches at the
typical, slow and fast corners and holds every figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. A row that is not met yet, and every part
that is not built yet, is listed with its reason in `signoff/pending`, and the
verdict is then `SIGNOFF OPEN`.

## Tools

ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Yosys,
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3 with
numpy and pytest, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, hand-written SPICE subcircuits |
| `benches/` | ngspice testbenches |
| `rtl/` | Start-up search (SystemVerilog) and its d_cosim wrapper |
| `khuta/` | Measurement scripts run after the benches |
| `tests/` | pytest tests, the search's own benches, planted faults |
| `flow/` | OpenROAD flow set-up for the search |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Datasheet, design review and design failures |
