.subckt khuta_trim AP AN T5 T4 T3 T2 T1 T0 CAL VDD VSS

* BIT INVERTERS
xinv5 T5 T5B VDD VSS khuta_trim_inv
xinv4 T4 T4B VDD VSS khuta_trim_inv
xinv3 T3 T3B VDD VSS khuta_trim_inv
xinv2 T2 T2B VDD VSS khuta_trim_inv
xinv1 T1 T1B VDD VSS khuta_trim_inv
xinv0 T0 T0B VDD VSS khuta_trim_inv
xinvc CAL CALB VDD VSS khuta_trim_inv

* SIDE SELECT
* A unit is active while its control line is low. AP takes T[4:0] when T5 is high, and AN
* takes the inverse of T[4:0] when T5 is low.
xsel_p4 T5 T4 CP4 VDD VSS khuta_trim_nand16
xsel_n4 T5B T4B CN4 VDD VSS khuta_trim_nand16
xsel_p3 T5 T3 CP3 VDD VSS khuta_trim_nand8
xsel_n3 T5B T3B CN3 VDD VSS khuta_trim_nand8
xsel_p2 T5 T2 CP2 VDD VSS khuta_trim_nand4
xsel_n2 T5B T2B CN2 VDD VSS khuta_trim_nand4
xsel_p1 T5 T1 CP1 VDD VSS khuta_trim_nand2
xsel_n1 T5B T1B CN1 VDD VSS khuta_trim_nand2
xsel_p0 T5 T0 CP0 VDD VSS khuta_trim_nand1
xsel_n0 T5B T0B CN0 VDD VSS khuta_trim_nand1

* AP BANK
xup4_0 AP CP4 VSS khuta_trim_unit
xup4_1 AP CP4 VSS khuta_trim_unit
xup4_2 AP CP4 VSS khuta_trim_unit
xup4_3 AP CP4 VSS khuta_trim_unit
xup4_4 AP CP4 VSS khuta_trim_unit
xup4_5 AP CP4 VSS khuta_trim_unit
xup4_6 AP CP4 VSS khuta_trim_unit
xup4_7 AP CP4 VSS khuta_trim_unit
xup4_8 AP CP4 VSS khuta_trim_unit
xup4_9 AP CP4 VSS khuta_trim_unit
xup4_10 AP CP4 VSS khuta_trim_unit
xup4_11 AP CP4 VSS khuta_trim_unit
xup4_12 AP CP4 VSS khuta_trim_unit
xup4_13 AP CP4 VSS khuta_trim_unit
xup4_14 AP CP4 VSS khuta_trim_unit
xup4_15 AP CP4 VSS khuta_trim_unit
xup3_0 AP CP3 VSS khuta_trim_unit
xup3_1 AP CP3 VSS khuta_trim_unit
xup3_2 AP CP3 VSS khuta_trim_unit
xup3_3 AP CP3 VSS khuta_trim_unit
xup3_4 AP CP3 VSS khuta_trim_unit
xup3_5 AP CP3 VSS khuta_trim_unit
xup3_6 AP CP3 VSS khuta_trim_unit
xup3_7 AP CP3 VSS khuta_trim_unit
xup2_0 AP CP2 VSS khuta_trim_unit
xup2_1 AP CP2 VSS khuta_trim_unit
xup2_2 AP CP2 VSS khuta_trim_unit
xup2_3 AP CP2 VSS khuta_trim_unit
xup1_0 AP CP1 VSS khuta_trim_unit
xup1_1 AP CP1 VSS khuta_trim_unit
xup0_0 AP CP0 VSS khuta_trim_unit

* AN BANK
xun4_0 AN CN4 VSS khuta_trim_unit
xun4_1 AN CN4 VSS khuta_trim_unit
xun4_2 AN CN4 VSS khuta_trim_unit
xun4_3 AN CN4 VSS khuta_trim_unit
xun4_4 AN CN4 VSS khuta_trim_unit
xun4_5 AN CN4 VSS khuta_trim_unit
xun4_6 AN CN4 VSS khuta_trim_unit
xun4_7 AN CN4 VSS khuta_trim_unit
xun4_8 AN CN4 VSS khuta_trim_unit
xun4_9 AN CN4 VSS khuta_trim_unit
xun4_10 AN CN4 VSS khuta_trim_unit
xun4_11 AN CN4 VSS khuta_trim_unit
xun4_12 AN CN4 VSS khuta_trim_unit
xun4_13 AN CN4 VSS khuta_trim_unit
xun4_14 AN CN4 VSS khuta_trim_unit
xun4_15 AN CN4 VSS khuta_trim_unit
xun3_0 AN CN3 VSS khuta_trim_unit
xun3_1 AN CN3 VSS khuta_trim_unit
xun3_2 AN CN3 VSS khuta_trim_unit
xun3_3 AN CN3 VSS khuta_trim_unit
xun3_4 AN CN3 VSS khuta_trim_unit
xun3_5 AN CN3 VSS khuta_trim_unit
xun3_6 AN CN3 VSS khuta_trim_unit
xun3_7 AN CN3 VSS khuta_trim_unit
xun2_0 AN CN2 VSS khuta_trim_unit
xun2_1 AN CN2 VSS khuta_trim_unit
xun2_2 AN CN2 VSS khuta_trim_unit
xun2_3 AN CN2 VSS khuta_trim_unit
xun1_0 AN CN1 VSS khuta_trim_unit
xun1_1 AN CN1 VSS khuta_trim_unit
xun0_0 AN CN0 VSS khuta_trim_unit

* SEARCH SHIFT
* The search settles on the highest code whose threshold is still below zero, so the
* residual would be one-sided. While CAL is high a half unit loads AN, which lowers the
* threshold by half a step for the search only and centres the residual after it. The
* AP half unit always sits depleted and only matches the wiring and junctions.
xhn AN CALB VSS khuta_trim_half
xhp AP VDD VSS khuta_trim_half

.ends khuta_trim

.subckt khuta_trim_unit G C VSS
xcap C G C VSS sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ half range 8% above its limit at ss_cold and largest step 12% below its limit at ff_hot with the 32 um input pair
.ends khuta_trim_unit

.subckt khuta_trim_half G C VSS
xcap C G C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest device, about half the unit's swing
.ends khuta_trim_half

.subckt khuta_trim_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends khuta_trim_inv

* The channel charge of every unit flows through its control line as AP falls. Each gate is
* scaled with its bit weight so that every unit sees the same drive, because a fixed-size
* pull-up made the 16-unit bit weigh 1.3 units more than the 15 below it.

.subckt khuta_trim_nand1 A B Y VDD VSS
xna Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends khuta_trim_nand1

.subckt khuta_trim_nand2 A B Y VDD VSS
xna Y A MID VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends khuta_trim_nand2

.subckt khuta_trim_nand4 A B Y VDD VSS
xna Y A MID VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends khuta_trim_nand4

.subckt khuta_trim_nand8 A B Y VDD VSS
xna Y A MID VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
.ends khuta_trim_nand8

.subckt khuta_trim_nand16 A B Y VDD VSS
xna Y A MID VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends khuta_trim_nand16
