KHUTA convert testbench: power-up trim, then 32 DC levels across full scale
.include $ROOT/spice/khuta_sequencer.spice
.include $ROOT/spice/khuta_adc.spice

.param fs=10e6
.param tper={1/fs}
.param startcycle=70
.param tstop={(startcycle+32)*tper}
.func lev(i) {-0.95+i*1.9/31}
.func tchange(i) {(startcycle+i-2)*tper+tper/4+2n}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VCMS vcms 0 {vcm}
RCM vcms vcm 1k

* CLOCK AND STATIC PINS
* CLK is high for a quarter period (25 ns track at 10 MS/s).
VCK clks 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
RCK clks clk 50
VRST rsts 0 pwl(0 0 50n 0 50.2n {vdd})
RRST rsts rst_n 50
VEN ens 0 {vdd}
REN ens en 50
VCALEN calens 0 {vdd}
RCALEN calens calen 50

* INPUT LEVELS
* A full-scale input of the other sign is present through the trim. Level i is
* applied 2 ns after the sampling instant of conversion i-1.
VIP inps 0 pwl(0 {vcm+0.475}
+ {tchange(0)} {vcm+0.95/2} {tchange(0)+0.2n} {vcm+lev(0)/2}
+ {tchange(1)} {vcm+lev(0)/2} {tchange(1)+0.2n} {vcm+lev(1)/2}
+ {tchange(2)} {vcm+lev(1)/2} {tchange(2)+0.2n} {vcm+lev(2)/2}
+ {tchange(3)} {vcm+lev(2)/2} {tchange(3)+0.2n} {vcm+lev(3)/2}
+ {tchange(4)} {vcm+lev(3)/2} {tchange(4)+0.2n} {vcm+lev(4)/2}
+ {tchange(5)} {vcm+lev(4)/2} {tchange(5)+0.2n} {vcm+lev(5)/2}
+ {tchange(6)} {vcm+lev(5)/2} {tchange(6)+0.2n} {vcm+lev(6)/2}
+ {tchange(7)} {vcm+lev(6)/2} {tchange(7)+0.2n} {vcm+lev(7)/2}
+ {tchange(8)} {vcm+lev(7)/2} {tchange(8)+0.2n} {vcm+lev(8)/2}
+ {tchange(9)} {vcm+lev(8)/2} {tchange(9)+0.2n} {vcm+lev(9)/2}
+ {tchange(10)} {vcm+lev(9)/2} {tchange(10)+0.2n} {vcm+lev(10)/2}
+ {tchange(11)} {vcm+lev(10)/2} {tchange(11)+0.2n} {vcm+lev(11)/2}
+ {tchange(12)} {vcm+lev(11)/2} {tchange(12)+0.2n} {vcm+lev(12)/2}
+ {tchange(13)} {vcm+lev(12)/2} {tchange(13)+0.2n} {vcm+lev(13)/2}
+ {tchange(14)} {vcm+lev(13)/2} {tchange(14)+0.2n} {vcm+lev(14)/2}
+ {tchange(15)} {vcm+lev(14)/2} {tchange(15)+0.2n} {vcm+lev(15)/2}
+ {tchange(16)} {vcm+lev(15)/2} {tchange(16)+0.2n} {vcm+lev(16)/2}
+ {tchange(17)} {vcm+lev(16)/2} {tchange(17)+0.2n} {vcm+lev(17)/2}
+ {tchange(18)} {vcm+lev(17)/2} {tchange(18)+0.2n} {vcm+lev(18)/2}
+ {tchange(19)} {vcm+lev(18)/2} {tchange(19)+0.2n} {vcm+lev(19)/2}
+ {tchange(20)} {vcm+lev(19)/2} {tchange(20)+0.2n} {vcm+lev(20)/2}
+ {tchange(21)} {vcm+lev(20)/2} {tchange(21)+0.2n} {vcm+lev(21)/2}
+ {tchange(22)} {vcm+lev(21)/2} {tchange(22)+0.2n} {vcm+lev(22)/2}
+ {tchange(23)} {vcm+lev(22)/2} {tchange(23)+0.2n} {vcm+lev(23)/2}
+ {tchange(24)} {vcm+lev(23)/2} {tchange(24)+0.2n} {vcm+lev(24)/2}
+ {tchange(25)} {vcm+lev(24)/2} {tchange(25)+0.2n} {vcm+lev(25)/2}
+ {tchange(26)} {vcm+lev(25)/2} {tchange(26)+0.2n} {vcm+lev(26)/2}
+ {tchange(27)} {vcm+lev(26)/2} {tchange(27)+0.2n} {vcm+lev(27)/2}
+ {tchange(28)} {vcm+lev(27)/2} {tchange(28)+0.2n} {vcm+lev(28)/2}
+ {tchange(29)} {vcm+lev(28)/2} {tchange(29)+0.2n} {vcm+lev(29)/2}
+ {tchange(30)} {vcm+lev(29)/2} {tchange(30)+0.2n} {vcm+lev(30)/2}
+ {tchange(31)} {vcm+lev(30)/2} {tchange(31)+0.2n} {vcm+lev(31)/2}
+ )
VIN inns 0 pwl(0 {vcm-0.475}
+ {tchange(0)} {vcm-0.95/2} {tchange(0)+0.2n} {vcm-lev(0)/2}
+ {tchange(1)} {vcm-lev(0)/2} {tchange(1)+0.2n} {vcm-lev(1)/2}
+ {tchange(2)} {vcm-lev(1)/2} {tchange(2)+0.2n} {vcm-lev(2)/2}
+ {tchange(3)} {vcm-lev(2)/2} {tchange(3)+0.2n} {vcm-lev(3)/2}
+ {tchange(4)} {vcm-lev(3)/2} {tchange(4)+0.2n} {vcm-lev(4)/2}
+ {tchange(5)} {vcm-lev(4)/2} {tchange(5)+0.2n} {vcm-lev(5)/2}
+ {tchange(6)} {vcm-lev(5)/2} {tchange(6)+0.2n} {vcm-lev(6)/2}
+ {tchange(7)} {vcm-lev(6)/2} {tchange(7)+0.2n} {vcm-lev(7)/2}
+ {tchange(8)} {vcm-lev(7)/2} {tchange(8)+0.2n} {vcm-lev(8)/2}
+ {tchange(9)} {vcm-lev(8)/2} {tchange(9)+0.2n} {vcm-lev(9)/2}
+ {tchange(10)} {vcm-lev(9)/2} {tchange(10)+0.2n} {vcm-lev(10)/2}
+ {tchange(11)} {vcm-lev(10)/2} {tchange(11)+0.2n} {vcm-lev(11)/2}
+ {tchange(12)} {vcm-lev(11)/2} {tchange(12)+0.2n} {vcm-lev(12)/2}
+ {tchange(13)} {vcm-lev(12)/2} {tchange(13)+0.2n} {vcm-lev(13)/2}
+ {tchange(14)} {vcm-lev(13)/2} {tchange(14)+0.2n} {vcm-lev(14)/2}
+ {tchange(15)} {vcm-lev(14)/2} {tchange(15)+0.2n} {vcm-lev(15)/2}
+ {tchange(16)} {vcm-lev(15)/2} {tchange(16)+0.2n} {vcm-lev(16)/2}
+ {tchange(17)} {vcm-lev(16)/2} {tchange(17)+0.2n} {vcm-lev(17)/2}
+ {tchange(18)} {vcm-lev(17)/2} {tchange(18)+0.2n} {vcm-lev(18)/2}
+ {tchange(19)} {vcm-lev(18)/2} {tchange(19)+0.2n} {vcm-lev(19)/2}
+ {tchange(20)} {vcm-lev(19)/2} {tchange(20)+0.2n} {vcm-lev(20)/2}
+ {tchange(21)} {vcm-lev(20)/2} {tchange(21)+0.2n} {vcm-lev(21)/2}
+ {tchange(22)} {vcm-lev(21)/2} {tchange(22)+0.2n} {vcm-lev(22)/2}
+ {tchange(23)} {vcm-lev(22)/2} {tchange(23)+0.2n} {vcm-lev(23)/2}
+ {tchange(24)} {vcm-lev(23)/2} {tchange(24)+0.2n} {vcm-lev(24)/2}
+ {tchange(25)} {vcm-lev(24)/2} {tchange(25)+0.2n} {vcm-lev(25)/2}
+ {tchange(26)} {vcm-lev(25)/2} {tchange(26)+0.2n} {vcm-lev(26)/2}
+ {tchange(27)} {vcm-lev(26)/2} {tchange(27)+0.2n} {vcm-lev(27)/2}
+ {tchange(28)} {vcm-lev(27)/2} {tchange(28)+0.2n} {vcm-lev(28)/2}
+ {tchange(29)} {vcm-lev(28)/2} {tchange(29)+0.2n} {vcm-lev(29)/2}
+ {tchange(30)} {vcm-lev(29)/2} {tchange(30)+0.2n} {vcm-lev(30)/2}
+ {tchange(31)} {vcm-lev(30)/2} {tchange(31)+0.2n} {vcm-lev(31)/2}
+ )
RIP inps inp 100
RIN inns inn 100

* CONVERTER
XADC inp inn vcm vref clk en cal trim5 trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 khuta_adc

* START-UP SEARCH
.model logic_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
.model khuta_cal_logic d_cosim simulation="$ROOT/build/rtl/khuta_cal_cosim.so" delay=200p
ALIN [clk rst_n en calen done d9] [clk_d rst_n_d en_d calen_d done_d d9_d] logic_in
ACAL [clk_d rst_n_d en_d calen_d done_d d9_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d caldone_d] khuta_cal_logic
ALOUT [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d caldone_d] [trim5 trim4 trim3 trim2 trim1 trim0 cal caldone] logic_out

* BENCH CONSTANTS FOR THE CONTROL BLOCK
VKVDD kvdd 0 {vdd}
VKVREF kvref 0 {vref}
VKTPER ktper 0 {tper}
VKSTART kstart 0 {startcycle}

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
CLC caldone 0 20f

* KLU with a transient tolerance of 2 gave codes within 1 LSB of the default solver at
* every corner. It stays in this deck because KLU breaks .noise.
.options klu
.tran 1n {tstop}

.control
set num_threads=1
set xtrtol=2
save v(clk) v(caldone) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vref) v(inp) v(inn)
+ v(xadc.gp) v(xadc.gn) v(xadc.gps) v(xadc.gns) v(xadc.topp) v(xadc.topn) i(vdd) i(vrefs)
+ v(kvdd) v(kvref) v(ktper) v(kstart) v(xadc.ckc) v(xadc.xseq.start) v(xadc.cali)
run
let vddv = v(kvdd)[0]
let vrefv = v(kvref)[0]
let tper = v(ktper)[0]
let startcycle = v(kstart)[0]
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(caldone) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata clocks.dat v(clk) v(xadc.cali) v(xadc.xseq.start) v(xadc.ckc) v(done)

* POWER OVER THE 32 CONVERSIONS
let tfrom = (startcycle-1)*tper
let tto = (startcycle+31)*tper
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
meas tran ivref avg i(vrefs) from=$&tfrom to=$&tto
let vdd_power_uw = -ivdd*vddv*1e6
let vref_power_uw = -ivref*vrefv*1e6
let power_uw = vdd_power_uw + vref_power_uw
print power_uw
print vdd_power_uw vref_power_uw

* TRIM CODE AND VREF
meas tran t5 find v(trim5) at=$&tto
meas tran t4 find v(trim4) at=$&tto
meas tran t3 find v(trim3) at=$&tto
meas tran t2 find v(trim2) at=$&tto
meas tran t1 find v(trim1) at=$&tto
meas tran t0 find v(trim0) at=$&tto
let trim_code = 32*(t5 gt vddv/2) + 16*(t4 gt vddv/2) + 8*(t3 gt vddv/2) + 4*(t2 gt vddv/2) + 2*(t1 gt vddv/2) + (t0 gt vddv/2)
print trim_code
meas tran vref_min min v(vref) from=$&tfrom to=$&tto
let vref_droop_mv = (vrefv - vref_min)*1e3
print vref_droop_mv

* SAMPLING SWITCH STRESS
let vgs_p = v(xadc.gp) - v(inp)
let vgd_p = v(xadc.gp) - v(xadc.topp)
let vgs_n = v(xadc.gn) - v(inn)
let vgd_n = v(xadc.gn) - v(xadc.topn)
let vsense_p = v(xadc.gp) - v(xadc.gps)
let vsense_n = v(xadc.gn) - v(xadc.gns)
meas tran vgsp max vgs_p
meas tran vgdp max vgd_p
meas tran vgsn max vgs_n
meas tran vgdn max vgd_n
meas tran vsnp max vsense_p
meas tran vsnn max vsense_n
let switch_vgs_max_v = (vgsp gt vgsn)*vgsp + (vgsp le vgsn)*vgsn
let switch_vgd_max_v = (vgdp gt vgdn)*vgdp + (vgdp le vgdn)*vgdn
let sense_vds_max_v = (vsnp gt vsnn)*vsnp + (vsnp le vsnn)*vsnn
print switch_vgs_max_v switch_vgd_max_v sense_vds_max_v
.endc
.end
