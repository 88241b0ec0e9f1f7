KHUTA bootstrap testbench: terminal differences of every device of the sampling switches
.include $ROOT/spice/khuta_gates.spice
.include $ROOT/spice/khuta_bootstrap.spice

* Two switches with opposite full-scale steps, as the two sides of the converter see
* them, on DAC top plates that start at ground as at power-up and that the DAC reset
* pushes back by up to 0.5 V against the new input. Each device's largest
* gate-source, gate-drain and drain-source difference is printed as NAME_max_v, its
* largest body difference (bulk-source, bulk-drain, gate-bulk) as NAME_body_max_v.
.param tper=100n
.param vlo=0.4 vhi=1.4
.param kpush=1 tdel=0.4n

* SUPPLY
VDD vdd 0 {vdd}

* TRACK CLOCK
* ON comes from the clock through a NAND3 and a wide inverter, as TRACKON does, and
* drives both switches.
VCK clk 0 pulse(0 {vdd} 0 200p 200p {tper/4-200p} {tper})
XT1 clk vdd vdd ton vdd 0 khuta_nand3
XT2 ton on vdd 0 khuta_inv wp=3.36 wn=1.68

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

* START PATH
* Each sensed gate drives the inverter of the timing block.
XGLP gsp glp vdd 0 khuta_inv wp=0.42 wn=1 lenp=0.5
XGLN gsn gln vdd 0 khuta_inv wp=0.42 wn=1 lenp=0.5
CGLP glp 0 3f
CGLN gln 0 3f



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
* OPENS (G LESS THAN 0.5 V ABOVE VIN) AND GS FALLS BELOW 0.6 V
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
print open_ps gs_low_ps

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

* EVERY DEVICE, BOTH SWITCHES
* XIO
let w = abs(v(on)-v(vdd))
let w = w + (abs(v(on)-v(xbp.onb))-w)*(abs(v(on)-v(xbp.onb)) gt w)
let w = w + (abs(v(on)-v(xbn.onb))-w)*(abs(v(on)-v(xbn.onb)) gt w)
let w = w + (abs(v(xbp.onb)-v(vdd))-w)*(abs(v(xbp.onb)-v(vdd)) gt w)
let w = w + (abs(v(xbn.onb)-v(vdd))-w)*(abs(v(xbn.onb)-v(vdd)) gt w)
let w = w + (abs(v(on))-w)*(abs(v(on)) gt w)
let w = w + (abs(v(xbp.onb))-w)*(abs(v(xbp.onb)) gt w)
let w = w + (abs(v(xbn.onb))-w)*(abs(v(xbn.onb)) gt w)
let xio_max_v = vecmax(w)
* XD1
let w = abs(v(xbp.onb)-v(vdd))
let w = w + (abs(v(xbn.onb)-v(vdd))-w)*(abs(v(xbn.onb)-v(vdd)) gt w)
let w = w + (abs(v(xbp.onb)-v(xbp.d1))-w)*(abs(v(xbp.onb)-v(xbp.d1)) gt w)
let w = w + (abs(v(xbn.onb)-v(xbn.d1))-w)*(abs(v(xbn.onb)-v(xbn.d1)) gt w)
let w = w + (abs(v(xbp.d1)-v(vdd))-w)*(abs(v(xbp.d1)-v(vdd)) gt w)
let w = w + (abs(v(xbn.d1)-v(vdd))-w)*(abs(v(xbn.d1)-v(vdd)) gt w)
let w = w + (abs(v(xbp.onb))-w)*(abs(v(xbp.onb)) gt w)
let w = w + (abs(v(xbn.onb))-w)*(abs(v(xbn.onb)) gt w)
let w = w + (abs(v(xbp.d1))-w)*(abs(v(xbp.d1)) gt w)
let w = w + (abs(v(xbn.d1))-w)*(abs(v(xbn.d1)) gt w)
let xd1_max_v = vecmax(w)
* XCD
let w = abs(v(xbp.d1))
let w = w + (abs(v(xbn.d1))-w)*(abs(v(xbn.d1)) gt w)
let xcd_max_v = vecmax(w)
* XD2
let w = abs(v(xbp.d1)-v(vdd))
let w = w + (abs(v(xbn.d1)-v(vdd))-w)*(abs(v(xbn.d1)-v(vdd)) gt w)
let w = w + (abs(v(xbp.d1)-v(xbp.ondb))-w)*(abs(v(xbp.d1)-v(xbp.ondb)) gt w)
let w = w + (abs(v(xbn.d1)-v(xbn.ondb))-w)*(abs(v(xbn.d1)-v(xbn.ondb)) gt w)
let w = w + (abs(v(xbp.ondb)-v(vdd))-w)*(abs(v(xbp.ondb)-v(vdd)) gt w)
let w = w + (abs(v(xbn.ondb)-v(vdd))-w)*(abs(v(xbn.ondb)-v(vdd)) gt w)
let w = w + (abs(v(xbp.d1))-w)*(abs(v(xbp.d1)) gt w)
let w = w + (abs(v(xbn.d1))-w)*(abs(v(xbn.d1)) gt w)
let w = w + (abs(v(xbp.ondb))-w)*(abs(v(xbp.ondb)) gt w)
let w = w + (abs(v(xbn.ondb))-w)*(abs(v(xbn.ondb)) gt w)
let xd2_max_v = vecmax(w)
* XMS
let w = abs(v(gp)-v(vinp))
let w = w + (abs(v(gn)-v(vinn))-w)*(abs(v(gn)-v(vinn)) gt w)
let w = w + (abs(v(gp)-v(voutp))-w)*(abs(v(gp)-v(voutp)) gt w)
let w = w + (abs(v(gn)-v(voutn))-w)*(abs(v(gn)-v(voutn)) gt w)
let w = w + (abs(v(voutp)-v(vinp))-w)*(abs(v(voutp)-v(vinp)) gt w)
let w = w + (abs(v(voutn)-v(vinn))-w)*(abs(v(voutn)-v(vinn)) gt w)
let xms_max_v = vecmax(w)
let w = abs(v(vinp))
let w = w + (abs(v(vinn))-w)*(abs(v(vinn)) gt w)
let w = w + (abs(v(voutp))-w)*(abs(v(voutp)) gt w)
let w = w + (abs(v(voutn))-w)*(abs(v(voutn)) gt w)
let w = w + (abs(v(gp))-w)*(abs(v(gp)) gt w)
let w = w + (abs(v(gn))-w)*(abs(v(gn)) gt w)
let xms_body_max_v = vecmax(w)
* XCB
let w = abs(v(xbp.bt)-v(xbp.bb))
let w = w + (abs(v(xbn.bt)-v(xbn.bb))-w)*(abs(v(xbn.bt)-v(xbn.bb)) gt w)
let xcb_max_v = vecmax(w)
* XCBB
let w = abs(v(xbp.bb))
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let xcbb_max_v = vecmax(w)
* XM1
let w = abs(v(gp)-v(vdd))
let w = w + (abs(v(gn)-v(vdd))-w)*(abs(v(gn)-v(vdd)) gt w)
let w = w + (abs(v(gp)-v(xbp.bt))-w)*(abs(v(gp)-v(xbp.bt)) gt w)
let w = w + (abs(v(gn)-v(xbn.bt))-w)*(abs(v(gn)-v(xbn.bt)) gt w)
let w = w + (abs(v(xbp.bt)-v(vdd))-w)*(abs(v(xbp.bt)-v(vdd)) gt w)
let w = w + (abs(v(xbn.bt)-v(vdd))-w)*(abs(v(xbn.bt)-v(vdd)) gt w)
let xm1_max_v = vecmax(w)
let w = abs(v(xbp.bt)-v(vdd))
let w = w + (abs(v(xbn.bt)-v(vdd))-w)*(abs(v(xbn.bt)-v(vdd)) gt w)
let w = w + (abs(v(xbp.bt)-v(xbp.bt))-w)*(abs(v(xbp.bt)-v(xbp.bt)) gt w)
let w = w + (abs(v(xbn.bt)-v(xbn.bt))-w)*(abs(v(xbn.bt)-v(xbn.bt)) gt w)
let w = w + (abs(v(gp)-v(xbp.bt))-w)*(abs(v(gp)-v(xbp.bt)) gt w)
let w = w + (abs(v(gn)-v(xbn.bt))-w)*(abs(v(gn)-v(xbn.bt)) gt w)
let xm1_body_max_v = vecmax(w)
* XM2
let w = abs(v(xbp.onb))
let w = w + (abs(v(xbn.onb))-w)*(abs(v(xbn.onb)) gt w)
let w = w + (abs(v(xbp.onb)-v(xbp.bb))-w)*(abs(v(xbp.onb)-v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.onb)-v(xbn.bb))-w)*(abs(v(xbn.onb)-v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.bb))-w)*(abs(v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let xm2_max_v = vecmax(w)
let w = abs(0)
let w = w + (abs(v(xbp.bb))-w)*(abs(v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.onb))-w)*(abs(v(xbp.onb)) gt w)
let w = w + (abs(v(xbn.onb))-w)*(abs(v(xbn.onb)) gt w)
let xm2_body_max_v = vecmax(w)
* XM2D
let w = abs(v(xbp.ondb))
let w = w + (abs(v(xbn.ondb))-w)*(abs(v(xbn.ondb)) gt w)
let w = w + (abs(v(xbp.ondb)-v(xbp.bb))-w)*(abs(v(xbp.ondb)-v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.ondb)-v(xbn.bb))-w)*(abs(v(xbn.ondb)-v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.bb))-w)*(abs(v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let xm2d_max_v = vecmax(w)
let w = abs(0)
let w = w + (abs(v(xbp.bb))-w)*(abs(v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.ondb))-w)*(abs(v(xbp.ondb)) gt w)
let w = w + (abs(v(xbn.ondb))-w)*(abs(v(xbn.ondb)) gt w)
let xm2d_body_max_v = vecmax(w)
* XM3
let w = abs(v(xbp.p)-v(xbp.bt))
let w = w + (abs(v(xbn.p)-v(xbn.bt))-w)*(abs(v(xbn.p)-v(xbn.bt)) gt w)
let w = w + (abs(v(xbp.p)-v(gp))-w)*(abs(v(xbp.p)-v(gp)) gt w)
let w = w + (abs(v(xbn.p)-v(gn))-w)*(abs(v(xbn.p)-v(gn)) gt w)
let w = w + (abs(v(gp)-v(xbp.bt))-w)*(abs(v(gp)-v(xbp.bt)) gt w)
let w = w + (abs(v(gn)-v(xbn.bt))-w)*(abs(v(gn)-v(xbn.bt)) gt w)
let xm3_max_v = vecmax(w)
let w = abs(v(xbp.bt)-v(xbp.bt))
let w = w + (abs(v(xbn.bt)-v(xbn.bt))-w)*(abs(v(xbn.bt)-v(xbn.bt)) gt w)
let w = w + (abs(v(xbp.bt)-v(gp))-w)*(abs(v(xbp.bt)-v(gp)) gt w)
let w = w + (abs(v(xbn.bt)-v(gn))-w)*(abs(v(xbn.bt)-v(gn)) gt w)
let w = w + (abs(v(xbp.p)-v(xbp.bt))-w)*(abs(v(xbp.p)-v(xbp.bt)) gt w)
let w = w + (abs(v(xbn.p)-v(xbn.bt))-w)*(abs(v(xbn.p)-v(xbn.bt)) gt w)
let xm3_body_max_v = vecmax(w)
* XM5
let w = abs(v(gp)-v(vinp))
let w = w + (abs(v(gn)-v(vinn))-w)*(abs(v(gn)-v(vinn)) gt w)
let w = w + (abs(v(gp)-v(xbp.bb))-w)*(abs(v(gp)-v(xbp.bb)) gt w)
let w = w + (abs(v(gn)-v(xbn.bb))-w)*(abs(v(gn)-v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.bb)-v(vinp))-w)*(abs(v(xbp.bb)-v(vinp)) gt w)
let w = w + (abs(v(xbn.bb)-v(vinn))-w)*(abs(v(xbn.bb)-v(vinn)) gt w)
let xm5_max_v = vecmax(w)
let w = abs(v(vinp))
let w = w + (abs(v(vinn))-w)*(abs(v(vinn)) gt w)
let w = w + (abs(v(xbp.bb))-w)*(abs(v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let w = w + (abs(v(gp))-w)*(abs(v(gp)) gt w)
let w = w + (abs(v(gn))-w)*(abs(v(gn)) gt w)
let xm5_body_max_v = vecmax(w)
* XM7
let w = abs(v(on)-v(vdd))
let w = w + (abs(v(on)-v(xbp.y))-w)*(abs(v(on)-v(xbp.y)) gt w)
let w = w + (abs(v(on)-v(xbn.y))-w)*(abs(v(on)-v(xbn.y)) gt w)
let w = w + (abs(v(xbp.y)-v(vdd))-w)*(abs(v(xbp.y)-v(vdd)) gt w)
let w = w + (abs(v(xbn.y)-v(vdd))-w)*(abs(v(xbn.y)-v(vdd)) gt w)
let xm7_max_v = vecmax(w)
let w = abs(v(vdd)-v(vdd))
let w = w + (abs(v(vdd)-v(xbp.y))-w)*(abs(v(vdd)-v(xbp.y)) gt w)
let w = w + (abs(v(vdd)-v(xbn.y))-w)*(abs(v(vdd)-v(xbn.y)) gt w)
let w = w + (abs(v(on)-v(vdd))-w)*(abs(v(on)-v(vdd)) gt w)
let xm7_body_max_v = vecmax(w)
* XM7C
let w = abs(v(xbp.y))
let w = w + (abs(v(xbn.y))-w)*(abs(v(xbn.y)) gt w)
let w = w + (abs(v(xbp.p))-w)*(abs(v(xbp.p)) gt w)
let w = w + (abs(v(xbn.p))-w)*(abs(v(xbn.p)) gt w)
let w = w + (abs(v(xbp.p)-v(xbp.y))-w)*(abs(v(xbp.p)-v(xbp.y)) gt w)
let w = w + (abs(v(xbn.p)-v(xbn.y))-w)*(abs(v(xbn.p)-v(xbn.y)) gt w)
let xm7c_max_v = vecmax(w)
let w = abs(v(vdd)-v(xbp.y))
let w = w + (abs(v(vdd)-v(xbn.y))-w)*(abs(v(vdd)-v(xbn.y)) gt w)
let w = w + (abs(v(vdd)-v(xbp.p))-w)*(abs(v(vdd)-v(xbp.p)) gt w)
let w = w + (abs(v(vdd)-v(xbn.p))-w)*(abs(v(vdd)-v(xbn.p)) gt w)
let w = w + (abs(v(vdd))-w)*(abs(v(vdd)) gt w)
let xm7c_body_max_v = vecmax(w)
* XM8
let w = abs(v(on)-v(xbp.bb))
let w = w + (abs(v(on)-v(xbn.bb))-w)*(abs(v(on)-v(xbn.bb)) gt w)
let w = w + (abs(v(on)-v(xbp.p))-w)*(abs(v(on)-v(xbp.p)) gt w)
let w = w + (abs(v(on)-v(xbn.p))-w)*(abs(v(on)-v(xbn.p)) gt w)
let w = w + (abs(v(xbp.p)-v(xbp.bb))-w)*(abs(v(xbp.p)-v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.p)-v(xbn.bb))-w)*(abs(v(xbn.p)-v(xbn.bb)) gt w)
let xm8_max_v = vecmax(w)
let w = abs(v(xbp.bb))
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.p))-w)*(abs(v(xbp.p)) gt w)
let w = w + (abs(v(xbn.p))-w)*(abs(v(xbn.p)) gt w)
let w = w + (abs(v(on))-w)*(abs(v(on)) gt w)
let xm8_body_max_v = vecmax(w)
* XM8B
let w = abs(v(gp)-v(xbp.bb))
let w = w + (abs(v(gn)-v(xbn.bb))-w)*(abs(v(gn)-v(xbn.bb)) gt w)
let w = w + (abs(v(gp)-v(xbp.p))-w)*(abs(v(gp)-v(xbp.p)) gt w)
let w = w + (abs(v(gn)-v(xbn.p))-w)*(abs(v(gn)-v(xbn.p)) gt w)
let w = w + (abs(v(xbp.p)-v(xbp.bb))-w)*(abs(v(xbp.p)-v(xbp.bb)) gt w)
let w = w + (abs(v(xbn.p)-v(xbn.bb))-w)*(abs(v(xbn.p)-v(xbn.bb)) gt w)
let xm8b_max_v = vecmax(w)
let w = abs(v(xbp.bb))
let w = w + (abs(v(xbn.bb))-w)*(abs(v(xbn.bb)) gt w)
let w = w + (abs(v(xbp.p))-w)*(abs(v(xbp.p)) gt w)
let w = w + (abs(v(xbn.p))-w)*(abs(v(xbn.p)) gt w)
let w = w + (abs(v(gp))-w)*(abs(v(gp)) gt w)
let w = w + (abs(v(gn))-w)*(abs(v(gn)) gt w)
let xm8b_body_max_v = vecmax(w)
* XM9A
let w = abs(v(xbp.bt)-v(xbp.x1))
let w = w + (abs(v(xbn.bt)-v(xbn.x1))-w)*(abs(v(xbn.bt)-v(xbn.x1)) gt w)
let w = w + (abs(v(xbp.bt)-v(gp))-w)*(abs(v(xbp.bt)-v(gp)) gt w)
let w = w + (abs(v(xbn.bt)-v(gn))-w)*(abs(v(xbn.bt)-v(gn)) gt w)
let w = w + (abs(v(gp)-v(xbp.x1))-w)*(abs(v(gp)-v(xbp.x1)) gt w)
let w = w + (abs(v(gn)-v(xbn.x1))-w)*(abs(v(gn)-v(xbn.x1)) gt w)
let xm9a_max_v = vecmax(w)
let w = abs(v(xbp.x1))
let w = w + (abs(v(xbn.x1))-w)*(abs(v(xbn.x1)) gt w)
let w = w + (abs(v(gp))-w)*(abs(v(gp)) gt w)
let w = w + (abs(v(gn))-w)*(abs(v(gn)) gt w)
let w = w + (abs(v(xbp.bt))-w)*(abs(v(xbp.bt)) gt w)
let w = w + (abs(v(xbn.bt))-w)*(abs(v(xbn.bt)) gt w)
let xm9a_body_max_v = vecmax(w)
* XM9
let w = abs(v(vdd)-v(xbp.x))
let w = w + (abs(v(vdd)-v(xbn.x))-w)*(abs(v(vdd)-v(xbn.x)) gt w)
let w = w + (abs(v(vdd)-v(xbp.x1))-w)*(abs(v(vdd)-v(xbp.x1)) gt w)
let w = w + (abs(v(vdd)-v(xbn.x1))-w)*(abs(v(vdd)-v(xbn.x1)) gt w)
let w = w + (abs(v(xbp.x1)-v(xbp.x))-w)*(abs(v(xbp.x1)-v(xbp.x)) gt w)
let w = w + (abs(v(xbn.x1)-v(xbn.x))-w)*(abs(v(xbn.x1)-v(xbn.x)) gt w)
let xm9_max_v = vecmax(w)
let w = abs(v(xbp.x))
let w = w + (abs(v(xbn.x))-w)*(abs(v(xbn.x)) gt w)
let w = w + (abs(v(xbp.x1))-w)*(abs(v(xbp.x1)) gt w)
let w = w + (abs(v(xbn.x1))-w)*(abs(v(xbn.x1)) gt w)
let w = w + (abs(v(vdd))-w)*(abs(v(vdd)) gt w)
let xm9_body_max_v = vecmax(w)
* XM10
let w = abs(v(xbp.onb))
let w = w + (abs(v(xbn.onb))-w)*(abs(v(xbn.onb)) gt w)
let w = w + (abs(v(xbp.onb)-v(xbp.x))-w)*(abs(v(xbp.onb)-v(xbp.x)) gt w)
let w = w + (abs(v(xbn.onb)-v(xbn.x))-w)*(abs(v(xbn.onb)-v(xbn.x)) gt w)
let w = w + (abs(v(xbp.x))-w)*(abs(v(xbp.x)) gt w)
let w = w + (abs(v(xbn.x))-w)*(abs(v(xbn.x)) gt w)
let xm10_max_v = vecmax(w)
let w = abs(0)
let w = w + (abs(v(xbp.x))-w)*(abs(v(xbp.x)) gt w)
let w = w + (abs(v(xbn.x))-w)*(abs(v(xbn.x)) gt w)
let w = w + (abs(v(xbp.onb))-w)*(abs(v(xbp.onb)) gt w)
let w = w + (abs(v(xbn.onb))-w)*(abs(v(xbn.onb)) gt w)
let xm10_body_max_v = vecmax(w)
* XMG
let w = abs(v(vdd)-v(gsp))
let w = w + (abs(v(vdd)-v(gsn))-w)*(abs(v(vdd)-v(gsn)) gt w)
let w = w + (abs(v(vdd)-v(gp))-w)*(abs(v(vdd)-v(gp)) gt w)
let w = w + (abs(v(vdd)-v(gn))-w)*(abs(v(vdd)-v(gn)) gt w)
let w = w + (abs(v(gp)-v(gsp))-w)*(abs(v(gp)-v(gsp)) gt w)
let w = w + (abs(v(gn)-v(gsn))-w)*(abs(v(gn)-v(gsn)) gt w)
let xmg_max_v = vecmax(w)
let w = abs(v(gsp))
let w = w + (abs(v(gsn))-w)*(abs(v(gsn)) gt w)
let w = w + (abs(v(gp))-w)*(abs(v(gp)) gt w)
let w = w + (abs(v(gn))-w)*(abs(v(gn)) gt w)
let w = w + (abs(v(vdd))-w)*(abs(v(vdd)) gt w)
let xmg_body_max_v = vecmax(w)
* XMGP
let w = abs(v(xbp.onb)-v(vdd))
let w = w + (abs(v(xbn.onb)-v(vdd))-w)*(abs(v(xbn.onb)-v(vdd)) gt w)
let w = w + (abs(v(xbp.onb)-v(gsp))-w)*(abs(v(xbp.onb)-v(gsp)) gt w)
let w = w + (abs(v(xbn.onb)-v(gsn))-w)*(abs(v(xbn.onb)-v(gsn)) gt w)
let w = w + (abs(v(gsp)-v(vdd))-w)*(abs(v(gsp)-v(vdd)) gt w)
let w = w + (abs(v(gsn)-v(vdd))-w)*(abs(v(gsn)-v(vdd)) gt w)
let xmgp_max_v = vecmax(w)
let w = abs(v(vdd)-v(vdd))
let w = w + (abs(v(vdd)-v(gsp))-w)*(abs(v(vdd)-v(gsp)) gt w)
let w = w + (abs(v(vdd)-v(gsn))-w)*(abs(v(vdd)-v(gsn)) gt w)
let w = w + (abs(v(xbp.onb)-v(vdd))-w)*(abs(v(xbp.onb)-v(vdd)) gt w)
let w = w + (abs(v(xbn.onb)-v(vdd))-w)*(abs(v(xbn.onb)-v(vdd)) gt w)
let xmgp_body_max_v = vecmax(w)
* XCGS
let w = abs(v(gsp))
let w = w + (abs(v(gsn))-w)*(abs(v(gsn)) gt w)
let xcgs_max_v = vecmax(w)
* START INVERTERS OF THE TIMING BLOCK
let w = abs(v(gsp))
let w = w + (abs(v(gsn))-w)*(abs(v(gsn)) gt w)
let w = w + (abs(v(vdd)-v(gsp))-w)*(abs(v(vdd)-v(gsp)) gt w)
let w = w + (abs(v(vdd)-v(gsn))-w)*(abs(v(vdd)-v(gsn)) gt w)
let w = w + (abs(v(gsp)-v(glp))-w)*(abs(v(gsp)-v(glp)) gt w)
let w = w + (abs(v(gsn)-v(gln))-w)*(abs(v(gsn)-v(gln)) gt w)
let w = w + (abs(v(glp))-w)*(abs(v(glp)) gt w)
let w = w + (abs(v(gln))-w)*(abs(v(gln)) gt w)
let w = w + (abs(v(vdd)-v(glp))-w)*(abs(v(vdd)-v(glp)) gt w)
let w = w + (abs(v(vdd)-v(gln))-w)*(abs(v(vdd)-v(gln)) gt w)
let xgl_max_v = vecmax(w)
print xio_max_v xd1_max_v xcd_max_v xd2_max_v xms_max_v xcb_max_v xcbb_max_v xm1_max_v xm2_max_v xm2d_max_v xm3_max_v xm5_max_v xm7_max_v xm7c_max_v xm8_max_v xm8b_max_v xm9a_max_v xm9_max_v xm10_max_v xmg_max_v xmgp_max_v xcgs_max_v
print xms_body_max_v xm1_body_max_v xm2_body_max_v xm2d_body_max_v xm3_body_max_v xm5_body_max_v xm7_body_max_v xm7c_body_max_v xm8_body_max_v xm8b_body_max_v xm9a_body_max_v xm9_body_max_v xm10_body_max_v xmg_body_max_v xmgp_body_max_v
let stress_max_v = 0
let stress_max_v = stress_max_v + (xio_max_v-stress_max_v)*(xio_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xd1_max_v-stress_max_v)*(xd1_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xcd_max_v-stress_max_v)*(xcd_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xd2_max_v-stress_max_v)*(xd2_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xms_max_v-stress_max_v)*(xms_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xcb_max_v-stress_max_v)*(xcb_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xcbb_max_v-stress_max_v)*(xcbb_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm1_max_v-stress_max_v)*(xm1_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm2_max_v-stress_max_v)*(xm2_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm2d_max_v-stress_max_v)*(xm2d_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm3_max_v-stress_max_v)*(xm3_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm5_max_v-stress_max_v)*(xm5_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm7_max_v-stress_max_v)*(xm7_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm7c_max_v-stress_max_v)*(xm7c_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm8_max_v-stress_max_v)*(xm8_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm8b_max_v-stress_max_v)*(xm8b_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm9a_max_v-stress_max_v)*(xm9a_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm9_max_v-stress_max_v)*(xm9_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xm10_max_v-stress_max_v)*(xm10_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xmg_max_v-stress_max_v)*(xmg_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xmgp_max_v-stress_max_v)*(xmgp_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xcgs_max_v-stress_max_v)*(xcgs_max_v gt stress_max_v)
let stress_max_v = stress_max_v + (xgl_max_v-stress_max_v)*(xgl_max_v gt stress_max_v)
print xgl_max_v stress_max_v

.endc
.end
