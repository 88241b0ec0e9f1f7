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

The tables below are the sign-off's own tables (spec/table.md) from the CI run of
commit 16683df: `.ci/run` on a clean clone beside the shared lock, with an empty
HOME, exit 0 in 39 minutes on 8 cores. It ended in `SIGNOFF OPEN` for the converter,
with 35 of its 37 rows met and the two failing rows (bootstrap_stress, out of reach,
and model_differing_levels) listed in `signoff/pending`, and its three planted faults
caught; and in `SIGNOFF PASS` for the drawn core, with its layout fault caught by LVS.
Commits after 16683df change documents only.

This run has the comparator's input pair at 32/0.48 um a side (eight fingers of 4 um,
36/0.48 um before), trim units of 0.93 um with a half unit that shifts the threshold
by about half a step while the search runs, so that the residual offset is centred,
and the model's DAC bench and converter run mended (see the datasheet, Design
history, and the design review, C3, X1 to X3).

The comparator, trim bank and clock node are simulated from their extracted layout in
every bench that uses them, the model bench's converter run included (its `cell` lists
the converter's 20 leaf blocks). The sign-off writes "on the schematic" for a bench
whose deck also holds schematic blocks (the DAC, drivers, bit cells, bootstrap and
timing block are not drawn). The model's two rows are the model bench's: its
parameters come from block runs at each corner in the same run, and its noise is a
seeded draw sized from .noise, so SNDR is an estimate.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32 DC levels across full scale convert completely, with rising codes, at the typical corner (transistors) | at least 32 | 32 | levels | tt | 32 | 32 | met on the schematic |
| 32 DC levels across full scale convert completely, with rising codes, at every corner (transistors) | at least 32 | 32 | levels | tt | 32 | 32 | met on the schematic |
| last bit settled before the next track phase (extracted core, transistors) | at least 10 | 16.243 | ns | ss_cold | 16.243 | 44.433 | met on the schematic |
| integral code error after trim over 32 DC levels, best-fit gain and offset removed (transistors) | at most 1.5 | 0.5335 | LSB | tt | 0.5335 | 0.5335 | met on the schematic |
| integral code error after trim over 32 DC levels, best-fit gain and offset removed (transistors) | at most 2 | 0.6585 | LSB | ss_cold | 0.5335 | 0.6585 | met on the schematic |
| comparator offset after the power-up trim (transistors, fixed-seed mismatch) | at least -1, at most 1 | -0.28125 | mV | ff_hot sample 3 | -0.28125 | 0.28125 | met on the schematic |
| power-up trim complete after reset release (comparator, trim bank and logic, transistors) | at most 80 | 67 | cycles | tt | 67 | 67 | met on the schematic |
| comparator decision at 1 mV input (extracted) | at most 3 | 1.7478 | ns | ss_cold | 1.035 | 1.7478 | met |
| power at 10 MS/s from supply and reference (transistors) | at most 500 | 409.2 | uW | tt | 409.2 | 409.2 | met on the schematic |
| SNDR for a near-Nyquist full-scale sine, noise estimated from .noise (model) | at least 54 | 60.593 | dB | ff_hot | 60.593 | 61.308 | met on the schematic |
| model code against the transistors at each of the 32 DC levels | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| 20 MS/s, every conversion complete (transistors) | at least 32 | 0 | levels | tt fs=20000000.0 | 0 | 0 | missed on the schematic (stretch) |
| SNDR for a near-Nyquist full-scale sine (model) | at least 57 | 60.593 | dB | ff_hot | 60.593 | 61.308 | met on the schematic (stretch) |
| self-checking bench of the start-up search around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| reset test in Icarus: no unknown output after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup and hold slack at the slow and fast Liberty corners with a 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| routed with no violation in the stock OpenROAD flow | at most 0 | 0 | markers | tt | 0 | 0 | met |
| a large residue of one sign, then 1 mV of the other sign one bit cycle later, decides correctly | at least 1 | 1 | flag | tt | 1 | 1 | met |
| comparator offset sigma before the trim, fixed-seed mismatch | at most 3 | 1.5877 | mV | tt, sigma of 10 samples | 1.5877 | 1.5877 | met |
| trim half range, the smaller of the two sides | at least 9 | 9.6875 | mV | ss_cold | 9.6875 | 17.394 | met |
| largest offset step between adjacent trim codes | at most 0.7 | 0.61816 | mV | ff_hot | 0.33887 | 0.61816 | met |
| offset threshold rises with the trim code over all 64 codes | at least 1 | 1 | flag | tt | 1 | 1 | met |
| comparator offset before the trim, 3 sigma over fixed-seed mismatch, inside the trim half range | at least -9, at most 9 | -5.8625 | mV | ff_hot, 3sigma of 10 samples | -5.8625 | 4.9125 | met on the schematic |
| every run of the offset bisection got a comparator decision | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| one decision for each of the 60 votes of the search (six bits of seven and two settling steps of nine), no period lost or doubled | at least 60, at most 60 | 60 | decisions | tt | 60 | 60 | met on the schematic |
| DAC residue still owed by the bottom plates at each comparator clock edge after a DAC step | at most 0.25 | 0.1267 | LSB | ff_hot | 0.108 | 0.1267 | met on the schematic |
| residue still owed at the MSB edge beyond a tenth of the residue, which the returning tracking units may take | at most 0.25 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| charge left by the input-tracking units off their own input at the sampling instant | at most 0.25 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| residue error from the VREF deviation at each comparator clock edge | at most 0.25 | 0.0784 | LSB | ff_hot | 0.033 | 0.0784 | met on the schematic |
| one START and ten comparator clocks in every conversion of the settle bench | at most 0 | 0 | clocks | tt | 0 | 0 | met on the schematic |
| one START and ten comparator clocks in every conversion of the convert bench | at most 0 | 0 | clocks | tt | 0 | 0 | met on the schematic |
| differential input that maps to the last code, so that a 2 Vpp sine does not clip | at least 1.01 | 1.0171 | V | ff_hot | 1.0171 | 1.0341 | met on the schematic |
| largest gate-to-source difference of the sampling switches | at most 1.98 | 1.6516 | V | ff_hot | 1.4182 | 1.6516 | met on the schematic |
| largest gate-to-drain difference of the sampling switches | at most 1.98 | 1.6516 | V | ff_hot | 1.4066 | 1.6516 | met on the schematic |
| largest gate, drain and source difference over every device of the sampling switches and the START inverters | at most 1.98 | 2.1015 | V | ff_hot | 1.7635 | 2.1015 | missed on the schematic |
| largest step of C7 to C0 off its binary share of the step of C8, in codes at the top plates | at most 0.5 | 0.011908 | LSB | ff_hot | 0.0075536 | 0.011908 | met on the schematic |
| largest drain-to-source difference of the gate-sense devices | at most 1.98 | 1.1166 | V | ss_cold | 0.99378 | 1.1166 | met on the schematic |
| DC levels, of the 32, at which the model's code differs from the transistors' | at most 4 | 6 | levels | ss_cold | 3 | 6 | missed on the schematic |
| worst setup and hold slack of the paths into flip-flops alone, at the slow and fast Liberty corners with a 5% derate | at least 0 | 0.13 | ns | tt | 0.13 | 0.13 | met |

Drawn core (`signoff/core.toml`, kind analog):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator decision at 1 mV input, with its trim bank at mid code and the clock node loading it (extracted core) | at most 3 | 1.8481 | ns | ss_cold | 1.1033 | 1.8481 | met |

The model bench printed, at tt, ss_cold and ff_hot: SNDR 60.93, 61.31 and 60.59 dB,
SFDR 83.0, 82.4 and 79.8 dB, ENOB 9.83, 9.89 and 9.77 bits, agreement 1, 1 and 1 LSB
with 3, 6 and 6 of the 32 levels one code apart, the model's INL over the 32 levels
0.49, 0.51 and 0.53 LSB, and a Walden figure of merit of 44.9, 34.4 and 62.0 fJ a step
with the power of its own converter run (408, 327 and 543 uW). The comparator noise it
used is 207, 165 and 239 uV rms over the first stage's integration window (0.40, 0.50
and 0.36 ns), and the kT/C noise 51, 40 and 63 uV. The datasheet says where the
differing levels fall.

The flow prints two slack figures: the worst setup and hold slack of all paths,
0.000 ns, which comes from the capture gates' latches borrowing time, and that of the
paths into flip-flops alone, 0.130 ns (fast corner, setup); violations 0.

Two rows are pending, listed in `signoff/pending`. The stress on the START inverters
of the timing block at ff_hot (2.10 V against 1.98 V) is out of reach after three
recorded attempts, since the limit equals the supply there. The model's differing
levels (a project row of at most 4) read 3, 6 and 6 after two recorded attempts: the
DAC bench's gain mend and the 50 ps step cap of the model's converter run. The levels
left differ by one code low, from a threshold about 0.3 mV lower in the converter run
than in the threshold deck, whose cause is open (design failures, Model threshold
above the converter's).

The calibration search that did not start in two runs out of about 150 outside CI,
whose cause has not been found (design failures), did not recur in the 33 calibrate
runs of this CI run.

The 20 MS/s stretch row, met on the schematic of the first cut, is missed on the drawn
core, whose bit period at tt is 4.04 ns on average (`make budget-tt` on commit
58bd1f5, the same circuits as the CI run). The runs outside CI (crossings,
mismatch, solver settings, block studies) are recorded in Verification outside CI.

The drawn core (comparator, trim bank, clock node with pulse generator) is drawn by
one KLayout script, `layout/khuta_core.py`, and passes DRC (KLayout and Magic) and
LVS in `signoff run signoff/core.toml`. Its extracted netlists, with capacitance
only, are what the convert, settle, comparator, trim, calibrate and model benches
simulate.

![Drawn core: trim bank, comparator and clock node](doc/core_layout.png)

## Use

Two commands do everything on a machine with the tools below:

| Command | What it does |
|---|---|
| `make convert` | Builds the start-up search for ngspice and the core layout, and runs the whole converter at the typical corner: the power-up trim, then 32 DC levels, printing the codes and the integral code error |
| `make check` | The project's tests, the search's own bench and reset test, then `signoff run signoff/khuta.toml` (every bench at its corners, the model bench among them) with `signoff run signoff/core.toml` beside it |

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make layout` | Draws the core cells into `build/layout/` |
| `make layout-png` | Redraws `doc/core_layout.png` from the GDS |
| `make crossings` | Each block's shortest bench at the supply, temperature and passive crossings of `crossings/corners.toml` |
| `make mismatch` | The whole converter at tt over three fixed mismatch seeds |
| `make trim-drift` | The trim bench at tt at -40, 27 and 85 C over ten fixed mismatch seeds; holds each sample's trim code from 27 C and prints its residual offset at the other temperatures |
| `make power-blocks` | Reruns each convert run of the last sign-off run (tt, ss_cold, ff_hot) with a 0 V source in the supply of every block group, and prints the power of each group from VDD and from VREF (make -j 3 runs the corners at once; a corner took 31 to 53 minutes and ff_hot did not finish in 93, see Verification outside CI) |
| `make budget` | Runs the settle bench at tt and at ss_cold, then its deck again with a 0 V source on every supply terminal of the comparator, trim bank, clock node and CKCB inverter, and prints each stage's share of the bit period and the charge drawn from VDD a bit cycle by net (`make budget-tt` or `make budget-ss_cold` for one corner; `make -j 2` runs the corners at once; a corner took 2.5 to 2.6 minutes with both running) |
| `make plots` | Redraws the datasheet's plots (`doc/inl.png`, `doc/spectrum.png`, `doc/trim.png`) from the last sign-off run of the converter; needs matplotlib |
| `make model` | Builds the testbench of the real-number model (`build/model/khuta_model_bench`). `python3 -m khuta.model --params FILE --transistor FILE` then runs it on the 32 DC levels and on a near-Nyquist sine and prints its figures |
| `python3 doc/run_cost.py build/signoff/khuta` | Thread-minutes and wall span of each bench of a sign-off run |
| `PYTHONPATH=. python3 doc/agreement_edges.py build/signoff/khuta/spec/model/tt` | For each DC level where the model's code differs from the transistors', the input shift that gives the model the transistors' code (after `make model`) |

CI runs `.ci/run`, which checks the tools, installs the Python packages and calls
`make check`. On commit 16683df it took 39 minutes of wall time on 8 cores (the
converter's sign-off 38 minutes of it, the drawn core's 4 minutes beside it) and 291
thread-minutes of simulation (281 for the converter, 10 for the drawn core), summed
from the times of each run's decks and logs by `python3 doc/run_cost.py
build/signoff/khuta build/signoff/core`. Wall times are minutes from the sign-off's
first run:

| Bench | Runs | Thread-minutes | Longest run | Wall, from minute to minute |
|---|---|---|---|---|
| calibrate | 33 | 94.6 | 3.9 | 0.0 to 20.2 |
| model (three corners, two simulations at once in each) | 3 | 83.4 | 28.2 | 17.3 to 36.0 |
| convert (three corners and the 20 MS/s run) | 4 | 68.7 | 18.6 | 0.0 to 34.2 |
| comparator | 13 | 8.7 | 0.8 | 17.0 to 22.4 |
| trim | 3 | 7.1 | 2.5 | 22.2 to 24.8 |
| settle | 3 | 6.3 | 2.2 | 22.4 to 26.7 |
| flow | 1 | 3.8 | 3.8 | 18.6 to 22.4 |
| dac | 3 | 2.6 | 0.9 | 25.1 to 26.8 |
| bootstrap | 3 | 0.9 | 0.3 | 24.7 to 25.3 |
| logic | 1 | under 0.1 | under 0.1 | 18.6 to 18.6 |
| fault track_switch_regular_vt (settle bench) | 3 | 3.4 | 1.2 | 36.0 to 38.3 |
| fault c7_half_short (dac bench) | 3 | 1.5 | 0.5 | 36.0 to 37.1 |
| fault majority_threshold (logic bench) | 1 | 0.2 | 0.2 | 36.0 to 36.3 |
| drawn core: comparator | 3 | 10.0 | 3.5 | 0.0 to 3.5 |

The model bench now sets the end of the spec check: its converter run steps at most
50 ps (1 ns before), which doubled that run's time at tt, and the model bench's 83
thread-minutes are 16 more than in the CI run of commit 5a7cdcb (67). Its DAC deck
now simulates 257 ns instead of 120. The faults run after it.

Earlier clean-clone runs of the same sign-off took 36 to 52 minutes and 254 to 381
thread-minutes on machines of this kind, and the same work ran up to 50% slower per
thread from one run to the next. On a machine with 2 cores, 291 thread-minutes would
take about 146 minutes at this run's speed per thread with every core busy, beyond
CI's 120 minutes; this is an estimate, not a run. The convert deck uses KLU with
`xtrtol=2`, compared with the default solver as recorded in Verification outside CI
(Solver settings of the convert bench).

## Sign-off

The project needs the sign-off command `signoff`, which runs the benches at the
typical, slow and fast corners and holds every figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. A row that is not met yet, and every part
that is not built yet, is listed with its reason in `signoff/pending`, and the
verdict is then `SIGNOFF OPEN`.

## Tools

ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Yosys,
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module in
`$PYTHON_EXE`, Magic and Netgen (used by the sign-off for DRC and LVS), the sky130A
kit in `$PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for `make plots` only), and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, hand-written SPICE subcircuits |
| `benches/` | ngspice testbenches, and under `benches/model/` the model bench's block runs |
| `rtl/` | Start-up search (SystemVerilog) and its d_cosim wrapper |
| `model/` | Real-number model of the converter and its testbench (SystemVerilog) |
| `khuta/` | Measurement scripts run after the benches, the model bench and its block runs (`khuta/blocks/`) |
| `tests/` | pytest tests, the search's own benches, planted faults |
| `flow/` | OpenROAD flow set-up for the search |
| `layout/` | The core layout script |
| `crossings/` | Crossing corners for `make crossings`, kept out of `signoff/` so CI does not run them |
| `signoff/` | Sign-off configurations (converter and drawn core), locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, verification records, the layout picture and its generator |
