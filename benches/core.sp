KHUTA core testbench: decision at 1 mV, clocked through START and the clock node
.include $ROOT/spice/khuta_gates.spice
.include $ROOT/spice/khuta_timing.spice
.include $ROOT/spice/khuta_bitcell.spice

* The timing block runs in its calibration mode, so the buffered CLK falling edge
* alone raises START, START discharges the clock node, and bit 9 takes exactly one
* decision a period. The bootstrap is left out and its sensed gates are held low.
.param tper=20n

* SUPPLIES
VDD vdd 0 {vdd}

* CLOCK AND STATIC PINS
VCK clks 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
RCK clks clk 50
VEN ens 0 {vdd}
REN ens en 50
VCAL cals 0 {vdd}
RCAL cals cal 50

* DAC TOP PLATES
* The array's 2.8 pF on each side, held through 10 kohm at the test input.
VIP ips 0 {vcm}
VIN ins 0 {vcm}
RIP ips topp 10k
RIN ins topn 10k
CTP topp 0 2.8p
CTN topn 0 2.8p

* TIMING, CLOCK NODE AND THE LEADING BIT CELLS
XTM clk en cal 0 0 cap9 0 clr clrb start trackon trk trkb calb done vdd 0 khuta_timing
X9 vdd qp qn qnor ckcb clr calb bp9 bn9 cap9 ncap9 phi9 nli9 nhi9 pli9 vdd 0 khuta_bitcell wa=6.4 wb=25.6
X8 cap9 qp qn qnor ckcb clr vdd bp8 bn8 cap8 ncap8 phi8 nli8 nhi8 pli8 vdd 0 khuta_bitcell wa=3.2 wb=12.8
XCG start ncap9 ncap8 vdd vdd vdd vdd vdd vdd vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qp qn ap an clrb qnor ckc vdd 0 khuta_clockgen

* Predriver loads of bit cells 9 and 8: the gates of their DAC drivers
CP9 phi9 0 120f
CN9 nhi9 0 120f
CPL9 pli9 0 450f
CNL9 nli9 0 450f

* COMPARATOR AND TRIM AT MID CODE
XCMP topp topn ckc qp qn ap an vdd 0 khuta_comparator
XTRM ap an t5 t4 t3 t2 t1 t0 cal vdd 0 khuta_trim
VT5 t5s 0 {vdd}
RT5 t5s t5 1k
VT40 t40s 0 0
RT4 t40s t4 1k
RT3 t40s t3 1k
RT2 t40s t2 1k
RT1 t40s t1 1k
RT0 t40s t0 1k

* The other eight bit cells on QP and QN
XCB ckc ckcb vdd 0 khuta_inv wp=2.52 wn=1.26
CQP qp 0 50f
CQN qn 0 50f

.control
set num_threads=1
option noinit
save v(ckc) v(qp) v(qn) v(bp9) v(topp) v(topn) v(vdd)

let supply=0
let vcmv=0
let half=0
let lo=0
let hi=0
let mid=0
let step=0
let vp=0
let vn=0
let decide=0
let offset=0
let offset_mv=0
let sign=0
let run=0
let times=vector(2)
let tck=0
let tqp=0
let tqn=0
let late=0
let good=0
let decision_pos_ns=0
let decision_neg_ns=0
let decision_ns=0

op
let supply=v(vdd)
let vcmv=v(topp)
let half=supply/2

* OFFSET SEARCH
* Bit 9 holds the decision of the second period; the first period settles the clock node.
let lo=-0.032
let hi=0.032
let step=0
while step < 14
  let mid=(lo+hi)/2
  let vp=vcmv+mid/2
  let vn=vcmv-mid/2
  alter vip dc=vp
  alter vin dc=vn
  tran 20p 34n
  meas tran decide find v(bp9) at=32n
  if decide > half
    let hi=mid
  else
    let lo=mid
  end
  let step=step+1
end
let offset=(lo+hi)/2
let offset_mv=offset*1000
print offset_mv

* DECISION AT 1 MV ABOUT THE OFFSET
* Only the second period counts, since the first starts from the operating point and
* may decide either way.
let sign=1
let run=0
while run < 2
  let vp=vcmv+(offset+sign*0.001)/2
  let vn=vcmv-(offset+sign*0.001)/2
  alter vip dc=vp
  alter vin dc=vn
  tran 5p 34n
  let tck=-1
  let tqp=-1
  let tqn=-1
  meas tran tck when v(ckc)=$&half rise=2
  meas tran tqp when v(qp)=$&half rise=1 td=$&tck
  meas tran tqn when v(qn)=$&half rise=1 td=$&tck
  if sign > 0
    let good=(tqp gt tck) and ((tqn lt 0) or (tqn gt tqp))
    let late=tqp-tck
  else
    let good=(tqn gt tck) and ((tqp lt 0) or (tqp gt tqn))
    let late=tqn-tck
  end
  if good
    let times[run]=late*1e9
  else
    let times[run]=99
  end
  let sign=-1
  let run=run+1
end
let decision_pos_ns=times[0]
let decision_neg_ns=times[1]
let decision_ns=vecmax(times)
print decision_pos_ns decision_neg_ns decision_ns
.endc
.end
