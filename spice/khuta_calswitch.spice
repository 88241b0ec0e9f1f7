.subckt khuta_calswitch TOPP TOPN VCM CAL VDD VSS

* CAL INVERTER
xinv_n CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Low-threshold devices are used because a regular gate pair is nearly off at 0.9 V at ss_cold.
* Widths are set by the 4 fF that each top plate may carry when CAL is low.

* TOPP TO VCM
xp_n TOPP CAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_p TOPP CALB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper half of the range

* TOPN TO VCM
xn_n TOPN CAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_p TOPN CALB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOPP TO TOPN
xs_n TOPP CAL TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wider than the VCM pair, since the differential path matters most
xs_p TOPP CALB TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends khuta_calswitch
