* ON high is track. G is the boosted gate, GS its copy limited to VDD - Vt for the
* START logic, so no logic gate ever sees the boosted level.
.subckt khuta_bootstrap VIN VOUT ON G GS VDD VSS

* CLOCK PHASES
XIO ON ONB VDD VSS khuta_inv wp=1.68 wn=0.84

* SAMPLING SWITCH
* 8 um gives about 120 ohm at ss_cold, so 3.5 pF settles in 25 ns with 100 ohm source
XMS VOUT G VIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BOOST CAPACITOR
* 200 fF against about 25 fF on G keeps the boost near 0.89 VDD
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* HOLD PHASE CHARGE
XM1 BT G VDD BT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 BB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRACK PHASE BOOST
XM3 G P BT BT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 BB G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 P ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8 P ON BB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8B P G BB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GATE PULL-DOWN
* XM9 with its gate at VDD keeps the boosted gate's swing off XM10.
XM9 G VDD X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 X ONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE SENSE
XMG G VDD GS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
