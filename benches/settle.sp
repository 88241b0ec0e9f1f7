KHUTA settle testbench: DAC residue and VREF error at every comparator clock edge
.include $ROOT/spice/khuta_sequencer.spice
.include $ROOT/spice/khuta_adc.spice

* The trim is held at mid code and CAL is low, so the converter converts from the
* first falling CLK edge. The levels sit just beside the major carries of C8, C7 and
* C6, where a short DAC step turns into a wrong decision.
.param fs=10e6
.param tper={1/fs}
.param l1=0.0005 l2=-0.0005 l3=0.511 l4=-0.511 l5=0.2555 l6=-0.2555
.func tchange(i) {(i-1)*tper+tper/4+2n}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VCMS vcms 0 {vcm}
RCM vcms vcm 1k

* CLOCK AND STATIC PINS
VCK clks 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
RCK clks clk 50
VEN ens 0 {vdd}
REN ens en 50
VCAL cals 0 0
RCAL cals cal 50
VT5 t5s 0 {vdd}
RT5 t5s t5 50
VT40 t40s 0 0
RT4 t40s t4 50
RT3 t40s t3 50
RT2 t40s t2 50
RT1 t40s t1 50
RT0 t40s t0 50

* INPUT LEVELS
* The first period only tracks; level i is applied 2 ns after the sampling instant of
* conversion i-1 and converted by conversion i.
VIP inps 0 pwl(0 {vcm+l1/2}
+ {tchange(1)} {vcm+l1/2} {tchange(1)+0.2n} {vcm+l2/2}
+ {tchange(2)} {vcm+l2/2} {tchange(2)+0.2n} {vcm+l3/2}
+ {tchange(3)} {vcm+l3/2} {tchange(3)+0.2n} {vcm+l4/2}
+ {tchange(4)} {vcm+l4/2} {tchange(4)+0.2n} {vcm+l5/2}
+ {tchange(5)} {vcm+l5/2} {tchange(5)+0.2n} {vcm+l6/2}
+ )
VIN inns 0 pwl(0 {vcm-l1/2}
+ {tchange(1)} {vcm-l1/2} {tchange(1)+0.2n} {vcm-l2/2}
+ {tchange(2)} {vcm-l2/2} {tchange(2)+0.2n} {vcm-l3/2}
+ {tchange(3)} {vcm-l3/2} {tchange(3)+0.2n} {vcm-l4/2}
+ {tchange(4)} {vcm-l4/2} {tchange(4)+0.2n} {vcm-l5/2}
+ {tchange(5)} {vcm-l5/2} {tchange(5)+0.2n} {vcm-l6/2}
+ )
RIP inps inp 100
RIN inns inn 100

* CONVERTER
XADC inp inn vcm vref clk en cal t5 t4 t3 t2 t1 t0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 khuta_adc

* OUTPUT LOADS
CL9 d9 0 20f
CL8 d8 0 20f
CL7 d7 0 20f
CL6 d6 0 20f
CL5 d5 0 20f
CL4 d4 0 20f
CL3 d3 0 20f
CL2 d2 0 20f
CL1 d1 0 20f
CL0 d0 0 20f
CLD done 0 20f

* BENCH CONSTANT
VKVDD kvdd 0 {vdd}

.tran 1n {6*tper+tper/4}

.control
set num_threads=1
save v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vref) v(xadc.topp) v(xadc.topn) v(xadc.ckc) v(xadc.xseq.start) v(xadc.qp) v(xadc.qn)
+ v(xadc.gps) v(xadc.gns) v(xadc.gp) v(xadc.gn) v(inp) v(inn) v(kvdd)
+ v(xadc.bp8h) v(xadc.bp8t) v(xadc.bp8l) v(xadc.bp7h) v(xadc.bp7l) v(xadc.bp6h) v(xadc.bp6l) v(xadc.bp5h) v(xadc.bp5l) v(xadc.bp4h) v(xadc.bp4l) v(xadc.bp3h) v(xadc.bp3l) v(xadc.bp2h) v(xadc.bp2l) v(xadc.bp1h) v(xadc.bp1l) v(xadc.bp0) v(xadc.bn8h) v(xadc.bn8t) v(xadc.bn8l) v(xadc.bn7h) v(xadc.bn7l) v(xadc.bn6h) v(xadc.bn6l) v(xadc.bn5h) v(xadc.bn5l) v(xadc.bn4h) v(xadc.bn4l) v(xadc.bn3h) v(xadc.bn3l) v(xadc.bn2h) v(xadc.bn2l) v(xadc.bn1h) v(xadc.bn1l) v(xadc.bn0)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(inp) v(inn) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vref) v(xadc.topp) v(xadc.topn) v(xadc.ckc) v(xadc.xseq.start) v(xadc.qp) v(xadc.qn)
+ v(xadc.bp8h) v(xadc.bp8t) v(xadc.bp8l) v(xadc.bp7h) v(xadc.bp7l) v(xadc.bp6h) v(xadc.bp6l) v(xadc.bp5h) v(xadc.bp5l) v(xadc.bp4h) v(xadc.bp4l) v(xadc.bp3h) v(xadc.bp3l) v(xadc.bp2h) v(xadc.bp2l) v(xadc.bp1h) v(xadc.bp1l) v(xadc.bp0) v(xadc.bn8h) v(xadc.bn8t) v(xadc.bn8l) v(xadc.bn7h) v(xadc.bn7l) v(xadc.bn6h) v(xadc.bn6l) v(xadc.bn5h) v(xadc.bn5l) v(xadc.bn4h) v(xadc.bn4l) v(xadc.bn3h) v(xadc.bn3l) v(xadc.bn2h) v(xadc.bn2l) v(xadc.bn1h) v(xadc.bn1l) v(xadc.bn0)
.endc
.end
