Verification outside CI
=======================

These runs are too long for CI or sit outside the three sign-off corners. They use
the drawn core extracted, as the sign-off does, and are recorded here with their
misses. Each section names the commit it ran on.

Crossings
---------

``make crossings`` ran each block's shortest bench at the crossings that the
specification's supply, temperature and passive ranges allow (the comparator, trim,
settle and calibrate benches, and the core sign-off's bench), on commit 5115ba0. The
bootstrap bench was run at the same corners by ``signoff sim`` directly on that
commit, and is now in the target. The settle bench was run again on commit 426c4c3,
after the input-tracking units of C8 went from 26 to 32, and its figures below are
from that run. The other benches hold no part that this change touched. The
bootstrap bench was run again at the crossings on commit 001737e, after it took its
track control from the timing block and its figures from every device of the
simulated netlist; its rows below are from that run. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62
     - 85
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - typical
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - typical
   * - ss_cap_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_cap_high
     - ff
     - 1.98
     - 85
     - high

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_cap_low
     - ff_cap_high
   * - Decision at 1 mV, comparator bench (ns, at most 3)
     - 1.75
     - 1.18
     - 0.96
     - 1.73
     - 1.03
   * - Decision at 1 mV, core bench (ns, at most 3)
     - 1.82
     - 1.25
     - 1.02
     - 1.82
     - 1.09
   * - Memory case (decides correctly)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Trim half range (mV, at least 9)
     - 13.5
     - 15.1
     - 14.0
     - 9.48
     - 17.1
   * - Largest trim step (mV, at most 0.7)
     - 0.49
     - 0.56
     - 0.50
     - 0.34
     - 0.63
   * - DAC residue (LSB, at most 0.25)
     - 0.081
     - 0.092
     - 0.179
     - 0.077
     - 0.119
   * - VREF error (LSB, at most 0.25)
     - 0.037
     - 0.061
     - 0.064
     - 0.026
     - 0.078
   * - Tracking error and clock counts
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Trim cycles (at most 80) and votes (42)
     - 49, 42
     - 49, 42
     - 49, 42
     - 49, 42
     - 49, 42
   * - Offset after trim (mV, within 1)
     - 0.03
     - -0.03
     - 0.03
     - -0.03
     - 0.03
   * - Sampling switch gate to drain (V, at most 1.98)
     - 1.37
     - 1.38
     - 1.70
     - 1.37
     - 1.72
   * - Gate-sense drain to source (V, at most 1.98)
     - 1.10
     - 1.11
     - 1.07
     - 1.08
     - 1.09
   * - Every device of the switches and START inverters (V, at most 1.98)
     - 1.75
     - 1.75
     - **2.14**
     - 1.76
     - **2.10**

Every row is met at every crossing except the bootstrap stress row at the two 1.98 V
crossings, which misses as it does at ff_hot, on the START inverters. It is in the
pending list, out of reach after three attempts (Design failures, Sampling switch
stress, third attempt). The comparator and trim benches hold no resistor or MIM capacitor, so
ss_cap_low and ff_cap_high give the ss_cold and ff_hot figures there. The comparator
bench prints no first-stage reset time (99) at the slow crossings, because its 0.6 ns
low phase ends before the first stage has recovered (0.59 ns at ss_cold). That
figure is not a row.

An earlier run of the crossings, on a tree between commits 7c0f88a and 8c4e708,
missed the trim at ff_hot_low (85 cycles, CALDONE never rose) and read a core decision
of 99 ns at ff_cold_high. The second was a bench error, mended in the core bench.
The first did not repeat in four runs of the same bench and corner on commits 73d2a41
and b3adcaf, and it is one of the two runs described in the design failures under the calibration
that did not start.

Mismatch
--------

``make mismatch`` ran the whole converter at tt with the sign-off's mismatch drawn in
every device (DAC capacitors and comparator included) for seeds 1 to 3, on commit
8c49253, beside the run without mismatch. The converter's netlists there are those of
commit 426c4c3, with 32 input-tracking units in C8.

.. list-table::
   :header-rows: 1

   * - Run
     - Integral code error (LSB)
     - Gain error (%)
     - Offset (LSB)
     - Trim code
     - Timing margin (ns)
   * - no mismatch
     - 0.56
     - -2.53
     - -0.03
     - 32
     - 36.03
   * - seed 1
     - 0.70
     - -2.54
     - 0.25
     - 33
     - 35.90
   * - seed 2
     - 0.59
     - -2.51
     - 0.13
     - 28
     - 35.64
   * - seed 3
     - 0.57
     - -2.53
     - 0.06
     - 29
     - 36.32

All 32 levels convert in every seed, and no code moves by more than one from the run
without mismatch (9, 5 and 3 of the 32 codes move by one). The gain error moved
from about -1.3% (26 tracking units, commit 5115ba0) to -2.5%, and its cause was not
analysed. The kit's MIM mismatch coefficient (4.7e-3 um) amounts to about 0.05 LSB on the
largest capacitor, so the spread comes from the code edges that the trimmed
comparator offset moves. Three seeds say little about the spread of the integral
error. The seeds are fixed, so the runs repeat.

Solver settings of the convert bench
------------------------------------

On commit 7c0f88a the whole converter was run at every corner with the default
sparse solver and again with ``.options klu`` and ``set xtrtol=2``, from the decks that the sign-off
wrote for commit 7c0f88a. The second set was run by ngspice directly from copies of
those decks, with the two lines added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes moved
     - Largest move (LSB)
     - Integral code error, default / KLU (LSB)
     - Timing margin, default / KLU (ns)
     - Trim code, default / KLU
   * - tt
     - 3 of 32
     - 1
     - 0.602 / 0.611
     - 35.86 / 35.89
     - 33 / 34
   * - ss_cold
     - 0 of 32
     - 0
     - 0.581 / 0.581
     - 15.96 / 16.06
     - 35 / 35
   * - ff_hot
     - 0 of 32
     - 0
     - 0.727 / 0.727
     - 44.49 / 44.36
     - 34 / 34

Every corner agrees within 1 LSB, so the convert deck now carries both settings.
As before, the only moves follow a trim code that sits on a code boundary. The two
sets ran side by side with other simulations at different priorities, so their run
times (50 to 60 minutes each) do not measure the speed-up.
