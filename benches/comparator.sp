KHUTA comparator decision time, memory, offset and energy

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* CLOCK BUFFER
* CKC is high for 3.4 ns, so a decision up to the 3 ns limit is seen, and low for 0.6 ns.
* The second source adds the late edge of the memory case.
* The last two stages are sized as the clock node's own CKC buffer.
vclk clkin clkmid pulse(0 {vdd} 1n 100p 100p 3.4n 4n)
vclkm clkmid 0 pulse(0 0 3n 100p 100p 10n 100n)
rclk clkin clkr 50
xbuf1n clkb clkr 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xbuf1p clkb clkr vddl vddl sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xbuf2n ckc clkb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2p ckc clkb vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC TOP PLATES
* The top plates are held through 10 kohm, and a step on the bottom plates stands in for a DAC move.
* Each source steps with its bottom plate, so the hold resistor does not pull the plate back.
vip ips 0 pulse({vcm+0.0005} {vcm+0.0005} 0.2n 100p 100p 1.8n 100n)
vin ins 0 pulse({vcm-0.0005} {vcm-0.0005} 0.2n 100p 100p 1.8n 100n)
rip ips inp 10k
rin ins inn 10k
vbp bps 0 pulse(0 0 0.2n 100p 100p 1.8n 100n)
vbn bns 0 pulse(0 0 0.2n 100p 100p 1.8n 100n)
rbp bps botp 10
rbn bns botn 10
cip inp botp 2.8p
cin inn botn 2.8p

* DEVICE UNDER TEST
xdut inp inn ckc qp qn ap an vdda 0 khuta_comparator
xtrim ap an t5 t4 t3 t2 t1 t0 0 vdda 0 khuta_trim

* LOADS
cqp qp 0 40f  $ bit cell inputs and ready NOR
cqn qn 0 40f
cdp ap 0 2f   $ ready detector input
cdn an 0 2f

* TRIM CODE 32
vt5 t5s 0 {vdd}
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

.control
set num_threads=1
option noinit
save v(ckc) v(qp) v(qn) v(ap) v(an) v(inp) v(inn) v(vdda) i(vdda)

* Every vector is made before the first analysis so that it lives in the constant plot
* and keeps its value across runs.
let supply=0
let vcmv=0
let half=0
let ready=0
let low=0
let high=0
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
let energies=vector(2)
let resets=vector(2)
let tck=0
let tqp=0
let tqn=0
let tfall=0
let tap=0
let tan=0
let good=0
let late=0
let later=0
let tqf=0
let decision_pos_ns=0
let decision_neg_ns=0
let decision_ns=0
let reset_ns=0
let energy_fj=0
let memory_ok=0
let large=0
let small=0
let vp0=0
let vn0=0
let vp1=0
let vn1=0
let bp1=0
let bn1=0
let firstp=0
let firstn=0
let first=0
let second=0
let shifts=vector(2)
let memory_mv=0
let tlow=0
let thigh=0
let ckc_edge_ps=0
let t10=0
let t90=0
let edges=vector(2)
let output_edge_ps=0

op
let supply=v(vdda)
let vcmv=(v(inp)+v(inn))/2
let half=supply/2
let ready=0.85*supply
let low=0.1*supply
let high=0.9*supply

* OFFSET SEARCH
* The differential input that decides QP half the time, found by bisection over 14 runs.
let lo=-0.032
let hi=0.032
let step=0
while step < 14
  let mid=(lo+hi)/2
  let vp=vcmv+mid/2
  let vn=vcmv-mid/2
  alter @vip[pulse]=[ $&vp $&vp 0.2n 100p 100p 1.8n 100n ]
  alter @vin[pulse]=[ $&vn $&vn 0.2n 100p 100p 1.8n 100n ]
  tran 20p 4.35n
  let decide=v(qp)[length(v(qp))-1]-v(qn)[length(v(qn))-1]
  if decide > 0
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
* The inputs are centred on the offset found above, which stands in for the trim, so the
* figure keeps its meaning in mismatch runs.
let sign=1
let run=0
while run < 2
  let vp=vcmv+(offset+sign*0.001)/2
  let vn=vcmv-(offset+sign*0.001)/2
  alter @vip[pulse]=[ $&vp $&vp 0.2n 100p 100p 1.8n 100n ]
  alter @vin[pulse]=[ $&vn $&vn 0.2n 100p 100p 1.8n 100n ]
  tran 5p 8n
  let tck=-1
  let tqp=-1
  let tqn=-1
  let tfall=-1
  let tap=-1
  let tan=-1
  meas tran tck when v(ckc)=$&half rise=1
  meas tran tqp when v(qp)=$&half rise=1
  meas tran tqn when v(qn)=$&half rise=1
  meas tran tfall when v(ckc)=$&half fall=1
  meas tran tap when v(ap)=$&ready rise=1 td=4.4n
  meas tran tan when v(an)=$&ready rise=1 td=4.4n
  let tqf=-1
  if sign > 0
    meas tran tqf when v(qp)=$&low fall=1 td=4.4n
  else
    meas tran tqf when v(qn)=$&low fall=1 td=4.4n
  end
  meas tran charge integ i(vdda) from=4.95n to=7.95n
  meas tran tlow when v(ckc)=$&low rise=1
  meas tran thigh when v(ckc)=$&high rise=1
  let t10=-1
  let t90=-1
  if sign > 0
    meas tran t10 when v(qp)=$&low rise=1
    meas tran t90 when v(qp)=$&high rise=1
    let good=(tqp gt 0) and ((tqn lt 0) or (tqn gt tfall))
    let late=tqp-tck
  else
    meas tran t10 when v(qn)=$&low rise=1
    meas tran t90 when v(qn)=$&high rise=1
    let good=(tqn gt 0) and ((tqp lt 0) or (tqp gt tfall))
    let late=tqn-tck
  end
  let edges[run]=(t90-t10)*1e12
  if good
    let times[run]=late*1e9
  else
    let times[run]=99
  end
  if (tap gt 0) and (tan gt 0) and (tqf gt 0)
    let later=(tap gt tan)*tap+(tap le tan)*tan
    let later=(later gt tqf)*later+(later le tqf)*tqf
    let resets[run]=(later-tfall)*1e9
  else
    let resets[run]=99
  end
  let energies[run]=-charge*supply*1e15
  let sign=-1
  let run=run+1
end
let decision_pos_ns=times[0]
let decision_neg_ns=times[1]
let decision_ns=vecmax(times)
let reset_ns=vecmax(resets)
let energy_fj=mean(energies)
let ckc_edge_ps=(thigh-tlow)*1e12
let output_edge_ps=vecmax(edges)
print decision_pos_ns decision_neg_ns decision_ns reset_ns energy_fj ckc_edge_ps output_edge_ps

* MEMORY
* A 100 mV residue is decided, then 1 mV of the other sign 3 ns later. CKC is low for
* 0.9 ns between the two, under the shortest reset that the loop gives on the
* extracted core (1.4 ns at ff_hot), and stays high for the second decision.
* The second threshold is also found by bisection, and its shift toward the first
* decision is printed as memory_mv.
alter @vclk[pulse]=[ 0 $&supply 1n 100p 100p 2n 100n ]
alter @vclkm[pulse]=[ 0 $&supply 4n 100p 100p 10n 100n ]
let sign=1
let memory_ok=1
let run=0
while run < 2
  let large=offset+sign*0.1
  let lo=offset-0.005
  let hi=offset+0.005
  let step=0
  while step < 13
    if step < 12
      let small=(lo+hi)/2
    else
      let small=offset-sign*0.001
    end
    let vp0=vcmv+small/2
    let vn0=vcmv-small/2
    let vp1=vcmv+large/2
    let vn1=vcmv-large/2
    let bp1=(large-small)/2
    let bn1=-(large-small)/2
    alter @vip[pulse]=[ $&vp0 $&vp1 0.2n 100p 100p 2.4n 100n ]
    alter @vin[pulse]=[ $&vn0 $&vn1 0.2n 100p 100p 2.4n 100n ]
    alter @vbp[pulse]=[ 0 $&bp1 0.2n 100p 100p 2.4n 100n ]
    alter @vbn[pulse]=[ 0 $&bn1 0.2n 100p 100p 2.4n 100n ]
    tran 10p 6.4n
    meas tran firstp find v(qp) at=3.05n
    meas tran firstn find v(qn) at=3.05n
    let first=sign*(firstp-firstn)
    let second=v(qp)[length(v(qp))-1]-v(qn)[length(v(qn))-1]
    if first < half
      let memory_ok=0
    end
    if step < 12
      if second > 0
        let hi=small
      else
        let lo=small
      end
    else
      if -sign*second < half
        let memory_ok=0
      end
    end
    let step=step+1
  end
  let shifts[run]=sign*(offset-(lo+hi)/2)*1000
  let sign=-1
  let run=run+1
end
let memory_mv=vecmax(shifts)
print memory_ok memory_mv
.endc

.end
