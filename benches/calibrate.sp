KHUTA calibrate testbench: power-up trim, then the comparator offset before and after it
.include $ROOT/spice/khuta_sequencer.spice

* mode 0 runs the trim from reset release. mode 1 holds the search in reset, forces
* the trim code to tforce and ramps the top plates through the bench resistors, one
* decision a period, so the post step can read the offset off the ramp.
.param mode=0 tforce=32 rampspan=6m rampcycles=60
.param tper=100n
.param tramp={rampcycles*tper}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VCMS vcms 0 {vcm}
RCM vcms vcm 1k

* CLOCK AND STATIC PINS
VCK clks 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
RCK clks clk 50
VRST rsts 0 pwl(0 0 50n 0 50.2n {vdd*(1-mode)})
RRST rsts rst_n 50
VEN ens 0 {vdd}
REN ens en 50
VCALEN calens 0 {vdd}
RCALEN calens calen 50

* FULL-SCALE INPUT BEHIND THE HELD SWITCHES
VIP inps 0 {vcm+0.5}
VIN inns 0 {vcm-0.5}
RIP inps inp 100
RIN inns inn 100
XSWP inp topp trackon gp gps vdd 0 khuta_bootstrap
XSWN inn topn trackon gn gns vdd 0 khuta_bootstrap

* DAC TOP-PLATE LOAD
* One MIM plate of the whole array's size on each side, bottom on VREF, with the
* array's estimated routing.
XCTP topp vref sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XCTN topn vref sky130_fd_pr__cap_mim_m3_1 w=37 l=37
CTWP topp 0 40f
CTWN topn 0 40f

* COMPARATOR, TRIM AND CALIBRATION SWITCHES
XCMP topp topn ckc qp qn ap an vdd 0 khuta_comparator
XTRM ap an t5i t4i t3i t2i t1i t0i vdd 0 khuta_trim
XCSW topp topn vcm calsw vdd 0 khuta_calswitch

* SEQUENCER WITHOUT DAC
* The bit paths see their ground halves at rest, as in calibration.
XSEQ clk en calseq gps gns qp qn ap an
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ckc trackon trk trkb
+ phi9 phi8 phi7 phi6 phi5 phi4 phi3 phi2 phi1
+ nhi9 nhi8 nhi7 nhi6 nhi5 nhi4 nhi3 nhi2 nhi1
+ pli9 pli8 pli7 pli6 pli5 pli4 pli3 pli2
+ nli9 nli8 nli7 nli6 nli5 nli4 nli3 nli2
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 khuta_sequencer

* START-UP SEARCH
.model logic_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
.model khuta_cal_logic d_cosim simulation="$ROOT/build/rtl/khuta_cal_cosim.so" delay=200p
ALIN [clk rst_n en calen done d9] [clk_d rst_n_d en_d calen_d done_d d9_d] logic_in
ACAL [clk_d rst_n_d en_d calen_d done_d d9_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d caldone_d] khuta_cal_logic
ALOUT [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d caldone_d] [trim5 trim4 trim3 trim2 trim1 trim0 cal caldone] logic_out
CLC caldone 0 20f

* MODE SELECT
* Bench-level selection between the search and the forced code, ahead of the
* converter's own input buffers.
BCS calseq_s 0 V = {mode} > 0.5 ? {vdd} : v(cal)
BCW calsw_s 0 V = {mode} > 0.5 ? 0 : v(cal)
BT5 t5_s 0 V = {mode} > 0.5 ? {vdd*(floor(tforce/32)-2*floor(tforce/64))} : v(trim5)
BT4 t4_s 0 V = {mode} > 0.5 ? {vdd*(floor(tforce/16)-2*floor(tforce/32))} : v(trim4)
BT3 t3_s 0 V = {mode} > 0.5 ? {vdd*(floor(tforce/8)-2*floor(tforce/16))} : v(trim3)
BT2 t2_s 0 V = {mode} > 0.5 ? {vdd*(floor(tforce/4)-2*floor(tforce/8))} : v(trim2)
BT1 t1_s 0 V = {mode} > 0.5 ? {vdd*(floor(tforce/2)-2*floor(tforce/4))} : v(trim1)
BT0 t0_s 0 V = {mode} > 0.5 ? {vdd*(tforce-2*floor(tforce/2))} : v(trim0)
XBCS calseq_s calseq_x vdd 0 khuta_inv
XBCS2 calseq_x calseq vdd 0 khuta_inv wp=1.68 wn=0.84
XBCW calsw_s calsw_x vdd 0 khuta_inv
XBCW2 calsw_x calsw vdd 0 khuta_inv wp=1.68 wn=0.84
XB5 t5_s t5x vdd 0 khuta_inv
XB5B t5x t5i vdd 0 khuta_inv
XB4 t4_s t4x vdd 0 khuta_inv
XB4B t4x t4i vdd 0 khuta_inv
XB3 t3_s t3x vdd 0 khuta_inv
XB3B t3x t3i vdd 0 khuta_inv
XB2 t2_s t2x vdd 0 khuta_inv
XB2B t2x t2i vdd 0 khuta_inv
XB1 t1_s t1x vdd 0 khuta_inv
XB1B t1x t1i vdd 0 khuta_inv
XB0 t0_s t0x vdd 0 khuta_inv
XB0B t0x t0i vdd 0 khuta_inv

* OFFSET RAMP
* Open (1 Tohm) in mode 0; 1 kohm onto the top plates in mode 1.
VRP rampp 0 pwl(0 {vcm-rampspan/4} {tramp} {vcm+rampspan/4})
VRN rampn 0 pwl(0 {vcm+rampspan/4} {tramp} {vcm-rampspan/4})
RRP rampp topp {mode > 0.5 ? 1k : 1e12}
RRN rampn topn {mode > 0.5 ? 1k : 1e12}
BVD vtopd 0 V = v(topp) - v(topn)

* OUTPUT LOADS
CLD done 0 20f
CL9 d9 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(cal) v(caldone) v(done) v(d9) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vtopd)

* TRIM FROM RESET RELEASE
tran 1n 8.5u
wrdata cal.dat v(clk) v(rst_n) v(cal) v(caldone) v(done) v(d9) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
meas tran c5 find v(trim5) at=8.45u
meas tran c4 find v(trim4) at=8.45u
meas tran c3 find v(trim3) at=8.45u
meas tran c2 find v(trim2) at=8.45u
meas tran c1 find v(trim1) at=8.45u
meas tran c0 find v(trim0) at=8.45u
let half = 0.9
let code = 32*(c5 > half) + 16*(c4 > half) + 8*(c3 > half) + 4*(c2 > half) + 2*(c1 > half) + (c0 > half)

* OFFSET AT THE TRIMMED CODE
alterparam mode = 1
alterparam tforce = $&code
alterparam rampspan = 6m
alterparam rampcycles = 60
reset
tran 1n 6.1u
wrdata residual.dat v(clk) v(done) v(d9) v(vtopd)

* OFFSET AT MID CODE
alterparam tforce = 32
alterparam rampspan = 30m
alterparam rampcycles = 75
reset
tran 1n 7.6u
wrdata untrimmed.dat v(clk) v(done) v(d9) v(vtopd)
.endc
.end
