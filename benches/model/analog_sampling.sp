KHUTA model bench: sampling distortion of the bootstrapped switches
.include @HEADER@
.include @NETLIST@

.param tper=100n
.param fin={15/32/tper}
.param warmup=2
.param samples=32

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vckc ckc 0 0
vcal cal 0 0

* TRACK CLOCK
* The timing block makes ON (TRACKON) from the clock and senses both gates, as in the
* converter. The bit-cell capture flags are held low.
vclk clk 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
xtim clk vdd 0 gsp gsn 0 0 clr clrb start on trk trkb calb done vdd 0 khuta_timing

* INPUTS
* 1 V differential amplitude at 15/32 of the sample rate, through 100 ohm each side
vinp sp 0 sin({vcm} 0.5 {fin} 0 0 0)
vinn sn 0 sin({vcm} -0.5 {fin} 0 0 0)
rinp sp inp 100
rinn sn inn 100

* SWITCHES
xswp inp topp on gp gsp vdd 0 khuta_bootstrap
xswn inn topn on gn gsn vdd 0 khuta_bootstrap

* DAC ARRAYS
* The bottom plates stay put, so each track phase starts from the last sample, as after
* the DAC reset in the converter.
xdacp topp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 khuta_cdac
xdacn topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 khuta_cdac

* TOP-PLATE LOAD
xcmp topp topn ckc qp qn ap an vdd 0 khuta_comparator
xtrm ap an vdd 0 0 0 0 0 0 vdd 0 khuta_trim
xcsw topp topn cm cal vdd 0 khuta_calswitch
vcmr cm 0 {vcm}

* BENCH CONSTANTS
vktper ktper 0 {tper}
vkcount kcount 0 {warmup+samples}

* A 200 ps step cap keeps hd3 within 2% of a 50 ps cap at a third of the time,
* because the hold phases then take long steps.
.options reltol=1e-4
.tran 200p {(warmup+samples)*tper}

.control
set num_threads=1
save v(topp) v(topn) v(clk) v(ktper) v(kcount)
run
set numdgt=12
let period=v(ktper)[0]
let count=v(kcount)[0]
let held=v(topp)-v(topn)
let index=0
let at=0

* HELD SAMPLES
* Each sample is read 5 ns after the clock falls, once the switches are open.
while index < count
  let at=index*period+period/4+5n
  meas tran sample find held at=$&at
  let sample_held=sample
  print sample_held
  let index=index+1
end
.endc

.end
