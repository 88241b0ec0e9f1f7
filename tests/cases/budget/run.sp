* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.param vref=1.0
.param vcm=0.9
.include cells.spice
.subckt khuta_sequencer CLK EN CAL GPS GNS QP QN AP AN  LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1  CKC TRACKON TRK TRKB  PHI9 PHI8 PHI7 PHI6 PHI5 PHI4 PHI3 PHI2 PHI1  NHI9 NHI8 NHI7 NHI6 NHI5 NHI4 NHI3 NHI2 NHI1  PLI9 PLI8 PLI7 PLI6 PLI5 PLI4 PLI3 PLI2  NLI9 NLI8 NLI7 NLI6 NLI5 NLI4 NLI3 NLI2  D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS
XTM CLK EN CAL GPS GNS CAP9 CAP0 CLR CLRB START TRACKON TRK TRKB CALB DONE VDD VSS khuta_timing
X9 VDD QP QN QNOR CKCB CLR CALB BP9 BN9 CAP9 NCAP9 PHI9 NLI9 NHI9 PLI9 VDD VSS khuta_bitcell wa=6.4 wb=25.6
X8 CAP9 QP QN QNOR CKCB CLR VDD BP8 BN8 CAP8 NCAP8 PHI8 NLI8 NHI8 PLI8 VDD VSS khuta_bitcell wa=3.2 wb=12.8
X7 CAP8 QP QN QNOR CKCB CLR VDD BP7 BN7 CAP7 NCAP7 PHI7 NLI7 NHI7 PLI7 VDD VSS khuta_bitcell wa=1.6 wb=6.4
X6 CAP7 QP QN QNOR CKCB CLR VDD BP6 BN6 CAP6 NCAP6 PHI6 NLI6 NHI6 PLI6 VDD VSS khuta_bitcell wa=0.84 wb=3.2
X5 CAP6 QP QN QNOR CKCB CLR VDD BP5 BN5 CAP5 NCAP5 PHI5 NLI5 NHI5 PLI5 VDD VSS khuta_bitcell wa=0.84 wb=1.6
X4 CAP5 QP QN QNOR CKCB CLR VDD BP4 BN4 CAP4 NCAP4 PHI4 NLI4 NHI4 PLI4 VDD VSS khuta_bitcell
X3 CAP4 QP QN QNOR CKCB CLR VDD BP3 BN3 CAP3 NCAP3 PHI3 NLI3 NHI3 PLI3 VDD VSS khuta_bitcell
X2 CAP3 QP QN QNOR CKCB CLR VDD BP2 BN2 CAP2 NCAP2 PHI2 NLI2 NHI2 PLI2 VDD VSS khuta_bitcell
X1 CAP2 QP QN QNOR CKCB CLR VDD BP1 BN1 CAP1 NCAP1 PHI1 NLI1 NHI1 PLI1 VDD VSS khuta_bitcell
X0 CAP1 QP QN QNOR CKCB CLR VDD BP0 BN0 CAP0 NCAP0 PHI0 NLI0 NHI0 PLI0 VDD VSS khuta_bitcell
XCB CKC CKCB VDD VSS khuta_inv wp=2.52 wn=1.26
XCG START NCAP9 NCAP8 NCAP7 NCAP6 NCAP5 NCAP4 NCAP3 NCAP2 NCAP1 NCAP0 CAP1  LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1  QP QN AP AN CLRB QNOR CKC VDD VSS khuta_clockgen
XO9 BP9 O9 VDD VSS khuta_inv
XB9 O9 D9 VDD VSS khuta_inv wp=2.52 wn=1.26
XO8 BP8 O8 VDD VSS khuta_inv
XB8 O8 D8 VDD VSS khuta_inv wp=2.52 wn=1.26
XO7 BP7 O7 VDD VSS khuta_inv
XB7 O7 D7 VDD VSS khuta_inv wp=2.52 wn=1.26
XO6 BP6 O6 VDD VSS khuta_inv
XB6 O6 D6 VDD VSS khuta_inv wp=2.52 wn=1.26
XO5 BP5 O5 VDD VSS khuta_inv
XB5 O5 D5 VDD VSS khuta_inv wp=2.52 wn=1.26
XO4 BP4 O4 VDD VSS khuta_inv
XB4 O4 D4 VDD VSS khuta_inv wp=2.52 wn=1.26
XO3 BP3 O3 VDD VSS khuta_inv
XB3 O3 D3 VDD VSS khuta_inv wp=2.52 wn=1.26
XO2 BP2 O2 VDD VSS khuta_inv
XB2 O2 D2 VDD VSS khuta_inv wp=2.52 wn=1.26
XO1 BP1 O1 VDD VSS khuta_inv
XB1 O1 D1 VDD VSS khuta_inv wp=2.52 wn=1.26
XO0 BP0 O0 VDD VSS khuta_inv
XB0 O0 D0 VDD VSS khuta_inv wp=2.52 wn=1.26
CWP QP VSS 10f
CWN QN VSS 10f
.ends
.subckt khuta_adc INP INN VCM VREF CLK EN CAL T5 T4 T3 T2 T1 T0  D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS
XIC1 CAL CALX VDD VSS khuta_inv
XIC2 CALX CALI VDD VSS khuta_inv wp=1.68 wn=0.84
XIT5A T5 T5X VDD VSS khuta_inv
XIT5B T5X T5I VDD VSS khuta_inv
XIT4A T4 T4X VDD VSS khuta_inv
XIT4B T4X T4I VDD VSS khuta_inv
XIT3A T3 T3X VDD VSS khuta_inv
XIT3B T3X T3I VDD VSS khuta_inv
XIT2A T2 T2X VDD VSS khuta_inv
XIT2B T2X T2I VDD VSS khuta_inv
XIT1A T1 T1X VDD VSS khuta_inv
XIT1B T1X T1I VDD VSS khuta_inv
XIT0A T0 T0X VDD VSS khuta_inv
XIT0B T0X T0I VDD VSS khuta_inv
XSWP INP TOPP TRACKON GP GPS VDD VSS khuta_bootstrap
XSWN INN TOPN TRACKON GN GNS VDD VSS khuta_bootstrap
XDACP TOPP BP8H BP8T BP8L BP7H BP7L BP6H BP6L BP5H BP5L BP4H BP4L BP3H BP3L BP2H BP2L BP1H BP1L BP0 VSS khuta_cdac
XDACN TOPN BN8H BN8T BN8L BN7H BN7L BN6H BN6L BN5H BN5L BN4H BN4L BN3H BN3L BN2H BN2L BN1H BN1L BN0 VSS khuta_cdac
XTGP INP BP8T TRK TRKB VDD VSS khuta_tgate
XTGN INN BN8T TRK TRKB VDD VSS khuta_tgate
XTDP NLI9 BP8T TRKB TRK VREF VDD VSS khuta_driver_track wp=32 wn=4.9
XTDN PLI9 BN8T TRKB TRK VREF VDD VSS khuta_driver_track wp=32 wn=4.9
XDPH8 PHI9 BP8H VREF VSS khuta_driver wp=32.0 wn=19.2
XDPL8 PLI9 BP8L VREF VSS khuta_driver wp=128.0 wn=6.4
XDNH8 NHI9 BN8H VREF VSS khuta_driver wp=32.0 wn=19.2
XDNL8 NLI9 BN8L VREF VSS khuta_driver wp=128.0 wn=6.4
XDPH7 PHI8 BP7H VREF VSS khuta_driver wp=16.0 wn=9.6
XDPL7 PLI8 BP7L VREF VSS khuta_driver wp=64.0 wn=3.2
XDNH7 NHI8 BN7H VREF VSS khuta_driver wp=16.0 wn=9.6
XDNL7 NLI8 BN7L VREF VSS khuta_driver wp=64.0 wn=3.2
XDPH6 PHI7 BP6H VREF VSS khuta_driver wp=8.0 wn=4.8
XDPL6 PLI7 BP6L VREF VSS khuta_driver wp=32.0 wn=1.6
XDNH6 NHI7 BN6H VREF VSS khuta_driver wp=8.0 wn=4.8
XDNL6 NLI7 BN6L VREF VSS khuta_driver wp=32.0 wn=1.6
XDPH5 PHI6 BP5H VREF VSS khuta_driver wp=4.0 wn=2.4
XDPL5 PLI6 BP5L VREF VSS khuta_driver wp=16.0 wn=0.8
XDNH5 NHI6 BN5H VREF VSS khuta_driver wp=4.0 wn=2.4
XDNL5 NLI6 BN5L VREF VSS khuta_driver wp=16.0 wn=0.8
XDPH4 PHI5 BP4H VREF VSS khuta_driver wp=2.0 wn=1.2
XDPL4 PLI5 BP4L VREF VSS khuta_driver wp=8.0 wn=0.42
XDNH4 NHI5 BN4H VREF VSS khuta_driver wp=2.0 wn=1.2
XDNL4 NLI5 BN4L VREF VSS khuta_driver wp=8.0 wn=0.42
XDPH3 PHI4 BP3H VREF VSS khuta_driver wp=1.0 wn=0.6
XDPL3 PLI4 BP3L VREF VSS khuta_driver wp=4.0 wn=0.42
XDNH3 NHI4 BN3H VREF VSS khuta_driver wp=1.0 wn=0.6
XDNL3 NLI4 BN3L VREF VSS khuta_driver wp=4.0 wn=0.42
XDPH2 PHI3 BP2H VREF VSS khuta_driver wp=0.5 wn=0.42
XDPL2 PLI3 BP2L VREF VSS khuta_driver wp=2.0 wn=0.42
XDNH2 NHI3 BN2H VREF VSS khuta_driver wp=0.5 wn=0.42
XDNL2 NLI3 BN2L VREF VSS khuta_driver wp=2.0 wn=0.42
XDPH1 PHI2 BP1H VREF VSS khuta_driver wp=0.42 wn=0.42
XDPL1 PLI2 BP1L VREF VSS khuta_driver wp=1.0 wn=0.42
XDNH1 NHI2 BN1H VREF VSS khuta_driver wp=0.42 wn=0.42
XDNL1 NLI2 BN1L VREF VSS khuta_driver wp=1.0 wn=0.42
XDP0 PHI1 BP0 VREF VSS khuta_driver
XDN0 NHI1 BN0 VREF VSS khuta_driver
XCMP TOPP TOPN CKC QP QN AP AN VDD VSS khuta_comparator
XTRM AP AN T5I T4I T3I T2I T1I T0I VDD VSS khuta_trim
XCAL TOPP TOPN VCM CALI VDD VSS khuta_calswitch
XSEQ CLK EN CALI GPS GNS QP QN AP AN  BP8L BP7L BP6L BP5L BP4L BP3L BP2L BP1L BN8L BN7L BN6L BN5L BN4L BN3L BN2L BN1L  CKC TRACKON TRK TRKB  PHI9 PHI8 PHI7 PHI6 PHI5 PHI4 PHI3 PHI2 PHI1  NHI9 NHI8 NHI7 NHI6 NHI5 NHI4 NHI3 NHI2 NHI1  PLI9 PLI8 PLI7 PLI6 PLI5 PLI4 PLI3 PLI2  NLI9 NLI8 NLI7 NLI6 NLI5 NLI4 NLI3 NLI2  D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS khuta_sequencer
XDEC VREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7600 l=8 nf=38 ad=2204 as=2204 pd=15352 ps=15352
.ends
.param fs=10e6
.param tper={1/fs}
.param l1=0.0005 l2=-0.0005 l3=0.511 l4=-0.511 l5=0.2555 l6=-0.2555
.func tchange(i) {(i-1)*tper+tper/4+2n}
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VCMS vcms 0 {vcm}
RCM vcms vcm 1k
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
VIP inps 0 pwl(0 {vcm+l1/2}  {tchange(1)} {vcm+l1/2} {tchange(1)+0.2n} {vcm+l2/2}  {tchange(2)} {vcm+l2/2} {tchange(2)+0.2n} {vcm+l3/2}  {tchange(3)} {vcm+l3/2} {tchange(3)+0.2n} {vcm+l4/2}  {tchange(4)} {vcm+l4/2} {tchange(4)+0.2n} {vcm+l5/2}  {tchange(5)} {vcm+l5/2} {tchange(5)+0.2n} {vcm+l6/2}  )
VIN inns 0 pwl(0 {vcm-l1/2}  {tchange(1)} {vcm-l1/2} {tchange(1)+0.2n} {vcm-l2/2}  {tchange(2)} {vcm-l2/2} {tchange(2)+0.2n} {vcm-l3/2}  {tchange(3)} {vcm-l3/2} {tchange(3)+0.2n} {vcm-l4/2}  {tchange(4)} {vcm-l4/2} {tchange(4)+0.2n} {vcm-l5/2}  {tchange(5)} {vcm-l5/2} {tchange(5)+0.2n} {vcm-l6/2}  )
RIP inps inp 100
RIN inns inn 100
XADC inp inn vcm vref clk en cal t5 t4 t3 t2 t1 t0  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 khuta_adc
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
VKVDD kvdd 0 {vdd}
.tran 1n {6*tper+tper/4}
.control
set num_threads=1
save v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)  v(vref) v(xadc.topp) v(xadc.topn) v(xadc.ckc) v(xadc.xseq.start) v(xadc.qp) v(xadc.qn)  v(xadc.gps) v(xadc.gns) v(xadc.gp) v(xadc.gn) v(inp) v(inn) v(kvdd)  v(xadc.bp8h) v(xadc.bp8t) v(xadc.bp8l) v(xadc.bp7h) v(xadc.bp7l) v(xadc.bp6h) v(xadc.bp6l) v(xadc.bp5h) v(xadc.bp5l) v(xadc.bp4h) v(xadc.bp4l) v(xadc.bp3h) v(xadc.bp3l) v(xadc.bp2h) v(xadc.bp2l) v(xadc.bp1h) v(xadc.bp1l) v(xadc.bp0) v(xadc.bn8h) v(xadc.bn8t) v(xadc.bn8l) v(xadc.bn7h) v(xadc.bn7l) v(xadc.bn6h) v(xadc.bn6l) v(xadc.bn5h) v(xadc.bn5l) v(xadc.bn4h) v(xadc.bn4l) v(xadc.bn3h) v(xadc.bn3l) v(xadc.bn2h) v(xadc.bn2l) v(xadc.bn1h) v(xadc.bn1l) v(xadc.bn0)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(inp) v(inn) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)  v(vref) v(xadc.topp) v(xadc.topn) v(xadc.ckc) v(xadc.xseq.start) v(xadc.qp) v(xadc.qn)  v(xadc.bp8h) v(xadc.bp8t) v(xadc.bp8l) v(xadc.bp7h) v(xadc.bp7l) v(xadc.bp6h) v(xadc.bp6l) v(xadc.bp5h) v(xadc.bp5l) v(xadc.bp4h) v(xadc.bp4l) v(xadc.bp3h) v(xadc.bp3l) v(xadc.bp2h) v(xadc.bp2l) v(xadc.bp1h) v(xadc.bp1l) v(xadc.bp0) v(xadc.bn8h) v(xadc.bn8t) v(xadc.bn8l) v(xadc.bn7h) v(xadc.bn7l) v(xadc.bn6h) v(xadc.bn6l) v(xadc.bn5h) v(xadc.bn5l) v(xadc.bn4h) v(xadc.bn4l) v(xadc.bn3h) v(xadc.bn3l) v(xadc.bn2h) v(xadc.bn2l) v(xadc.bn1h) v(xadc.bn1l) v(xadc.bn0)
.endc
.param vdd=1.8
.param vref=1.0
.param vcm=0.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
