KHUTA bootstrap testbench: terminal differences of every device of the sampling switches and the START inverters
.include $ROOT/spice/khuta_gates.spice
.include $ROOT/spice/khuta_bootstrap.spice
.include $ROOT/spice/khuta_timing.spice

* Two switches with opposite full-scale steps, as the two sides of the converter see
* them, on DAC top plates that start at ground as at power-up and that the DAC reset
* pushes back by up to 0.5 V against the new input. The timing block drives them and
* senses their gates. The post script prints each device's largest gate-source,
* gate-drain and drain-source difference as GROUP_DEVICE_max_v, its largest body
* difference as GROUP_DEVICE_body_max_v, and the largest of the former as stress_max_v.
.param tper=100n
.param vlo=0.4 vhi=1.4
.param kpush=1 tdel=0.4n

* SUPPLY
VDD vdd 0 {vdd}

* TRACK CLOCK
* The timing block makes ON (TRACKON) from the clock and senses both gates, as in the
* converter; the bit-cell capture flags are held low.
VCK clk 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
XT clk vdd 0 gsp gsn 0 0 clr clrb start on trk trkb calb done vdd 0 khuta_timing

* INPUTS
* Full-scale steps of opposite sign on the two sides 2 ns after each sampling
* instant, through 100 ohm sources.
VINP vinsp 0 pwl(0 {vhi}
+ {0*tper+tper/4+2n} {vhi} {0*tper+tper/4+2.2n} {vlo}
+ {1*tper+tper/4+2n} {vlo} {1*tper+tper/4+2.2n} {vhi}
+ {2*tper+tper/4+2n} {vhi} {2*tper+tper/4+2.2n} {vlo}
+ {3*tper+tper/4+2n} {vlo} {3*tper+tper/4+2.2n} {vhi}
+ {4*tper+tper/4+2n} {vhi} {4*tper+tper/4+2.2n} {vlo}
+ {5*tper+tper/4+2n} {vlo} {5*tper+tper/4+2.2n} {vhi}
+ )
VINN vinsn 0 pwl(0 {vlo}
+ {0*tper+tper/4+2n} {vlo} {0*tper+tper/4+2.2n} {vhi}
+ {1*tper+tper/4+2n} {vhi} {1*tper+tper/4+2.2n} {vlo}
+ {2*tper+tper/4+2n} {vlo} {2*tper+tper/4+2.2n} {vhi}
+ {3*tper+tper/4+2n} {vhi} {3*tper+tper/4+2.2n} {vlo}
+ {4*tper+tper/4+2n} {vlo} {4*tper+tper/4+2.2n} {vhi}
+ {5*tper+tper/4+2n} {vhi} {5*tper+tper/4+2.2n} {vlo}
+ )
RINP vinsp vinp 100
RINN vinsn vinn 100

* DAC TOP PLATES
* 3.4 pF of array to the bottom plates and 0.1 pF of parasitics. The top plates
* start at ground as at power-up. Each conversion brings its top plate from the
* sample to the common mode; the reset at the next clock edge pushes it back by as
* much, against the new input.
CDACP voutp bpp 3.4p
CTPP voutp 0 0.1p
CDACN voutn bpn 3.4p
CTPN voutn 0 0.1p
.param kb={kpush*3.5/3.4}
VBPP bpsp 0 pwl(0 0
+ {0*tper+30n} 0 {0*tper+30.5n} {kb*(vcm-vhi)} {1*tper+tdel} {kb*(vcm-vhi)} {1*tper+tdel+0.2n} 0
+ {1*tper+30n} 0 {1*tper+30.5n} {kb*(vcm-vlo)} {2*tper+tdel} {kb*(vcm-vlo)} {2*tper+tdel+0.2n} 0
+ {2*tper+30n} 0 {2*tper+30.5n} {kb*(vcm-vhi)} {3*tper+tdel} {kb*(vcm-vhi)} {3*tper+tdel+0.2n} 0
+ {3*tper+30n} 0 {3*tper+30.5n} {kb*(vcm-vlo)} {4*tper+tdel} {kb*(vcm-vlo)} {4*tper+tdel+0.2n} 0
+ {4*tper+30n} 0 {4*tper+30.5n} {kb*(vcm-vhi)} {5*tper+tdel} {kb*(vcm-vhi)} {5*tper+tdel+0.2n} 0
+ {5*tper+30n} 0 {5*tper+30.5n} {kb*(vcm-vlo)} {6*tper+tdel} {kb*(vcm-vlo)} {6*tper+tdel+0.2n} 0
+ )
RBPP bpsp bpp 20
VBPN bpsn 0 pwl(0 0
+ {0*tper+30n} 0 {0*tper+30.5n} {kb*(vcm-vlo)} {1*tper+tdel} {kb*(vcm-vlo)} {1*tper+tdel+0.2n} 0
+ {1*tper+30n} 0 {1*tper+30.5n} {kb*(vcm-vhi)} {2*tper+tdel} {kb*(vcm-vhi)} {2*tper+tdel+0.2n} 0
+ {2*tper+30n} 0 {2*tper+30.5n} {kb*(vcm-vlo)} {3*tper+tdel} {kb*(vcm-vlo)} {3*tper+tdel+0.2n} 0
+ {3*tper+30n} 0 {3*tper+30.5n} {kb*(vcm-vhi)} {4*tper+tdel} {kb*(vcm-vhi)} {4*tper+tdel+0.2n} 0
+ {4*tper+30n} 0 {4*tper+30.5n} {kb*(vcm-vlo)} {5*tper+tdel} {kb*(vcm-vlo)} {5*tper+tdel+0.2n} 0
+ {5*tper+30n} 0 {5*tper+30.5n} {kb*(vcm-vhi)} {6*tper+tdel} {kb*(vcm-vhi)} {6*tper+tdel+0.2n} 0
+ )
RBPN bpsn bpn 20
.ic v(voutp)=0 v(voutn)=0

* SWITCHES
XBP vinp voutp on gp gsp vdd 0 khuta_bootstrap
XBN vinn voutn on gn gsn vdd 0 khuta_bootstrap

* BENCH CONSTANT
VKVDD kvdd 0 {vdd}

.tran 5p {6*tper+tper/4} 0 20p

.control
set num_threads=1
run
let half = v(kvdd)[0]/2

* SWITCH AND SENSE, AS THE CONVERT BENCH MEASURES THEM
let a = vecmax(v(gp)-v(voutp))
let b = vecmax(v(gn)-v(voutn))
let switch_vgd_max_v = a + (b-a)*(b gt a)
let a = vecmax(v(gp)-v(vinp))
let b = vecmax(v(gn)-v(vinn))
let switch_vgs_max_v = a + (b-a)*(b gt a)
let a = vecmax(v(gp)-v(gsp))
let b = vecmax(v(gn)-v(gsn))
let sense_vds_max_v = a + (b-a)*(b gt a)
print switch_vgd_max_v switch_vgs_max_v sense_vds_max_v

* BOTTOM PLATE DIP BELOW VSS AT THE START OF TRACK
let a = vecmin(v(xbp.bb))
let b = vecmin(v(xbn.bb))
let bb_dip_mv = -1e3*(a + (b-a)*(b lt a))
print bb_dip_mv

* SAMPLING EDGE OF THE THIRD CONVERSION, FROM THE CLOCK'S FALLING EDGE: THE SWITCH
* OPENS (G LESS THAN 0.5 V ABOVE VIN), GS FALLS BELOW 0.6 V AND START RISES
meas tran tck when v(clk)=$&half fall=3
let gop = v(gp)-v(vinp)
let gon = v(gn)-v(vinn)
meas tran tgp when gop=0.5 fall=3
meas tran tgn when gon=0.5 fall=3
meas tran tsp when v(gsp)=0.6 fall=3
meas tran tsn when v(gsn)=0.6 fall=3
let a = tgp - tck
let b = tgn - tck
let open_ps = 1e12*(a + (b-a)*(b gt a))
let a = tsp - tck
let b = tsn - tck
let gs_low_ps = 1e12*(a + (b-a)*(b gt a))
meas tran tst when v(start)=$&half rise=3
let start_ps = 1e12*(tst - tck)
print open_ps gs_low_ps start_ps

* TRACKING: TOP PLATE AGAINST THE SOURCE 10 NS INTO THE THIRD TRACK PHASE, AND THE
* DIFFERENTIAL SAMPLE 1.5 NS AFTER THE CLOCK EDGE AGAINST THE SOURCES
meas tran op10 find v(voutp) at=210n
meas tran sp10 find v(vinsp) at=210n
meas tran on10 find v(voutn) at=210n
meas tran sn10 find v(vinsn) at=210n
let a = abs(op10-sp10)
let b = abs(on10-sn10)
let settle_10ns_mv = 1e3*(a + (b-a)*(b gt a))
meas tran oph find v(voutp) at=226.5n
meas tran sph find v(vinsp) at=226.5n
meas tran onh find v(voutn) at=226.5n
meas tran snh find v(vinsn) at=226.5n
let held_error_mv = 1e3*((oph-onh) - (sph-snh))
print settle_10ns_mv held_error_mv

* EVERY DEVICE
* The post script reads each device's terminals from the netlist and its largest
* differences from these nets, and stops at a net that is not here.
write stress.raw v(vdd) v(on) v(vinp) v(voutp) v(gp) v(gsp) v(vinn) v(voutn) v(gn) v(gsn)
+ v(xbp.onb) v(xbp.d1) v(xbp.ondb) v(xbp.bt) v(xbp.bb) v(xbp.p) v(xbp.y) v(xbp.x1) v(xbp.x)
+ v(xbn.onb) v(xbn.d1) v(xbn.ondb) v(xbn.bt) v(xbn.bb) v(xbn.p) v(xbn.y) v(xbn.x1) v(xbn.x)
+ v(xt.gpl) v(xt.gnl)
.endc
.end
