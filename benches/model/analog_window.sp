KHUTA model bench: first-stage integration window of the comparator
.include @HEADER@
.include @NETLIST@

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK BUFFER
* Sized as the clock node's own CKC buffer, with 3.4 ns for a decision.
vclk clkin 0 pulse(0 {vdd} 0.3n 100p 100p 3.4n 4n)
rclk clkin clkr 50
xbuf1n clkb clkr 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xbuf1p clkb clkr vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xbuf2n ckc clkb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2p ckc clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC TOP PLATES AT 1 MV
vip ips 0 {vcm+0.5m}
vin ins 0 {vcm-0.5m}
rip ips inp 10k
rin ins inn 10k
cip inp 0 2.8p
cin inn 0 2.8p

* COMPARATOR AND TRIM BANK AT CODE 32
xcmp inp inn ckc qp qn ap an vdd 0 khuta_comparator
xtrm ap an vdd 0 0 0 0 0 0 vdd 0 khuta_trim

* LOADS
cqp qp 0 40f  $ bit cell inputs and ready NOR
cqn qn 0 40f
cdp ap 0 2f   $ ready detector input
cdn an 0 2f

* INVERTER SWITCHING POINT
* A second comparator with CKC high and its first-stage outputs forced together gives
* the DC transfer of its own inverters. It shares no node with the one above.
xsw vcmref vcmref vdd swqp swqn sw sw vdd 0 khuta_comparator
vcmref vcmref 0 {vcm}
vsw sw 0 0

.tran 10p 4n

.control
set num_threads=1
set numdgt=9
save v(ckc) v(ap) v(an) v(xcmp.bp) v(xcmp.bn) v(vdd) v(xsw.bp)
let top=0
let switching=0
let ready=0

op
let top=v(vdd)
let ready=0.85*top
dc vsw 0 $&top 1m
meas dc vm when v(xsw.bp)=$&top/2 fall=1
let switching=vm

* WINDOW
* Only the first evaluation is used, because it starts from a full precharge. The 0.4 ns
* low phase of this clock leaves AP and AN well short of VDD at the second one.
* The window opens when the first-stage common mode falls through 0.85 VDD, the level
* at which the ready detector releases every bit after the first in the converter, and
* closes when it falls through the switching point. CKC rising and the first inverter
* output rising are printed beside them.
run
let half=top/2
let common=(v(ap)+v(an))/2
meas tran ckc_rise when v(ckc)=half rise=1
meas tran cm_fall when common=switching fall=1
meas tran ready_fall when common=ready fall=1
meas tran bp_rise when v(xcmp.bp)=half rise=1
meas tran bn_rise when v(xcmp.bn)=half rise=1
print switching
.endc

.end
