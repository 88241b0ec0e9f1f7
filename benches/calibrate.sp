KHUTA calibrate testbench: power-up trim, then the comparator offset before and after it

.param tper=100n
.csparam period = {tper}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VCMS vcms 0 {vcm}
RCM vcms vcm 1k

* CLOCK AND STATIC PINS
VCK clks 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
RCK clks clk 50
VRST release 0 pwl(0 0 50n 0 50.2n {vdd})
BRST rsts 0 V = v(sel) > 0.5 ? 0 : v(release)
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
XTRM ap an t5i t4i t3i t2i t1i t0i calsw vdd 0 khuta_trim
XCSW topp topn vcm calsw vdd 0 khuta_calswitch

* SEQUENCER SLICE
* Timing, clock node and the two leading bit cells. In calibration only bit 9
* decides and bit 8 only arms, so the other bit cells and the DAC drivers are left
* out and their paths tied off. QP and QN carry the other eight bit cells' load.
XTM clk en calseq gps gns cap9 0 clr clrb start trackon trk trkb calb done vdd 0 khuta_timing
X9 vdd qp qn qnor ckcb clr calb bp9 bn9 cap9 ncap9 phi9 nli9 nhi9 pli9 vdd 0 khuta_bitcell wa=6.4 wb=25.6
X8 cap9 qp qn qnor ckcb clr vdd bp8 bn8 cap8 ncap8 phi8 nli8 nhi8 pli8 vdd 0 khuta_bitcell wa=3.2 wb=12.8
XCG start ncap9 ncap8 vdd vdd vdd vdd vdd vdd vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qp qn ap an clrb qnor ckc vdd 0 khuta_clockgen
XCB ckc ckcb vdd 0 khuta_inv wp=2.52 wn=1.26
CQP qp 0 50f
CQN qn 0 50f
XO9 bp9 o9 vdd 0 khuta_inv
XB9 o9 d9 vdd 0 khuta_inv wp=2.52 wn=1.26
CL9 d9 0 20f

* START-UP SEARCH
.model logic_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
.model khuta_cal_logic d_cosim simulation="$ROOT/build/rtl/khuta_cal_cosim.so" delay=200p
ALIN [clk rst_n en calen done d9] [clk_d rst_n_d en_d calen_d done_d d9_d] logic_in
ACAL [clk_d rst_n_d en_d calen_d done_d d9_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d caldone_d] khuta_cal_logic
ALOUT [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d caldone_d] [trim5 trim4 trim3 trim2 trim1 trim0 cal caldone] logic_out
CLC caldone 0 20f

* MODE SELECT
* SEL and the forced code F5..F0 are sources at 0 or 1 V, so the control block can
* alter them in the middle of the run. SEL high holds the search in reset, forces
* the code and opens the calibration switches, ahead of the converter's own input
* buffers.
VSEL sel 0 0
VF5 f5 0 0
VF4 f4 0 0
VF3 f3 0 0
VF2 f2 0 0
VF1 f1 0 0
VF0 f0 0 0
BCS calseq_s 0 V = v(sel) > 0.5 ? {vdd} : v(cal)
BCW calsw_s 0 V = v(sel) > 0.5 ? 0 : v(cal)
BT5 t5_s 0 V = v(sel) > 0.5 ? (v(f5) > 0.5 ? {vdd} : 0) : v(trim5)
BT4 t4_s 0 V = v(sel) > 0.5 ? (v(f4) > 0.5 ? {vdd} : 0) : v(trim4)
BT3 t3_s 0 V = v(sel) > 0.5 ? (v(f3) > 0.5 ? {vdd} : 0) : v(trim3)
BT2 t2_s 0 V = v(sel) > 0.5 ? (v(f2) > 0.5 ? {vdd} : 0) : v(trim2)
BT1 t1_s 0 V = v(sel) > 0.5 ? (v(f1) > 0.5 ? {vdd} : 0) : v(trim1)
BT0 t0_s 0 V = v(sel) > 0.5 ? (v(f0) > 0.5 ? {vdd} : 0) : v(trim0)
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

* OFFSET TEST INPUT
* Open (1 Tohm) during the trim. The bisection alters the resistors to 1 kohm and
* sets the halves of the test voltage on both sides of VCMS.
VTP testp vcms 0
VTN testn vcms 0
RTP testp topp 1e12
RTN testn topn 1e12

* OUTPUT LOADS
CLD done 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(cal) v(caldone) v(done) v(d9) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* TRIM FROM RESET RELEASE
* The run stops once CALDONE has risen, or at the trim limit of 8.5 us, past 80
* cycles. The threshold lies below the lowest supply, 1.62 V. The transient is
* long enough for the bisection that follows in the same run.
stop when v(caldone) gt 1.3
stop when time = 8.5e-6
tran 5n 10.2u
delete all
wrdata cal.dat v(clk) v(rst_n) v(cal) v(caldone) v(done) v(d9) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let last = length(time) - 1
let half = 0.9
let bit5 = v(trim5)[last] gt half
let bit4 = v(trim4)[last] gt half
let bit3 = v(trim3)[last] gt half
let bit2 = v(trim2)[last] gt half
let bit1 = v(trim1)[last] gt half
let bit0 = v(trim0)[last] gt half

* HOLD AND FORCE
alter VSEL dc = 1
alter VF5 dc = $&bit5
alter VF4 dc = $&bit4
alter VF3 dc = $&bit3
alter VF2 dc = $&bit2
alter VF1 dc = $&bit1
alter VF0 dc = $&bit0
alter RTP = 1k
alter RTN = 1k

* OFFSET BISECTION
* One decision a clock period at the forced code, read 94 ns after the CLK rising
* edge: a decision of 1 means the input is above the offset. Seven halvings of
* +/-4 mV (trimmed) and +/-16 mV (mid code) give 0.06 mV and 0.25 mV.
* No decision is read in the rest of the period in which the trim stopped, nor in
* the period after the code change, so that the top plates and the trim bank
* settle. Every decision thus follows clocked periods, as the search's votes do.
* A decision taken straight after an operating point reads the offset about
* 0.1 mV higher at tt and ff_hot.
* DONE must also be low late in the high phase, so that a decision left over from
* the period before is never counted.
let rise = (floor(time[last]/period + 0.5) + 1)*period
set decided = 1
set low = -4e-3
set high = 4e-3
repeat 7
  let middle = ($low + $high)/2
  set mid = "$&middle"
  let side = middle/2
  alter VTP dc = $&side
  let side = -middle/2
  alter VTN dc = $&side
  let cleared = rise + 20e-9
  let read = rise + 94e-9
  stop when time = $&read
  resume
  delete all
  meas tran dclear find v(done) at=$&cleared
  meas tran dnow find v(done) at=$&read
  meas tran dec find v(d9) at=$&read
  if dclear gt 0.9
    set decided = 0
  end
  if dnow lt 0.9
    set decided = 0
  end
  if dec gt 0.9
    set high = "$mid"
  else
    set low = "$mid"
  end
  let rise = rise + period
end
let residual_mv = ($low + $high)/2*1e3
print residual_mv

alter VF5 dc = 1
alter VF4 dc = 0
alter VF3 dc = 0
alter VF2 dc = 0
alter VF1 dc = 0
alter VF0 dc = 0
let rise = rise + period
set low = -16e-3
set high = 16e-3
repeat 7
  let middle = ($low + $high)/2
  set mid = "$&middle"
  let side = middle/2
  alter VTP dc = $&side
  let side = -middle/2
  alter VTN dc = $&side
  let cleared = rise + 20e-9
  let read = rise + 94e-9
  stop when time = $&read
  resume
  delete all
  meas tran dclear find v(done) at=$&cleared
  meas tran dnow find v(done) at=$&read
  meas tran dec find v(d9) at=$&read
  if dclear gt 0.9
    set decided = 0
  end
  if dnow lt 0.9
    set decided = 0
  end
  if dec gt 0.9
    set high = "$mid"
  else
    set low = "$mid"
  end
  let rise = rise + period
end
let untrimmed_mv = ($low + $high)/2*1e3
let decided = $decided
print untrimmed_mv decided
.endc
.end
