wrdata layout of the convert testbench outputs
* CLK at 10 MHz with a 25 ns high phase, DONE 40 ns after each falling edge,
* and D[9:0] as a binary counter, so the conversion at falling edge n reads code n.
vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 24.9n 100n)
vcaldone caldone 0 pwl(0 0 10n 0 10.1n 1.8)
vdone done 0 pulse(0 1.8 70n 0.1n 0.1n 35.9n 100n)
vd0 d0 0 pulse(0 1.8 50n 0.1n 0.1n 99.9n 200n)
vd1 d1 0 pulse(0 1.8 150n 0.1n 0.1n 199.9n 400n)
vd2 d2 0 pulse(0 1.8 350n 0.1n 0.1n 399.9n 800n)
vd3 d3 0 pulse(0 1.8 750n 0.1n 0.1n 799.9n 1600n)
vd4 d4 0 pulse(0 1.8 1550n 0.1n 0.1n 1599.9n 3200n)
vd5 d5 0 pulse(0 1.8 3150n 0.1n 0.1n 3199.9n 6400n)
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0

.control
set num_threads=1
tran 10n 420n
set wr_singlescale
set wr_vecnames
wrdata ngspice_format.dat v(clk) v(caldone) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
