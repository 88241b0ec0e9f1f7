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

Model bench on the schematic core
---------------------------------

Before the model bench was given the converter's leaf blocks, it ran once at each
sign-off corner inside the CI run of commit 8a400ea, whose configuration listed the
converter as a cell for it. The sign-off gives such a command the schematic of its
cell, so the comparator, trim bank and clock node were schematics in that run, not
the drawn core, and the same listing took the drawn core away from the deck benches.
The model bench now runs in every sign-off on the drawn core, and the datasheet gives
its figures. The run on the schematic core is kept here for comparison.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, schematic core)
     - tt
     - ss_cold
     - ff_hot
   * - Model against transistors, 32 levels (LSB, at most 1)
     - 1
     - **2**
     - 1
   * - Model SNDR, 4,096 samples at 4.98 MHz, 2 Vpp (dB, at least 54)
     - 61.3
     - 61.3
     - 61.2
   * - Model SFDR (dB)
     - 82.9
     - 82.6
     - 82.8
   * - Model ENOB (bits)
     - 9.90
     - 9.89
     - 9.88
   * - Walden figure of merit (fJ a step)
     - 30.4
     - 24.5
     - 41.0
   * - Model integral code error at the 32 levels (LSB)
     - 0.49
     - 0.46
     - 0.47
   * - Sampling gain with the tracking units' return
     - 0.9395
     - 0.9391
     - 0.9400
   * - Step of C8 at the top plates (V)
     - 0.4845
     - 0.4874
     - 0.4805
   * - Comparator noise, .noise over its output pole (uV rms)
     - 66.7
     - 59.9
     - 72.4
   * - kT/C noise of the sample, differential (uV rms)
     - 51.2
     - 40.4
     - 62.8
   * - Sampling distortion hd3 (1/V2)
     - 5.1e-5
     - 1.4e-4
     - 2.1e-5
   * - Trim threshold at codes 0 and 63 (mV)
     - -18.7, 18.7
     - -13.0, 12.9
     - -22.4, 22.4
   * - First decision after CLK falls (ns)
     - 1.29
     - 1.93
     - 0.99
   * - Longest bit period (ns)
     - 2.39
     - 3.70
     - 1.91
   * - Converter power with CALEN low (uW)
     - 289
     - 232
     - 387

The comparator's noise in that run was .noise over the first stage's output pole. The
transistor converter with CALEN low reached 1.72 LSB of integral code error at
ss_cold on the schematic core, with bit periods well below the drawn core's 3.5 to
4.5 ns, and that set the 2 LSB of agreement there.

The planted C7 half-short (one unit too few in a half of C7) was run once through
the DAC block run at tt on the same netlist, with the other parameters of the tt run
above: the model then gives 52.4 dB SNDR (61.3 dB without it), 56.8 dB SFDR and
1.69 LSB of integral code error. The DAC step row catches the same slip at every
corner (1.01 LSB against at most 0.5).

Search with settling steps
--------------------------

The mended search (six bits of seven votes, then two settling steps of nine) was run
in the search's bench on 300 seed sets of the noise case at the weakest trim step
besides the committed one, on a scratch copy of the bench. 6 of the 6,000 searches
ended two codes from the ideal, against 48 of 6,000 with seven votes a bit and no
settling steps, close to the 0.45% and 3% a search worked out from the vote
statistics. Moving the settling majority to 4 or 6 of 9 on scratch copies made both
majority cases of the bench fail, so the bench covers the settling steps. The
calibrate bench then ran once at tt, ss_cold and ff_hot with the nominal devices: 67
cycles, 60 decisions for 60 votes, trim code 32, 31 and 32.

Calibrate bench in one transient
--------------------------------

The calibrate bench's offset bisection moved into the trim's own transient. Before
the change, a run at tt took 348 s of one thread: 229 s for the trim transient of 49
cycles, 76 s for the 14 short transients and 43 s to load the deck and expand it
again after each reset. After it, 300 s. Old and new benches were run on the same
netlists with the 42-vote search:

.. list-table::
   :header-rows: 1

   * - Run
     - Trim figures (cycles, decisions, periods, code)
     - residual_mv, old and new
     - untrimmed_mv, old and new
   * - tt
     - 49, 42, 42, 32 in both
     - 0.094, -0.031
     - 0.125, -0.125
   * - ss_cold
     - 49, 42, 42, 32 in both
     - -0.031, -0.031
     - -0.125, -0.125
   * - ff_hot
     - 49, 42, 42, 32 in both
     - 0.094, -0.031
     - 0.125, -0.125
   * - tt, sample 1
     - 49, 42, 42, 30 in both
     - -0.031, -0.094
     - 0.375, 0.375
   * - tt, sample 2
     - 49, 42, 42, 27 in both
     - -0.219, -0.281
     - 1.625, 1.625
   * - tt, sample 3
     - 49, 42, 42, 29 in both
     - -0.156, -0.219
     - 0.875, 0.625

The offsets move by one or two steps of their resolution (0.0625 and 0.25 mV) where
they move. In a bisection at code 32 the first decision at 0 mV after an operating
point gave 0, and every later clocked decision at 0 mV gave 1, also right after
decisions of the other sign, so the old bench read the comparator coming out of a DC
operating point. A 1 ns instead of 5 ns step cap gave the same figures. No mismatch
samples were compared at ss_cold or ff_hot.

Step cap of the sampling distortion deck
----------------------------------------

At tt on the drawn core's netlist the sampling distortion deck gave hd3 of
5.27e-5 per V2 with a 50 ps step cap (11 minutes of one thread beside other runs),
5.37e-5 with 200 ps (3.5 minutes) and 5.59e-5 with 1 ns (1.7 minutes). The held
samples moved by at most 16 uV. The deck now runs with 200 ps. A third harmonic of
this size lies near -98 dBc at full scale and does not move the SNDR.

Comparator noise window
-----------------------

The window deck gives two windows at each corner. From CKC rising to the first-stage
common mode falling through the switching point of its inverters (the first bit,
from a full precharge) it is 0.77, 0.94 and 0.68 ns at tt, ss_cold and ff_hot. From
0.85 VDD, where the ready detector releases every later bit, it is 0.39, 0.48 and
0.35 ns. The noise over the long window is 150, 122 and 174 uV, and over the short
one 201, 160 and 233 uV (analog block run alone on the sign-off's netlists; the
output-pole figure was 60, 55 and 65 uV). The model takes the short window, which
is the worse case and the one of the late bits that resolve the smallest residues.
With the three figures at tt the model gave 61.40, 61.13 and 60.89 dB of SNDR. The
short window ignores the tail's turn-on and the precharge that goes on through the
clock buffer's delay, so it errs toward more noise.


CI cost
-------

The CI run of commit 5a7cdcb on this machine's 8 cores took 291 thread-minutes
(README, Use). To judge a machine with fewer cores, the calibrate bench was run once
more at tt on the same clone with nothing else running (`signoff sim
signoff/khuta.toml calibrate --corner tt --samples 0`): its deck took 157 s, against
207 s for the same run inside the CI run, so a thread here runs about 1.3 times faster
when the machine is quiet. On 2 cores of this machine's speed the 291 thread-minutes
of both sign-offs would take about 110 minutes at the quiet speed and about 146 at the
loaded one, so CI would sit near or beyond its 120 minutes there; on a slower 2-core
machine it would not fit. This was estimated, not run on 2 cores. A second CI run on
the same machine (commit 1347d78, same figures) took 381 thread-minutes, 31% more,
which would put 2 cores at about 145 to 190 minutes; a third (commit 1fc9fdd, same
figures) took 254.

Trim drift with temperature
---------------------------

`make trim-drift` on a clone of commit 5a7cdcb (the trim bench unchanged since),
with nothing else of weight running: 33 trim bench runs at tt, 1.8 V, at -40, 27 and
85 C, nominal and ten fixed mismatch seeds, 10 minutes of wall time and 70
thread-minutes. ``khuta.trim_drift`` printed, with the residual offset in mV at the
code held from 27 C:

.. code-block:: text

   sample      code  res -40C  res +27C  res +85C  (mV at the held code)
   nominal       30    -0.184    -0.202    -0.221
   sample 1      32    +0.287    -0.157    -0.568
   sample 2      32    +0.082    +0.172    +0.220
   sample 3      30    +0.136    +0.125    +0.121
   sample 4      31    +0.116    -0.060    -0.238
   sample 5      32    -0.227    +0.149    +0.446
   sample 6      27    +0.346    -0.091    -0.410
   sample 7      33    -0.367    -0.017    +0.249
   sample 8      30    -0.160    +0.026    +0.181
   sample 9      28    +0.100    -0.001    -0.002
   sample 10     35    +0.032    +0.207    +0.218
   drift_-40C_mv: from -0.376 to +0.443, -6.62 to +5.61 uV/K
   drift_+85C_mv: from -0.411 to +0.297, -7.09 to +5.12 uV/K
   largest_trim_step_-40C_mv = 0.458
   largest_trim_step_+27C_mv = 0.527
   largest_trim_step_+85C_mv = 0.586

The code is the one nearest zero at 27 C, an ideal end of the search; the search on
transistors may end one code off it (residual_offset reads within one trim step). One
code off moves the drift by that step's own change with temperature, about 0.07 mV
here (largest steps of 0.46 and 0.59 mV at -40 and 85 C against 0.53 mV at 27 C).

Power by block
--------------

`make power-blocks` ran on the convert decks of the CI run of commit 5a7cdcb, three at
once with nothing else of weight running. At tt and ss_cold the supply totals equal the
convert bench's (411.85 against 411.83 uW, 329.63 against 329.62 uW), and the groups
add up to them exactly (datasheet, Performance). The runs took far longer than the
same decks without the 0 V sources: ss_cold 31 minutes and tt 53, against
23.5 and 20 minutes in the CI run under full load. The ff_hot run (18 minutes in the CI
run) was stopped unfinished after 93 minutes of one thread. The sources change only the
solver's path, not the circuit, and the cause of the slow steps was not looked into,
so power by block at ff_hot is not characterised.
