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

The table below is the sign-off's own table (spec/table.md) from `signoff run
signoff/khuta.toml` on commit f8cc294, which ended in
71 minutes of simulation on 8 cores. "On the schematic" means hand-written netlists
with estimated wire loads; nothing is extracted yet and no figure comes from the
model. That run also listed `timing` and `decision_time` in the pending file, which
the sign-off refused because both pass on the schematic; they are now kept open
under keys of the project's own (see `signoff/pending`). The comparator offset
sigma row was added after that run; the CI run of commit 1bddbe1 measured it at
1.86 mV over ten samples at tt (at most 3 mV, met) and repeated every other figure of
this table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32 DC levels across full scale convert completely, with rising codes (transistors) | at least 32 | 32 | levels | tt | 32 | 32 | met on the schematic |
| 32 DC levels across full scale convert completely, with rising codes (transistors) | at least 32 | 32 | levels | tt | 32 | 32 | met on the schematic |
| last bit settled before the next track phase (extracted core, transistors) | at least 10 | 39.181 | ns | ss_cold | 39.181 | 55.777 | met on the schematic |
| integral code error after trim over 32 DC levels, best-fit gain and offset removed (transistors) | at most 1.5 | 0.4738 | LSB | tt | 0.4738 | 0.4738 | met on the schematic |
| integral code error after trim over 32 DC levels, best-fit gain and offset removed (transistors) | at most 2 | 6.676 | LSB | ss_cold | 0.4738 | 6.676 | missed on the schematic |
| comparator offset after the power-up trim (transistors, fixed-seed mismatch) | at least -1, at most 1 | -0.59375 | mV | ff_hot sample 8 | -0.59375 | -0.03125 | met on the schematic |
| power-up trim complete after reset release (comparator, trim bank and logic, transistors) | at most 80 | 49 | cycles | tt | 49 | 49 | met on the schematic |
| comparator decision at 1 mV input (extracted) | at most 3 | 1.1972 | ns | ss_cold | 0.73007 | 1.1972 | met on the schematic |
| power at 10 MS/s from supply and reference (transistors) | at most 500 | 227.48 | uW | tt | 227.48 | 227.48 | met on the schematic |
| SNDR for a near-Nyquist full-scale sine, noise estimated from .noise (model) | at least 54 |  | dB |  |  |  | not measured |
| model code against the transistors at each of the 32 DC levels | at most 1 |  | LSB |  |  |  | not measured |
| 20 MS/s, every conversion complete (transistors) | at least 32 | 32 | levels | tt fs=20000000.0 | 32 | 32 | met on the schematic (stretch) |
| SNDR for a near-Nyquist full-scale sine (model) | at least 57 |  | dB |  |  |  | not measured (stretch) |
| self-checking bench of the start-up search around the model | at most 0 |  | checks |  |  |  | not measured |
| reset test in Icarus: no unknown output after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup and hold slack at the slow and fast Liberty corners with a 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| routed with no violation in the stock OpenROAD flow | at most 0 | 0 | markers | tt | 0 | 0 | met |
| a large residue of one sign, then 1 mV of the other sign one bit cycle later, decides correctly | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| trim half range, the smaller of the two sides | at least 9 | 9.5186 | mV | ss_cold | 9.5186 | 17.333 | met on the schematic |
| largest offset step between adjacent trim codes | at most 0.7 | 0.61621 | mV | ff_hot | 0.33691 | 0.61621 | met on the schematic |
| offset threshold rises with the trim code over all 64 codes | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| comparator offset before the trim, 3 sigma over fixed-seed mismatch, inside the trim half range | at least -9, at most 9 | 9.5225 | mV | ff_hot, 3sigma of 10 samples | -9.2609 | 9.5225 | missed on the schematic |
| every run of the offset bisection got a comparator decision | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| one decision for each of the 42 votes of the search, no period lost or doubled | at least 42, at most 42 | 42 | decisions | tt | 42 | 42 | met on the schematic |

The convert runs of that sign-off run also show, at every corner, one START and ten
comparator clocks in each of the 32 conversions, DONE 49 ns (tt), 61 ns (ss_cold)
and 44 ns (ff_hot) after the start of the period, and exactly one decision in each
of the 42 calibration periods. These counts were read off the saved clock waveforms
(clocks.dat) with a script kept outside the repository; no bench prints them yet.

## Use

Two commands do everything on a machine with the tools below:

| Command | What it does |
|---|---|
| `make convert` | Builds the start-up search for ngspice and runs the whole converter at the typical corner: the power-up trim, then 32 DC levels, printing the codes and the integral code error |
| `make check` | The project's tests (code-error measurement, the search's own bench and reset test), then `signoff run signoff/khuta.toml`, whole |

CI runs `.ci/run`, which installs the Python packages and calls `make check`. The
whole of `.ci/run` on a clean clone of commit 1bddbe1 took 70 minutes on 8 cores and
ended in `SIGNOFF OPEN` with 18 of 23 rows met, every miss listed in
`signoff/pending` and both planted faults caught. Most of the time goes to the four convert runs (50, 53 and 55
minutes at ff_hot, tt and ss_cold side by side with other simulations, 33 minutes
for the 20 MS/s run) and the 33 calibrate runs (about 6 minutes each).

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
