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

PERFORMANCE_TABLE

Not characterised yet
---------------------

- Area: the core is not drawn yet.
- SNDR: the real-number model is not built yet.
- Trim drift with temperature: the trim is set at one temperature and its
  strength scales with the input pair's overdrive; the drift has not been run.
