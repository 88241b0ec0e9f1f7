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

- Track (CLK high): both switches are on and 26 units of each C8 track their own
  input. The bit cells are cleared and the clock node is held high.
- Sample: CLK falls, the switch gates fall and the tracking units return to VREF.
  START follows once both sensed gates are below about 0.6 V.
- Convert: the MSB is decided on the sample. Each captured bit moves its capacitor,
  and the rising bottom plate of that capacitor opens the path that clocks the
  next decision. Bit 0 raises DONE.
- Trim: after reset release the search waits 4 cycles, asserts CAL, shorts the
  comparator inputs to VCM and takes seven decisions for each of the six trim bits
  from MSB to LSB, one decision per CLK period. CALDONE rises after about 48
  cycles. With CALEN low the code stays at 32 and CALDONE rises one cycle after
  reset release.

Performance
-----------

Figures from the sign-off run of commit f8cc294, all on the schematic with
estimated wire loads (nothing extracted yet). Where one corner is named it is the
worst of tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Parameter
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
     - 0.47
     - 6.68
     - 0.71
     - 1.5 (tt), 2 (every corner)
   * - Gain error (%)
     - -2.68
     - -3.03
     - -2.09
     -
   * - Offset (LSB)
     - 0.00
     - -0.25
     - -0.03
     -
   * - Reach, input mapped to code 0 or 1023 (V)
     - 1.027
     - 1.030
     - 1.020
     - at least 1.01
   * - Timing margin, DONE to next track (ns)
     - 50.8
     - 39.2
     - 55.8
     - at least 10
   * - Power at 10 MS/s, VDD and VREF (uW)
     - 227
     - 186
     - 305
     - 500 (tt)
   * - Comparator decision at 1 mV (ns)
     - 0.87
     - 1.20
     - 0.73
     - 3
   * - Residual offset after trim, 10 samples (mV)
     - -0.53 to -0.09
     - within +/-0.6
     - within +/-0.6
     - +/-1
   * - Untrimmed offset sigma, 10 samples (mV)
     - 2.90
     - 2.98
     - 2.99
     - 3 (budget)
   * - Trim half range (mV)
     - 14.6
     - 9.5
     - 17.3
     - at least 9
   * - Largest trim step (mV)
     - 0.52
     - 0.34
     - 0.62
     - at most 0.7
   * - Cycles from reset release to CALDONE
     - 49
     - 49
     - 49
     - 80
   * - VREF droop during conversion (mV)
     - 26
     - 20
     - 30
     -
   * - Sampling switch gate to drain, largest (V)
     - 1.89
     - 1.76
     - 2.19
     - 1.98 (plan)

At 20 MS/s (12.5 ns track) all 32 levels convert at tt.

Not characterised yet
---------------------

- Area: the core is not drawn yet.
- SNDR: the real-number model is not built yet.
- Trim drift with temperature: the trim is set at one temperature and its
  strength scales with the input pair's overdrive; the drift has not been run.
