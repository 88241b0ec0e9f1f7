KHUTA comparator offset against trim code

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* CLOCK BUFFER
* Sized as the clock node's own CKC buffer, with 3.4 ns for a decision.
vclk clkin 0 pulse(0 {vdd} 0.3n 100p 100p 3.4n 4n)
rclk clkin clkr 50
xbuf1n clkb clkr 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xbuf1p clkb clkr vddl vddl sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xbuf2n ckc clkb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2p ckc clkb vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC TOP PLATES
vip ips 0 {vcm}
vin ins 0 {vcm}
rip ips inp 10k
rin ins inn 10k
cip inp 0 2.8p
cin inn 0 2.8p

* DEVICE UNDER TEST
xdut inp inn ckc qp qn ap an vdda 0 khuta_comparator
xtrim ap an t5 t4 t3 t2 t1 t0 0 vdda 0 khuta_trim

* LOADS
cqp qp 0 40f  $ bit cell inputs and ready NOR
cqn qn 0 40f
cdp ap 0 2f   $ ready detector input
cdn an 0 2f

* TRIM CODE
vt5 t5s 0 0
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
save v(qp) v(qn) v(vdda) v(inp) v(inn)

* Every vector is made before the first analysis so that it lives in the constant plot
* and keeps its value across runs.
let supply=0
let vcmv=0
let code=0
let rest=0
let bit5=0
let bit4=0
let bit3=0
let bit2=0
let bit1=0
let bit0=0
let lo=0
let hi=0
let mid=0
let step=0
let vp=0
let vn=0
let decide=0
let center=0
let width=0
let runs=0
let again=0
let result=0
let resolution=0
let vos=vector(64)
let steps=vector(63)
let index=0
let trim_span_mv=0
let trim_step_mv=0
let trim_monotonic=0
let untrimmed_mv=0
let trim_low_mv=0
let trim_high_mv=0

op
let supply=v(vdda)
let vcmv=(v(inp)+v(inn))/2

* OFFSET AT EVERY CODE
* Each code is bisected in a 3 mV window about the value extrapolated from the two codes
* below it, and again over +/-40 mV when the result lands on an edge of that window.
let code=0
while code < 64
  let rest=code
  let bit5=floor(rest/32)
  let rest=rest-32*bit5
  let bit4=floor(rest/16)
  let rest=rest-16*bit4
  let bit3=floor(rest/8)
  let rest=rest-8*bit3
  let bit2=floor(rest/4)
  let rest=rest-4*bit2
  let bit1=floor(rest/2)
  let bit0=rest-2*bit1
  let bit5=bit5*supply
  let bit4=bit4*supply
  let bit3=bit3*supply
  let bit2=bit2*supply
  let bit1=bit1*supply
  let bit0=bit0*supply
  alter vt5 dc=$&bit5
  alter vt4 dc=$&bit4
  alter vt3 dc=$&bit3
  alter vt2 dc=$&bit2
  alter vt1 dc=$&bit1
  alter vt0 dc=$&bit0
  if code < 2
    let center=0
    let width=0.04
    let runs=14
  else
    let center=(2*vos[code-1]-vos[code-2])/1000
    let width=0.0015
    let runs=9
  end
  let again=1
  while again > 0
    let lo=center-width
    let hi=center+width
    let step=0
    while step < runs
      let mid=(lo+hi)/2
      let vp=vcmv+mid/2
      let vn=vcmv-mid/2
      alter vip dc=$&vp
      alter vin dc=$&vn
      tran 40p 3.65n
      let decide=v(qp)[length(v(qp))-1]-v(qn)[length(v(qn))-1]
      if decide > 0
        let hi=mid
      else
        let lo=mid
      end
      let step=step+1
    end
    let result=(lo+hi)/2
    let resolution=2*width/2^runs
    let again=0
    if (result-(center-width) lt 1.5*resolution) or ((center+width)-result lt 1.5*resolution)
      if width < 0.04
        let again=1
        let center=0
        let width=0.04
        let runs=14
      end
    end
  end
  let vos[code]=result*1000
  let code=code+1
end

* FIGURES
let index=0
while index < 63
  let steps[index]=vos[index+1]-vos[index]
  let index=index+1
end
let trim_low_mv=vos[31]-vos[0]
let trim_high_mv=vos[63]-vos[32]
let trim_span_mv=(trim_low_mv lt trim_high_mv)*trim_low_mv+(trim_low_mv ge trim_high_mv)*trim_high_mv
let trim_step_mv=vecmax(steps)
* A fall of two bisection steps or less counts as level, because codes 31 and 32 load neither side.
let trim_monotonic=vecmin(steps) ge -0.01
let untrimmed_mv=vos[32]
print vos
print trim_span_mv trim_step_mv trim_monotonic untrimmed_mv trim_low_mv trim_high_mv
.endc

.end
