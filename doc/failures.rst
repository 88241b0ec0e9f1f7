Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix
that went in.

Bit cells took more than one decision
-------------------------------------

Bit 9 captured the QN decision meant for bit 8, so both halves of C8 moved and the
search ran away (code 1022 for a 0.3 V input). The decision latches were set by
their arming flag and a comparator output, and the arming flag stays set for the
rest of the conversion. Each decision latch is now blocked by the other one (an
AOI31 with the opposite latch's inverse as third input), so a bit takes exactly one
decision.

DAC steps 15 to 27 percent too large
------------------------------------

The residue moved by 551 mV for C8 and 308 mV for C7 instead of about 490 and 245 mV.
Only the switching device of each driver had been sized, and the held bottom plates
sat on minimum devices. Every top-plate step couples almost fully onto the held
plates, which then recovered with a 1.5 ns time constant. The holding device of each
half is now sized per unit as well (0.25 um LVT PMOS or 0.05 um NMOS).

Standard PMOS pull-up on VREF too weak
--------------------------------------

With 1.0 V of gate drive a standard PMOS measured 8.5 kohm um at ss_cold (1.6 kohm
um at tt), which would need about 1 mm of width for C8. The pull-ups are LVT PMOS
(L = 0.35 um, 1.2 kohm um at ss_cold).

MSB decided on the raw sample
-----------------------------

The first comparison came before the input-tracking units had returned to VREF, so
the MSB saw the unattenuated input. START is now taken from the sampled condition
and the tracking switch control together, so the comparator is clocked only once the
tracking drivers have taken over.

Gate length parameter named ln
------------------------------

ngspice reads ``ln`` inside a brace expression as the natural logarithm, and the
gate library did not load. The length parameters are named ``lenp`` and ``lenn``.

Tracking driver missing from the simulated netlist
--------------------------------------------------

The sign-off takes each listed cell and what it instantiates from its file, so a
second subcircuit in a block file that no listed cell uses is dropped. The tracking
driver is listed as a cell of its own.

Decisions biased toward the last one inside the loop
----------------------------------------------------

On its own the comparator passed the memory case (0.11 mV of memory), but in the
converter the LSB decisions went the way of the previous decision for inputs up to
6 mV. Two causes were found. The NOR gates of the clock node took QP at the top of
their PMOS stacks and QN below it, so the comparator outputs saw unequal Miller
loads, and swapping the inputs flipped the wrong decisions. Those gates and the
ready NAND now have mirrored stacks. The remaining bias came from a PMOS that
equalized the latch outputs in reset, and that device was taken out. With both
changes every decision of a typical conversion follows the sign of the top-plate
difference down to 0.8 mV.

Control block lines read as redirections
----------------------------------------

In an ngspice control block ``>`` in a ``let`` line is an output redirection, so
comparisons silently wrote files and left their vectors undefined. The benches use
``gt``, ``lt`` and ``le``.

Bench constant shadowed a node
------------------------------

A control vector named ``vref`` replaced the node vector of the same name, and the
VREF droop read 1 V. Control vectors that hold bench constants have names of their
own.

Bisection state lost between runs
---------------------------------

Every ``tran`` after ``reset`` starts a new plot, and vectors made with ``let`` in
the old plot are no longer found. The calibrate bench keeps its bisection bounds in
control variables (``set``), which live outside the plots.

Comparator bench runs voided by a missed decision
-------------------------------------------------

A comparator that never decides leaves its timing measures empty, and the sign-off
then voids the whole run instead of printing the miss. The bench sets defaults for
those measures and they are listed as expected failures, so a broken comparator
prints a decision time of 99 ns and a failed memory case.

Trim far too strong
-------------------

With a strong tail the input pair sat in strong inversion, and the trim gave 37 mV
of half range with 1.6 mV steps at tt. A 1.3 um tail, a 15/0.4 um pair and a
3 um x 1 um PMOS gate load on AP and AN brought the half range to 9.5 mV at ss_cold
and 17.3 mV at ff_hot, with steps of at most 0.62 mV.

Trim step error at the 15-to-16 code
------------------------------------

The 16-unit bit weighed 1.3 units more than the 15 below it, because a fixed-size
pull-up let its control line bounce. Every device of each bit's gate now scales
with the bit weight.

Comparator memory at ss_cold
----------------------------

After a 100 mV decision, -1 mV still decided QP at ss_cold, because the latch
pull-down stayed on while BP was high and LP was still low at the next rising CKC.
A clocked NMOS foot under the latch inputs fixed it.

Calibration switch too resistive at ss_cold
-------------------------------------------

A transmission gate within the 5 fF off-state budget reaches only 3.8 to 6.9 kohm
between the plates at ss_cold, against the 1 kohm aimed for. The plates still
settle within a few percent of the 100 ns period (a differential time constant of
about 10 ns), and the tracking units stay at VREF during the trim, so the switch
was kept and the miss is recorded here.

Integral code error at ss_cold, first attempt
---------------------------------------------

The first sign-off run converted all 32 levels at every corner, but at ss_cold the
integral code error reached 6.7 LSB against the 2 LSB row (0.47 LSB at tt and
0.71 LSB at ff_hot). The codes jump by 27 to 40 instead of about 31 at the MSB and
C7 transitions, so the large capacitors have not settled when the next decision is
clocked. The bit path opens once the rising ground half turns on its NMOS detector,
near 0.6 V of the 1.0 V step, and the LVT pull-ups are slowest at ss_cold. The row
stayed pending after this first attempt.

The second attempt started from a short settle bench, which showed the DAC residue
at every comparator edge after a step within 0.24 LSB at all three corners with the
first detector, so the large capacitors were not the cause. The tracking units were
(see the next entry). With their switch mended, the convert bench at ss_cold on the
schematic of commit 09c9ef0 gave 0.56 LSB, 32 levels and a timing margin of 40.6 ns,
and the row was met there.

Tracking units left behind at ss_cold
-------------------------------------

The settle bench showed the sampled difference off by up to 9 mV at ss_cold for an
input of 0.5 mV, with the sign of the previous conversion, and the MSB decided the
wrong way for inputs beside 0 V. The bottom plates of the 26 input-tracking units
did not follow the input during track. Their transmission gate was built from
regular devices, and at 1.62 V and -40 C neither device clears its threshold with
the body effect near mid-rail, so the gate measured 480 kohm at 0.9 V against
0.75 kohm at 0.4 V. The plates stalled 60 to 100 mV from the input, and their charge
error depended on where the last conversion had left them. This is also the most
likely cause of the 6.7 LSB integral code error of the first sign-off run at
ss_cold, since the error follows the level sequence. The gate is now a low-threshold
pair (4 um NMOS, 8 um x 0.35 um PMOS), at most 6.3 kohm over the input range at
ss_cold, and the tracking error at the MSB edge fell to 0.003 LSB for inputs beside
0 V. The regular-threshold gate is kept as a planted fault, caught by the DAC
residue row.

DAC residue read after the comparator had started
-------------------------------------------------

The first residue figure was read where CKC crosses half the supply. By then the
tail conducts and the input pair's kickback has moved the top plates, and the held
bottom plates follow them, so the figure read 0.6 LSB at every corner while the
plates had settled. The residue is now read where CKC passes 10% of VDD, before the
tail turns on.

Drawn core twice as slow as its schematic
-----------------------------------------

With the first drawn comparator, trim bank and clock node in the converter, the bit
period at ss_cold grew from about 3.5 ns to 7.5 to 8.5 ns and the last conversions no
longer finished before the next track phase. The drawn wiring adds 18 fF on AP and
AN, 17 fF on the latch nodes, 34 fF on CKC and 22 fF on CKN, against estimates of 1 to
5 fF. The decision at 1 mV took 2.4 ns at ss_cold against 1.2 ns on the schematic,
and each of the eight gate stages of the clock node and recharge pulse took about
twice as long. The clock buffer's first two stages went from 0.84/0.42 and 2.52/1.26
um to 2/1 and 5.04/2.52 um, the recharge pulse latch and its NOR3 pull-downs were
widened, the comparator tail went from 1.1 to 2.2 um and its first-stage precharge
from 3 to 4 um. The bit period at ss_cold is now 5.5 to 6.5 ns and the timing margin
in the settle bench 13.5 to 14.6 ns. The wiring itself was not reduced, since the
layout routes every net on metal2 tracks over device rows.

Trim range lost to the drawn wiring
-----------------------------------

The extra AP and AN capacitance, with the faster tail, cut the trim half range at
ss_cold to 6.5 mV against the 9 mV row. The trim unit went from 0.42 to 0.6 um, with
each bit's gate scaled alike, which gives 9.19 mV at ss_cold and a largest step of
0.63 mV at ff_hot against the 0.7 mV row. Both rows now hold with little margin,
because the ratio of trim strength between ff_hot and ss_cold is about 1.9.

Bit cells armed by a slow decision
----------------------------------

On the drawn core a 1 mV residue at ss_cold took 4 ns to resolve, with QP and QN both
near mid-rail for nanoseconds, and two bit cells captured the same decision. Each bit
armed on the previous capture and QNOR high, and QNOR, the NOR of QP and QN, still
read high while the previous bit was already capturing. An intermediate scheme that
first waited for QNOR to fall failed the same way, because a slow QNOR reads as both
levels at once. A bit now arms only with CKC low and QNOR high after the previous
capture. CKC is a buffered clock with sharp edges, and it stays high until the
recharge pulse that the decision itself starts, so the decision that set the previous
bit can no longer reach the next one.

Comparator benches too short for the drawn comparator
-----------------------------------------------------

The comparator and trim benches held CKC high for 2.4 ns, which cannot show a
decision near the 3 ns limit, and the drawn comparator at ss_cold ran out of that
window, so the offset bisections read unfinished decisions. Both benches now hold
CKC high for 3.4 ns and drive it like the clock node's own buffer. The memory case
had 0.6 ns of reset between its two decisions, less than the shortest reset that the
loop itself gives (1.4 ns at ff_hot on the drawn core, because the recharge pulse
waits for both first-stage outputs), and it now has 0.9 ns.

Comparator clocked at the start of track
----------------------------------------

At the start of track the bit cells clear while their capacitors' ground halves are
still high, so for a moment a bit path and the clear pull-up act on CKN together and
CKC shows a runt pulse of 30 to 170 ps. The bit cells are held in clear and take no
decision from it, so it costs only a little charge. It was seen in the settle bench
and is not mended.

Offset sigma of the drawn comparator
------------------------------------

The comparator bench gives an offset sigma of 3.23 mV at tt over ten samples on the
drawn core, against 1.86 mV on the schematic and the 3 mV budget, and the calibrate
bench gives 2.6 to 3.1 mV before the trim with a mean of -1.1 to -1.4 mV. The input
pair had been made 1.44 times larger to cut the sigma (the second attempt at the
offset-before-trim row, after the sizing of the first cut), but the pair is not the
largest contributor. The tail was doubled afterwards for speed against the drawn
wiring, which raises the pair's overdrive and lowers the first stage's gain, so the
inverters and the latch count for more. The mean comes from the drawn wiring, which is
matched to 0.14 fF between the mirror nets of the comparator but not in the trim
bank. Both rows stayed pending after this attempt.

The next attempt started from a breakdown. Each device group's threshold was shifted
by 10 mV with a source in series with its gates and the offset bisected, and the
sensitivities were weighted with the PDK's threshold sigma of each device. On the
drawn core the pair gave 2.05 mV, the inverter PMOS 0.9 to 1.2 mV, the inverter NMOS up
to 1.4 mV (ff_hot) and the latch about 0.4 mV per group, 2.4 to 2.7 mV in all. So the
pair was still the largest term, and the 1.44 times larger pair had not shown in the
figure because a sigma over ten samples scatters by about 25 percent. The pair went to
36/0.48 (eight fingers of 4.5 um a side) and the inverters to 2/0.15 and 4/0.15, which
gives 1.5 to 1.7 mV expected and 0.94 mV over the ten samples at tt.

The mean came from the clock node, not the trim bank. The ready detector's AHIB
track ran beside AN (2.4 fF against 0.2 fF on AP), and AHIB rises while the first stage
integrates, so the loop benches read about 1.3 mV below the comparator bench (0.75 mV
per fF on AN). The clock node's tracks were reordered so that AP and AN have equal
neighbours that stay still during the integration, and the core bench offset is now
within 0.01 mV at every corner.

.. include:: failures/switch_stress_1.rst

.. include:: failures/switch_stress_2.rst

.. include:: failures/switch_stress_3.rst

Core bench read a decision from the first period
------------------------------------------------

At the crossing ff_cold_high the core bench printed a decision time of 99 ns, its
mark for a missed decision, although the comparator decided in 1.09 ns. The bench
took the second rising edge of QP or QN as the decision of the second clock period,
but the first period starts from the operating point and decided the other way
there, so the count of edges was off by one. The bench now takes the first edge of
QP or QN after the second CKC edge.

Wider input pair shrank the trim range
--------------------------------------

Doubling the input pair cut the trim half range at ss_cold from 9.2 to 6.7 mV, because
of the pair's higher gm/ID and drain capacitance. Trim units of 0.95 um instead of 0.6
um bring it back to 9.5 mV, with the largest step at ff_hot at 0.63 mV. The strength
ratio between ff_hot and ss_cold (17.1 over 9.5 mV) leaves a window of about ten
percent for the unit size between the range and the step rows.

Calibration that did not start in one run
-----------------------------------------

Two calibrate runs out of about 150 did not complete the search. In one (tt, old
comparator) CAL never rose, and in the other (crossing ff_hot_low, on an earlier
tree) CAL fell after 42 votes but CALDONE never rose. The analog waveforms of the
first run match a passing run exactly up to the clock edge at which the search logic
should raise CAL, so the difference lies in the co-simulated logic. Its deck, rerun
in place and in another folder, passed both times (49 cycles), and four more runs of
the same bench and corner passed, so the failure did not repeat and its cause was not
found. The ngspice co-simulation model states that it cannot abandon a time step once
the logic has run, which is one possible source, but this was not confirmed. It did not
recur in the 66 calibrate runs of the two CI runs of commits 5a7cdcb and 1347d78. Since
no run fails under it, it is no longer in the list of pending items; its cause is
still not found.

Reach lost to the wider comparator pair
---------------------------------------

After the comparator's input pair was doubled, the sign-off run of commit 5115ba0
read a reach of 1.003 V at ff_hot against the 1.01 V that keeps a 2 Vpp sine from
clipping (1.013 V at tt and 1.020 V at ss_cold). The pair's gate capacitance on the top
plates raised the converter's gain. The reach had no row then, and it has one now.
More input-tracking units in C8 lower the gain by about 0.2 percent each, so 32 units
instead of 26 were taken from its VREF half, with the tracking driver scaled alike.
A trial with 30 units gave 1.021 V at tt.

Calibrate bench ran past CALDONE at the low supply
--------------------------------------------------

The calibrate bench stopped its trim run when CALDONE passed 1.75 V, which a 1.62 V
supply never reaches, so at ss_cold and at the low-supply crossings every run went on
to the full 8.5 us and took nearly twice as long. The measurement was not affected,
since the post script reads CALDONE at half the supply. The stop threshold is now
1.3 V, below the lowest supply.

Search two codes off with noise at the weakest trim step
--------------------------------------------------------

Around the model's comparator, the search bench's noise case at the weakest trim step
(0.34 mV a code, ss_cold) with 0.4 mV rms of comparator noise ended two codes from the
ideal at one of its 20 offsets (code 58 for 56 at -8.5 mV). One vote is wrong with a
probability of Q(0.85 r) at a trial r steps from the crossing, so a majority of seven
fails about 3% of the time at one step. Any of the six bits can meet its trial one
or two steps from the crossing, and a binary search cannot undo a wrong bit. More
votes for the low bits alone were worked out and left the worst case near 3%, since
the high bits still fail. The search now ends with two settling steps of nine votes
each: the code is raised by one, and each step lowers it by one unless its majority
keeps it. That brings the worst case to about 0.45% a search, the noise case passes
with the same offsets, noise and seeds (worst error one code), and the trim takes 60
votes and 67 cycles on transistors against the 80-cycle row. Over 300 other seed sets
of the same case, run once outside CI, 6 of 6,000 searches ended two codes off,
against 48 of 6,000 before.

Calibrate bench read the offset after an operating point
--------------------------------------------------------

The calibrate bench took each of its 14 offset decisions in a transient of its own,
started from a DC operating point. About 70% of its thread time was the trim
transient and only 14% these decisions, but the first decision after an operating
point also read the offset 0.06 to 0.19 mV higher at tt than every later clocked
decision at the same input. The decisions now follow the trim in the same transient,
one a clock period, with the code forced and the test voltage changed at a stop. The
comparator is then measured in continuous clocking, as the search takes its votes.
The residual offset reads one or two of its 0.0625 mV steps lower at tt and ff_hot and
is unchanged at ss_cold, and a run takes about 14% less thread time.

Converter on the schematic core misses its linearity at ss_cold
---------------------------------------------------------------

The model bench's converter run (CALEN low) is given the schematic core by the
sign-off. Without the clock node's wiring capacitance its bit periods are 2.2 to
2.4 ns at tt and 3.3 to 3.7 ns at ss_cold, against 3.5 to 4.5 ns on the drawn core.
At ss_cold it reaches 1.72 LSB of integral code error, with code 255 on the C7
carry, and the residue still owed at the MSB edge is 0.51 LSB at tt. The convert
bench on the drawn core holds 0.58 LSB there. So the DAC's settling margin depends on
the drawn clock node's load, and a faster core would lose it. This was found late and
is not mended. It also sets the model's agreement at ss_cold (2 LSB), since the
model carries static steps.

kT/C deck at a wrong operating point
------------------------------------

The boost capacitor is open at DC, so an operating point with ON high left the switch
gates near VDD, almost off at ss_cold, and the first kT/C figure read 24.6 uV. The deck
now runs a short transient to read the boosted gate level in track, then holds the
gates there through a large inductor for the operating point of the .noise run.

Verilator stopped on the model's parameter lookup
-------------------------------------------------

Verilator 5.046 stopped with an internal error when an associative array was indexed
by a formatted string inside an unrolled loop. The model reads its parameters through
a function instead, and is built with ``--no-sched-zero-delay``.

Converter listed as a cell took the drawn core away
---------------------------------------------------

To give the model bench's command the whole converter, the converter and its
sequencer were listed as cells. The sign-off then resolved every deck that
instantiates the converter to its schematic, with the comparator, trim bank and clock
node as schematics too, and the settle bench's DAC residue read 0.37 to 0.67 LSB
against 0.25 (CI run of commit 8a400ea). The listing was taken out again in commit
6138645, with the model bench, so the deck benches simulate the drawn core as before.
The model bench now lists the converter's leaf blocks instead, so the drawn ones come
extracted, and its converter deck includes the sequencer and the top level after
them, as the convert deck does. It runs in the sign-off again.

Comparator noise taken over the output pole
-------------------------------------------

The model's comparator noise was the first stage's .noise integrated over its output
pole, 55 to 65 uV, while a dynamic first stage integrates for a finite window only.
The model bench now measures that window at each corner, as the time for the
first-stage common mode to fall from 0.85 VDD (where the ready detector releases
every bit after the first) to its inverters' switching point, and weights the
input-referred spectrum by the window's sinc squared. The window from a full
precharge, which only the first bit has, is about twice as long and was not taken.
The estimate is 2.9 to 3.6 times the old figure (201, 160 and 233 uV at tt, ss_cold
and ff_hot against 60, 55 and 65 uV, CI run of commit 5a7cdcb), and the model's SNDR
at tt fell by 0.5 dB (61.40 to 60.86 dB, the first from a run of the model bench at tt
alone before the change).


Power-by-block deck run without the sign-off's start-up file
-------------------------------------------------------------

The first run of the power-by-block deck, a copy of a convert deck of the sign-off,
stopped at once: ngspice found no model bin for the 38-finger VREF decoupling
transistor. The sign-off runs ngspice with a start-up file that selects the kit's
compatibility mode (``ngbehavior=hsa``), and the copy ran without it. The script now
writes the model bench's start-up file beside the deck and runs it as the model
bench's converter run does, with the same helpers.

Power-by-block run at ff_hot did not finish
-------------------------------------------

With a 0 V source in the supply of each block group, the convert decks took 31
(ss_cold) and 53 (tt) minutes of one thread against 20 to 24 in the CI run, and the
ff_hot deck had not finished after 93 minutes (18 in the CI run), so it was stopped.
The sources add only branch equations and the totals at tt and ss_cold match the
convert bench's, so the time goes into the solver's steps; the cause was not looked
into and power by block at ff_hot is not characterised.

Smaller input pair missed the untrimmed offset target
-----------------------------------------------------

The input pair was first cut from 36/0.48 um a side to 20/0.48 um (9.6 um2), the size
that scaling the old offset by gate area alone gave for a mean plus 3 sigma of 7.5 mV
at ff_hot. On the calibrate bench (ten fixed mismatch samples, extracted core) the
untrimmed offset read 2.31 mV sigma at tt and 7.61 mV mean plus 3 sigma at ff_hot,
and 24.8 um and 28 um gave 7.72 and 8.39 mV. Two things had been left out. The kit
scales each device's threshold mismatch by factors in 1/L, 1/W and 1/(WL) on top of
the area law, which makes a 0.48 um pair in 3 to 5 um fingers about 1.2 times worse
than its area. And the stages after the pair add about 0.85 mV (tt, differential):
a 5 mV threshold shift moved the input-referred offset by 0.28 mV for the first-stage
PMOS inverter, 0.17 mV for its NMOS, 0.07 mV for the latch input and 0.04 mV for the
cross pair, against sigmas of 7.6, 11.2, 11.2 and 20 mV. The pair is now 32/0.48 um
in eight fingers of 4 um a side.

The comparator bench's ten-sample sigma also moved more with the finger width than
these factors explain: 3.57 mV in eight fingers of 2.5 um (20 um), 1.31 mV in four of
5 um (20 um) and 2.95 mV in four of 6 um (24 um), against 1.43 and 1.32 mV for single
20 and 24 um devices on the schematic. A test deck showed that every finger takes its
own draw. The cause was not found; the size is set on the calibrate bench, which
carries the row.

Model gain below the transistors'
---------------------------------

The model's code differed from the transistors' by one at 14, 15 and 19 of the 32 DC
levels (tt, ss_cold, ff_hot), always one nearer mid scale, and a fit of its codes
against the transistors' gave a slope of 0.9980 to 0.9984. The DAC bench, which gives
the model its steps and its sampling gain, sampled the input from a DC operating
point with the comparator clock low. The comparator's input pair holds part of the
sampled charge, and how much depends on its tail node, which floats in reset. At the
operating point the tail floats up until the pair is almost off. In the converter
every decision pulls the tail low, and the last decision of a conversion comes about
60 ns before the next sampling instant, so the pair holds more of the sample. The
residues at the end of each conversion in the model bench's converter run, taken
against the bench's steps, gave a sampling gain 0.11% above the bench's at tt.

With the tail that low the top-plate capacitance also depends on the difference, so
reading the held sample directly overstated the gain by 0.3% in a trial and bent the
steps off their binary shares. The DAC bench now reads the steps first, with the tail
parked high by an operating point taken on the input. It then samples +vin and -vin
after one comparator decision 60 ns before the sampling instant, with the input
applied 25 ns before it, as in the converter's track phase. C8 then moves against the
sample, and the gain is taken from the small residue left and C8's own step, so it
comes at the scale of the steps the model uses. The steps and the step error row are
unchanged.

.. list-table::
   :header-rows: 1

   * - Model bench
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - Sampling gain
     - 0.9397
     - 0.9415
     - 0.9393
     - 0.9405
   * - Slope of the model's codes against the transistors'
     - 0.9983
     - 1.0001
     - 0.9984
     - 0.9999
   * - Levels at which the codes differ (at most 4)
     - 14
     - 8
     - 15
     - 5

The figures after the change are from ``signoff sim`` runs of the model bench at each
corner. Those before are the same runs' converter codes against the model with the
old bench's gain and steps, which gives the 14 levels of the run at tt before the
change exactly. Every level left lies 0.05 to 0.30 LSB of input from the transistors'
code, and most of them read one lower, an offset of 0.1 to 0.2 LSB that the gain does
not explain. The comparator threshold deck also decides from an operating point, and
one decision 1.6 ns before the measured one lowers its mid-code threshold at tt from
0.30 to 0.22 mV. That alone leaves 7 levels at tt, so the deck was not changed. The
bootstrapped switch's own charge, which the ideal switch of the DAC bench leaves out,
lowers the sample by 0.04% at tt in a trial. The row of at most 4 differing levels
stays missed at both corners.

Model threshold above the converter's
-------------------------------------

With the gain mended and the input pair at 20/0.48 um, the model's code at tt still
differed from the transistors' at 7 of the 32 DC levels, one lower every time. We
followed the levels through the top-plate waveforms of the converter run. At the
first decision where the model and the converter part, the model's residue lies
0.01 to 0.54 mV below the mid-code threshold of the threshold deck (0.458 mV), while
the converter decided 1 with 0.13 to 0.62 mV across its top plates at all but one.
Taken over every decision within 1.2 mV of the threshold, the converter's decisions
place its threshold near 0.1 to 0.2 mV. The trim code is not involved, because the model
bench's converter run holds CALEN low and both take the levels at mid code (32).
The switch's own charge lowers the sample by 0.04%, at most 0.4 mV at full scale and
nothing near mid scale, where several of the levels lie.

The threshold deck was run again at mid code with the converter's conditions added
one at a time. Apart from the time step, none moved the threshold by more than
0.05 mV, so the deck was left as it is.

.. list-table::
   :header-rows: 1

   * - Threshold deck at mid code, tt
     - Threshold (mV)
   * - Decision from an operating point, as in the bench
     - 0.458
   * - Nine decisions before it at 4.1 ns, plates floating and stepped as by the DAC
     - 0.448 and 0.431
   * - The same with a reset phase of 1.4 ns, as in the converter
     - 0.466 and 0.425
   * - Common mode 8 mV lower
     - 0.466
   * - CKC rise of 235 ps and 446 ps
     - 0.448 and 0.442
   * - 8 fF and 15 fF on each first-stage output
     - 0.425 and 0.413
   * - Converter run's solver settings (KLU, xtrtol 2, steps up to 1 ns)
     - 0.794
   * - Steps up to 200 ps, 100 ps and 50 ps
     - -1.368, 0.454 and 0.460

Every row after the first keeps the nine decisions before the measured one, except
the common-mode row. In the second and third rows the two values are for a 1 and a 0
as the last of them, and in the rows below it is a 1. The time step is the only
setting that moves the decision, by up to 1.4 mV, so the converter run's own codes
can be off by as much. The model bench's converter run now limits the step to 50 ps,
which doubles its thread time (700 s to 1,389 s at tt) and changes the codes at
levels 3 and 25, one lower each. The convert bench of the sign-off still steps up to
1 ns.

.. list-table::
   :header-rows: 1

   * - Model bench at tt
     - Steps up to 1 ns
     - Steps up to 50 ps
   * - Levels at which the codes differ (at most 4)
     - 7
     - 6
   * - Agreement (LSB)
     - 1
     - 1
   * - SNDR of the model (dB)
     - 60.77
     - 60.77
   * - Trim code, model's sine run and converter run
     - 30 and 32
     - 30 and 32

The second column is from ``signoff sim`` of the model bench at tt. The first is the
converter run alone with 1 ns steps, against the model with the same run's block
parameters. The 6 levels left still read one lower, and the converter's threshold
stays about 0.3 mV below the deck's. The deck leaves out the sequencer's loads on the
comparator and the DAC's own top-plate network, so a threshold taken with the
comparator in the converter's surroundings is the next step. The row stays missed at
tt. At ss_cold, with 50 ps steps, the codes differ at 4 levels (one lower each), with
an agreement of 1 LSB, an SNDR of 60.94 dB and trim codes 30 and 32, so the row is
met there. No run with 1 ns steps was made at ss_cold with this input pair.

Search bench and layout fault out of step with the resized core
---------------------------------------------------------------

The first clean-clone CI run after the trim bank gained its CAL input stopped before
the sign-off: the search's own bench still called the model comparator's configure
task without the new shift argument, and Verilator refused it. The layout fault's
patch also no longer applied, since its context line held the old finger width of the
input pair. The bench now passes a zero shift and connects CAL, so it checks the
search against the highest code below zero as before, and the patch's context follows
the redrawn pair.
