KHUTA datasheet
===============

KHUTA is a 10-bit, 10 MS/s fully differential successive-approximation ADC macro
for SKY130 with 1.8 V devices. The input is sampled on the top plates of a binary
capacitive DAC through two bootstrapped NMOS switches. The bits are resolved by an
asynchronous loop: the settling DAC bottom plates discharge the clock node that
clocks the comparator, and a pulse generator recharges it once the comparator is
back in reset. A start-up search trims the comparator offset after every reset
release.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - core supply
   * - VREF
     - input
     - 1.0 V
     - DAC reference, decoupled by 500 pF inside the macro
   * - VCM
     - input
     - 0.9 V
     - comparator inputs during the trim
   * - INP, INN
     - input
     - 0.9 V +/- 0.5 V each
     - 2 Vpp differential full scale
   * - CLK
     - input
     - VDD logic
     - 10 MHz, high 25% of the period; high is track
   * - RST_N
     - input
     - VDD logic
     - rising edge starts the trim
   * - EN
     - input, static
     - VDD logic
     - low powers the converter down and holds the trim
   * - CALEN
     - input, static
     - VDD logic
     - high runs the trim after reset release
   * - D[9:0]
     - output
     - VDD logic
     - offset binary, valid from DONE rising until CLK rises
   * - DONE
     - output
     - VDD logic
     - conversion complete
   * - CALDONE
     - output
     - VDD logic
     - trim complete

Operation
---------

- Track (CLK high): both switches are on and 32 units of each C8 track their own
  input. The bit cells are cleared and the clock node is held high.
- Sample: CLK falls, the switch gates fall and the tracking units return to VREF.
  START follows once both sensed gates are below about 0.6 V.
- Convert: the MSB is decided on the sample. Each captured bit moves its capacitor,
  and the rising bottom plate of that capacitor opens the path that clocks the
  next decision. Bit 0 raises DONE.
- Trim: after reset release the search waits 4 cycles, asserts CAL, shorts the
  comparator inputs to VCM and takes seven decisions for each of the six trim bits
  from MSB to LSB, one decision per CLK period. Two settling steps of nine decisions
  follow: the code is raised by one, and each step lowers it by one unless its
  majority keeps it, so a wrong bit near the crossing costs at most one code.
  While CAL is high a half trim unit on AN lowers the threshold by about half a
  step, so the code found leaves the threshold within about half a step of zero
  once CAL falls. CALDONE rises after 60 decisions, 67 cycles after reset release.
  With CALEN low the code stays at 32 and CALDONE rises on the third CLK rising
  edge after reset release.

Performance
-----------

Figures from the CI run of commit 16683df (`signoff run` of the converter and of the
drawn core), all from transistors. The comparator, trim bank and clock node are
simulated from their extracted layout, with capacitance only (marked extracted), and
every other block from its schematic. The model's figures follow in their own table.

.. list-table::
   :header-rows: 1

   * - Parameter (transistors, drawn core extracted)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - DC levels converted, rising codes
     - 32
     - 32
     - 32
     - 32
   * - Integral code error, best fit removed (LSB)
     - 0.53
     - 0.66
     - 0.60
     - 1.5 (tt), 2 (every corner)
   * - Gain error (%)
     - -2.67
     - -3.41
     - -1.79
     - -
   * - Reach, input mapped to code 0 or 1023 (V)
     - 1.026
     - 1.034
     - 1.017
     - at least 1.01
   * - Timing margin, DONE to next track (ns)
     - 35.9
     - 16.2
     - 44.4
     - at least 10
   * - Power at 10 MS/s, VDD and VREF (uW)
     - 409
     - 327
     - 545
     - 500 (tt)
   * - of which from VDD (uW)
     - 379
     - 292
     - 518
     - -
   * - of which from VREF (uW)
     - 30
     - 35
     - 26
     - -
   * - Comparator decision at 1 mV (ns), comparator bench (extracted)
     - 1.27
     - 1.75
     - 1.03
     - 3
   * - Comparator decision at 1 mV (ns), drawn clock node (extracted)
     - 1.34
     - 1.85
     - 1.10
     - 3
   * - Residual offset after trim, 10 samples (mV)
     - within -0.16 to +0.22
     - within -0.16 to +0.09
     - within -0.28 to +0.28
     - +/-1
   * - Offset before trim, mean and sigma of 10 samples (mV)
     - -0.50, 1.49
     - -0.62, 1.12
     - -0.47, 1.80
     - 3 sigma within +/-9
   * - Trim half range (mV, extracted)
     - 14.55
     - 9.69
     - 17.39
     - at least 9
   * - Largest trim step (mV, extracted)
     - 0.52
     - 0.34
     - 0.62
     - at most 0.7
   * - Cycles from reset release to CALDONE
     - 67
     - 67
     - 67
     - 80
   * - DAC residue owed at a comparator edge (LSB)
     - 0.11
     - 0.11
     - 0.13
     - 0.25
   * - VREF error at a comparator edge (LSB)
     - 0.06
     - 0.03
     - 0.08
     - 0.25
   * - Sampling switch gate to drain, largest (V)
     - 1.53
     - 1.41
     - 1.65
     - 1.98
   * - Gate-sense drain to source, largest (V)
     - 1.05
     - 1.12
     - 0.99
     - 1.98
   * - Every device of the switches and START inverters (V)
     - 1.93
     - 1.76
     - 2.10
     - 1.98 (missed at ff_hot)
   * - DAC step off its binary share of C8's step (LSB)
     - 0.008
     - 0.008
     - 0.012
     - at most 0.5

The power at tt, 409 uW, is inside the 500 uW row, which applies at tt. The drawn
core, the larger clock buffer, comparator and trim units, and the staged boost of the
sampling switches raised it above the first cut's. The
supplies' shares are printed by the convert bench beside their sum. At 20 MS/s the
converter does not complete its conversions at tt (0 of 32 levels), since the drawn
core's bit period at tt is 4.04 ns on average (Bit period by stage). That stretch row
was met on the schematic of the first cut.

The input pair at 32/0.48 um against the 36/0.48 um pair of commit 5a7cdcb, from the
comparator bench (extracted, nominal devices; offset sigma over ten samples) and the
model bench's noise over the first stage's window, CI runs of commits 16683df and
5a7cdcb (energy, decision and reset of the 36 um pair from its comparator bench on the
lock commit 2906120, the same circuits):

.. list-table::
   :header-rows: 1

   * - Comparator
     - tt, 36 um
     - tt, 32 um
     - ss_cold, 36 um
     - ss_cold, 32 um
     - ff_hot, 36 um
     - ff_hot, 32 um
   * - Offset sigma, comparator bench (mV)
     - 0.94
     - 1.59
     - 1.02
     - 1.36
     - 1.03
     - 1.78
   * - Offset before trim, calibrate bench, mean + 3 sigma (mV)
     - 4.37
     - 4.97
     - 3.82
     - 3.98
     - 4.95
     - 5.86
   * - Decision at 1 mV (ns)
     - 1.26
     - 1.27
     - 1.73
     - 1.75
     - 1.03
     - 1.03
   * - First-stage reset (ns)
     - 0.48
     - 0.48
     - -
     - -
     - 0.39
     - 0.39
   * - Energy a decision, with the trim bank (fJ)
     - 757
     - 759
     - 547
     - 555
     - 1034
     - 1050
   * - Noise over the first stage's window (uV rms)
     - 201
     - 207
     - 160
     - 165
     - 233
     - 239

The smaller pair buys little: its charge on AP and AN is 3% lower, but the half units
and the CAL inverter sit on the same nodes, so the energy a decision is within 1.5%.
The pair was not cut further because the untrimmed offset row is set by the stages
after it as well (design review, C3). The first-stage reset at ss_cold does not reach
the bench's READY level within its window and is not printed.

Power by block was run with ``make power-blocks``: each convert deck of the CI run of
commit 5a7cdcb again, with a 0 V source in the supply of each block group (a
generated copy of the deck, ``khuta.power_blocks``), averaged over the same 32
conversion periods as the power row. The sums of the groups equal the supply totals,
and the totals equal the convert bench's to 0.02 uW.

.. list-table::
   :header-rows: 1

   * - Block group, 10 MS/s (uW)
     - tt
     - ss_cold
   * - Clock node: pulse generator, CKC buffer and the comparator clock it drives (VDD)
     - 160.2
     - 123.8
   * - Comparator (VDD)
     - 149.1
     - 117.1
   * - Bit cells, with the DAC driver gates they drive (VDD)
     - 46.2
     - 34.1
   * - Timing block (VDD)
     - 9.0
     - 6.8
   * - Bootstrapped switches (VDD)
     - 8.1
     - 6.2
   * - Output buffers into 20 fF a pin (VDD)
     - 4.8
     - 3.8
   * - Input-tracking switches and drivers (VDD)
     - 4.3
     - 3.1
   * - Trim bank and its code inverters, calibration switch (VDD)
     - 0.0
     - 0.0
   * - DAC drivers (VREF)
     - 29.3
     - 33.9
   * - Input-tracking drivers (VREF)
     - 0.9
     - 0.7
   * - Total
     - 411.9
     - 329.6

The clock node and the comparator take three quarters of the power: the comparator
is clocked ten times a conversion with its first stage precharged each time, and the
clock node charges the comparator's clock input (CKC) and the bit cells' clock (CKCB)
for every bit. The start-up search runs in
d_cosim in these decks and draws no supply current here. The run at ff_hot was
stopped unfinished (see Verification outside CI, Power by block).

The residual offsets of all 30 samples lie within -0.28 and +0.28 mV, within about
half a trim step of zero on either side, since the search runs with the threshold
shifted by half a step; the offset bisection reads in steps of 1/16 mV.

The DAC's settling margin at ss_cold depends on the drawn clock node's wiring delay:
with the schematic core in its place the DAC residue at a comparator edge reads 0.37
to 0.67 LSB against the 0.25 LSB row. Any change to the clock node, its wiring or the
DAC drivers must rerun the settle bench at every corner before it lands.

D[9:0] is valid from DONE rising until the bit cells clear at the next CLK rising
edge, at least the timing margin above (15.6 ns at ss_cold).

.. image:: inl.png

Integral code error over the 32 DC levels (convert bench, CI run of commit 5a7cdcb,
36 um pair; not redrawn, since matplotlib is not on this machine).

Bit period by stage
-------------------

After each decision two branches run side by side. In the DAC branch the bit cell
captures the decision and its driver moves the bottom plate, whose rise turns on the
detector of the next bit path. In the reset branch the pulse latch recharges CKN, CKC
falls and resets the comparator, and READY ends the pulse, which opens the foot. CKN
discharges once both have finished, and the buffer chain raises CKC for the next
decision.

The figures come from ``make budget-tt`` and ``make budget-ss_cold`` on commit 58bd1f5,
with the 32/0.48 um input pair.
Each runs the settle bench through the sign-off and then runs its deck again with 0 V
sources in the supplies of the drawn core and the CKCB inverter (``khuta.budget``).
Every stage is timed from one edge to the next, at VDD/2 for logic nets and at VREF/2
for the driver outputs. The path is taken as open when CKN has fallen 0.1 VDD below its
high level. The table gives the mean over the 40 bit cycles of bits 9 to 2 in five
conversions, and the longest of these cycles. Bit 1 is clocked by the capture flag of
bit 0 and has no DAC step, so it is left out.

.. list-table::
   :header-rows: 1

   * - Stage (ns)
     - From, to
     - tt mean (share)
     - tt longest
     - ss_cold mean (share)
     - ss_cold longest
   * - Comparator decision
     - CKC rising, QP or QN rising
     - 1.048 (26%)
     - 1.349
     - 1.540 (25%)
     - 3.313
   * - Recharge pulse
     - QP or QN rising, CKN rising
     - 0.614 (15%)
     - 0.620
     - 0.975 (16%)
     - 1.024
   * - Buffer chain, CKC falling
     - CKN rising, CKC falling
     - 0.329 (8%)
     - 0.314
     - 0.497 (8%)
     - 0.517
   * - Comparator reset to READY
     - CKC falling, READY rising
     - 0.798 (20%)
     - 0.816
     - 1.228 (20%)
     - 1.284
   * - End of the pulse
     - READY rising, PULSEB rising
     - 0.291 (7%)
     - 0.292
     - 0.458 (7%)
     - 0.498
   * - Detector and foot
     - PULSEB rising, path open
     - 0.107 (3%)
     - 0.131
     - 0.131 (2%)
     - 0.093
   * - Clock-node discharge
     - path open, CKN falling
     - 0.349 (9%)
     - 0.336
     - 0.445 (7%)
     - 0.443
   * - Buffer chain, CKC rising
     - CKN falling, CKC rising
     - 0.504 (12%)
     - 0.522
     - 0.923 (15%)
     - 0.913
   * - Bit period
     - CKC rising, CKC rising
     - 4.039
     - 4.382
     - 6.197
     - 8.084
   * - Capture (DAC branch)
     - QP or QN rising, bit cell output rising
     - 0.211
     - 0.202
     - 0.326
     - 0.132
   * - DAC step (DAC branch)
     - bit cell output rising, driver output at VREF/2
     - 0.371
     - 0.482
     - 0.588
     - 0.608
   * - DAC branch early by
     - driver output at VREF/2, PULSEB rising
     - 1.450
     - 1.360
     - 2.244
     - 2.584
   * - Settle run's bit period, same cycles
     - CKC rising, CKC rising
     - 4.030
     - 4.337
     - 6.173
     - 6.531

The reset branch set the period in all 80 cycles. The DAC branch was done 1.45 ns
(tt) and 2.24 ns (ss_cold) before the foot opened, on average, so by the time the
foot opens the detector's gate is already high and the detector stage is the path
turning on. The reset branch, from the decision to PULSEB rising, takes 2.03 ns at tt
and 3.16 ns at ss_cold, about half the period. The comparator's decision and its reset
to READY take 46% of the period at tt and 45% at ss_cold. With the 36/0.48 um pair
(commit cd11015) the mean period was 4.037 ns at tt and 6.154 ns at ss_cold, so the
smaller pair leaves the period where it was.

The eight stages on the reset branch add up to the period of the budget run to within
1 ps, since each begins at the edge where the previous one ends. The budget run's
mean period is within 9 ps (tt) and 24 ps (ss_cold) of the sign-off's own settle run,
which has no 0 V sources. Single cycles differ by up to 0.27 ns at tt and 2.2 ns at
ss_cold, in the decisions of cycles with a small input, which the 0 V sources can tip
either way. The longest cycle at both corners is bit 9 of the first conversion, whose
input lies 0.47 mV from the threshold at the bench's mid trim code, so the longest
column is set by the data as much as by the stages.

Charge by net
-------------

The same runs give the charge that the comparator and the clock node draw from VDD in
a bit cycle, averaged over the same 40 cycles. Every supply terminal of the comparator,
the trim bank and the clock node has its own 0 V source for the net its device
charges, followed through series devices of the same type. The CKCB inverter in the
sequencer is split as one instance. The rows below are found from the netlists: the
buffer chain by walking back from CKC through inverters, LP and LN as the inputs of the
QP and QN drivers.

- A row's charge is what the pull-ups of its nets draw. On the buffer chain, CKC and
  CKCB, the crowbar charge (current through the supply and the ground source at once)
  is taken out of the row and given its own row.
- Wiring is the extracted capacitance on the row's nets (comparator, trim bank and clock
  node netlists) times the nets' rises in the cycle, leaving out moves below 0.05 VDD.
  It is part of the row's charge. A coupling capacitor counts whole on each net, which
  overstates it where the nets on both sides move together. CKC's figure is near its
  whole charge for that reason. CKCB is not drawn, so it has no wiring figure.
- The trim bank's own supply (its code lines) draws under 0.01 fC and is in the AP and
  AN row.

.. list-table::
   :header-rows: 1

   * - Net (fC a bit cycle)
     - tt, 36 um pair (cd11015)
     - tt
     - tt wiring
     - ss_cold
     - ss_cold wiring
   * - CKN with its detector drains
     - 129.1
     - 128.7
     - 41.0
     - 116.6
     - 37.0
   * - Buffer chain CKNB and CK2
     - 106.4
     - 108.4
     - 58.8
     - 78.4
     - 53.8
   * - CKC into the comparator and the CKCB inverter
     - 123.5
     - 128.1
     - 94.8
     - 75.3
     - 87.1
   * - CKCB into the bit cells
     - 62.4
     - 57.6
     - -
     - 45.4
     - -
   * - Buffer crowbar (CKNB, CK2, CKC, CKCB)
     - 66.8
     - 64.8
     - -
     - 103.7
     - -
   * - Pulse latch, READY detect and QNOR
     - 400.7
     - 401.1
     - 182.9
     - 339.5
     - 167.2
   * - Clock node
     - 888.9
     - 888.7
     - 377.6
     - 758.9
     - 345.1
   * - AP and AN with the trim bank
     - 479.7
     - 465.9
     - 148.3
     - 423.4
     - 136.9
   * - BP and BN
     - 85.3
     - 85.4
     - 37.8
     - 61.6
     - 35.6
   * - LP and LN
     - 90.2
     - 89.4
     - 37.2
     - 78.6
     - 35.5
   * - QP and QN with their loads
     - 163.3
     - 163.5
     - 52.6
     - 139.5
     - 48.0
   * - Comparator
     - 818.4
     - 804.1
     - 275.9
     - 703.1
     - 256.0

AP and AN take 58 to 60% of the comparator's charge: both are precharged to VDD every bit
with the input pair's drains, the load capacitors and the trim units on them. The
smaller pair took 14 fC a bit cycle off them at tt (3%), and the rest of the comparator
and the clock node are unchanged. The pulse latch, READY detect and QNOR take 45% of
the clock node, more than CKN, the buffer chain and CKC together without their
crowbar. Wiring is 42 to 46% of the clock node's charge and 34 to 36% of the
comparator's. The buffer crowbar is larger at ss_cold (104 fC) than at tt (65 fC).

Over a conversion period the same sources give 162.0 uW for the clock node and 146.9
uW for the comparator at tt (124.4 and 114.9 uW at ss_cold), against 162.0 and 149.4 uW
(124.7 and 117.4 uW) with the 36 um pair. Power by block over the 32 conversions of
the convert bench of commit 5a7cdcb, with the 36 um pair, gave 160.2 and 149.1 uW
(123.8 and 117.1 uW).

Start-up search logic
---------------------

The search (``rtl/khuta_cal.sv``) passes its self-checking bench around the model's
comparator (20 cases, no failure) and the reset test in Icarus (no unknown output).
The stock OpenROAD flow on the standard cells gives, with a 5% derate (CI run of
commit 5a7cdcb):

.. list-table::
   :header-rows: 1

   * - Slack (ns)
     - slow, setup
     - slow, hold
     - fast, setup
     - fast, hold
   * - every path (the capture gates' latches borrow time)
     - 0.000
     - 0.641
     - 0.000
     - 0.153
   * - paths into flip-flops alone
     - 0.588
     - 0.641
     - 0.130
     - 0.153

The worst slack of every path reads exactly 0.000 ns because the hand-built clock
gates' latches borrow time; the flip-flop paths alone keep 0.130 ns of setup slack
at the fast corner, their worst. The routed flow has no violation.

Model
-----

The real-number model (``model/khuta_model.sv``) takes its parameters from block runs
at each corner in the same sign-off run: the DAC's steps with their real top-plate
load and the sampling gain, the steps' mismatch from five fixed seeds, the
comparator's threshold at each trim code, its input-referred noise from .noise on the
first stage weighted over its integration window, the sample's kT/C noise from .noise,
the sampling distortion from a transient of the switches, and the bit periods, VREF
error and power from a converter run with CALEN low on the extracted core. The model
runs the start-up search itself. Its noise is a seeded draw sized from .noise, and
ngspice has no periodic noise analysis, so SNDR is an estimate.

.. list-table::
   :header-rows: 1

   * - Parameter (model bench, CI run of commit 16683df)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - SNDR, 2 Vpp at 4.98 MHz, 4,096 samples (dB)
     - 60.93
     - 61.31
     - 60.59
     - at least 54
   * - SFDR (dB)
     - 83.0
     - 82.4
     - 79.8
     - -
   * - ENOB (bits)
     - 9.83
     - 9.89
     - 9.77
     - -
   * - Walden figure of merit (fJ a step)
     - 44.9
     - 34.4
     - 62.0
     - -
   * - Power of the model bench's converter run (uW)
     - 408
     - 327
     - 543
     - -
   * - Model code against transistors, 32 levels (LSB)
     - 1
     - 1
     - 1
     - at most 1
   * - Levels, of the 32, one code apart
     - 3
     - 6
     - 6
     - at most 4 (pending)
   * - Model INL over the 32 levels (LSB)
     - 0.49
     - 0.51
     - 0.53
     - -
   * - Comparator noise over its window (uV rms)
     - 207
     - 165
     - 239
     - -
   * - Comparator integration window (ns)
     - 0.40
     - 0.50
     - 0.36
     - -
   * - Comparator noise over its output pole (uV rms, for comparison)
     - 60
     - 55
     - 65
     - -
   * - kT/C noise of the sample (uV rms)
     - 51
     - 40
     - 63
     - -

The window is the time for the first stage's common mode to fall from 0.85 VDD,
where the ready detector releases every bit after the first, to its inverters'
switching point. The first bit integrates from a full precharge, about twice as long,
which would lower its noise; the shorter window is taken for every bit.

Agreement sits at its 1 LSB limit at every corner, with 3, 6 and 6 of the 32 levels
one code apart (tt, ss_cold, ff_hot), against 14, 15 and 19 before the DAC bench was
mended. The DAC bench sampled its input with the comparator in reset, where the input
pair holds less of the sample than in the converter, so the model's gain was 0.16 to
0.20% low; it now takes a comparator decision before each sampling instant. The
model's converter run steps at most 50 ps, since its 1 ns steps moved the comparator's
decisions by up to 0.35 mV. The levels left read one code low: the converter run's
decisions place the comparator's threshold about 0.3 mV below the threshold deck's,
whose cause is open (design failures, Model threshold above the converter's). The row
of at most 4 differing levels is pending at ss_cold and ff_hot.

.. image:: spectrum.png

The model's spectrum at tt (model bench, CI run of commit 5a7cdcb, 36 um pair; not
redrawn, since matplotlib is not on this machine).

Area
----

The drawn core from the core sign-off (`CELL.area_um2`):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - khuta_comparator
     - 814
   * - khuta_trim
     - 1991
   * - khuta_clockgen
     - 1379

The DAC arrays, drivers, bootstrap switches, bit cells and the VREF decoupling are not
drawn. We estimate the macro block by block from the converter's netlist as the
sign-off writes it for the model bench (commit fb6b967, device and MIM areas printed
by ``python3 -m khuta.area``):

- Transistor blocks take their device area (W times L plus 0.58 um of source and
  drain) times 10, the ratio of cell area to device area of the drawn core (3,856 um2
  against 379 um2; 6.7 for the comparator, 10.5 for the trim bank, 13.9 for the clock
  node).
- Each MIM unit takes its plate plus 1.2 um of spacing, and the arrays 30% more for the
  bottom-plate routing and a dummy ring.
- The VREF decoupling is one MOS capacitor whose gate and diffusion area (65,200 um2)
  takes 10% more for its wells and contacts.

.. list-table::
   :header-rows: 1

   * - Block
     - Basis
     - Area (um2)
   * - Drawn core (comparator, trim bank, clock node)
     - sign-off
     - 3,856
   * - DAC arrays, two of 512 units
     - 7,465 of MIM units
     - 9,700
   * - DAC drivers and input-tracking drivers
     - 773 of devices
     - 7,700
   * - Bit cells, timing block and the rest of the sequencer
     - 670 of devices
     - 6,700
   * - Bootstrapped switches
     - 114 of devices, 251 of MIM
     - 1,400
   * - Calibration switches, tracking switches, buffers
     - 45 of devices
     - 450
   * - VREF decoupling, 500 pF
     - 65,200 of MOS capacitor
     - 71,700
   * - Macro
     -
     - about 101,500 (0.10 mm2)

The decoupling is 70% of the macro. It could sit under the MIM arrays, which would
bring the macro to about 0.09 mm2, but that has not been drawn or checked. The
estimate leaves out the pin ring and supply straps.

.. image:: core_layout.png

Trim
----

The comparator threshold against trim code at each corner (trim bench, extracted
core, CI run of commit 5a7cdcb, with the 36 um pair and 0.95 um units, before the
half-step shift; not redrawn, since matplotlib is not on this machine):

.. image:: trim.png

The trim is set once, at the temperature of the reset release. Its drift with
temperature was run with ``make trim-drift``: the trim bench of commit 58bd1f5 at tt
(1.8 V) at -40, 27 and 85 C on the nominal devices and ten fixed mismatch seeds, read
by ``khuta.trim_drift``. Each sample's code is the one whose threshold lies nearest zero
at 27 C, as the search with its half-step shift leaves it, and is then held:

.. list-table::
   :header-rows: 1

   * - Trim taken at 27 C, code held (tt, 1.8 V, 11 runs a temperature)
     - -40 C
     - 27 C
     - 85 C
   * - Residual offset at the held code (mV)
     - -0.35 to +0.55
     - -0.14 to +0.22
     - -0.20 to +0.14
   * - Drift from 27 C (mV)
     - -0.26 to +0.34
     - -
     - -0.31 to +0.19
   * - Drift rate (uV/K)
     - -5.0 to +3.9
     - -
     - -5.3 to +3.3
   * - Largest trim step (mV)
     - 0.46
     - 0.54
     - 0.59

The drift has either sign and does not follow the trim code: sample 1, trimmed at
mid code, drifts the most, so it comes from the mismatch's own change with
temperature more than from the trim's strength. The nominal devices move by 0.03 mV.
The worst residual after drift, 0.55 mV at -40 C, stays inside the +/-1 mV of the
residual offset row, which the sign-off judges at the trim's own temperature only.
The next reset release, or EN rising, trims again. Supply and process corners were
not combined with the temperature sweep.

Design history
--------------

One line a design change, newest last. The bit period is the mean over bits 9 to 2
of the settle bench (``make budget-tt``), DONE is the latest DONE after CLK falls in
the convert bench (its 75 ns low phase less the timing margin), and power and the
model's figure of merit are those of the CI run named.

.. list-table::
   :header-rows: 1

   * - Change
     - CI run
     - Bit period, tt (ns)
     - DONE, tt (ns)
     - Power, tt (uW)
     - Model FoM, tt (fJ a step)
   * - Specification built: 36/0.48 um input pair, 0.95 um trim units
     - 5a7cdcb
     - 4.04
     - 38.8
     - 412
     - 45.7
   * - Input pair 32/0.48 um, 0.93 um trim units with the half-step search shift,
       model's DAC bench and converter run mended
     - 16683df
     - 4.04
     - 39.1
     - 409
     - 44.9

Not characterised yet
---------------------

- SNDR on transistors: the specification's SNDR is the model's, with noise estimated
  from .noise; no transistor run of a sine has been made.
- Power by block at ff_hot: its run did not finish (Verification outside CI, Power by
  block). The start-up search's own power, which needs its gates as transistors.
- Trim drift with temperature at the slow and fast corners and over supply: only tt
  at 1.8 V was run (Trim, above).
- Bit period by stage and charge by net at ff_hot: only tt and ss_cold were run.
- The first bit's longer comparator window, which the model does not distinguish from
  the others.
- The convert bench's sensitivity to its time step. Its deck steps up to 1 ns (KLU,
  ``xtrtol=2``), and a threshold deck run with those settings moved the comparator's
  mid-code threshold from 0.45 to 0.79 mV at tt (and to -1.37 mV with steps up to
  200 ps), so its codes near a decision edge can carry an error of that size. The model
  bench's converter run steps at most 50 ps for that reason; the convert bench has not
  been rerun with a smaller step (design failures, Model threshold above the
  converter's).
