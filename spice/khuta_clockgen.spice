* CKN is the dynamic clock node, high while the comparator is in reset. START and
* the bit paths discharge it through one foot; the recharge pulse raises it.
* LPk and LNk are the ground-half bottom plates of Ck, which rise to VREF when Ck moves.
.subckt khuta_clockgen START NCAP9 NCAP8 NCAP7 NCAP6 NCAP5 NCAP4 NCAP3 NCAP2 NCAP1 NCAP0 CAP1
+ LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1
+ QP QN AP AN CLRB QNOR CKC VDD VSS

* RECHARGE AND HOLD
XMR CKN PULSEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT CKN CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMK CKN CKNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FOOT
* The foot opens for the whole recharge pulse, so no path ever fights the pull-up.
XMF FOOT PULSEB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* START PATH, CLOSED BY BIT 9
XS1 CKN START S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 S1 NCAP9 FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT PATHS
* Each opens when the rising bottom plate of the capacitor just switched turns its
* detector on, and closes when the next bit is captured.
XP9 CKN LP8 LN8 NCAP8 FOOT VSS khuta_clockgen_path
XP8 CKN LP7 LN7 NCAP7 FOOT VSS khuta_clockgen_path
XP7 CKN LP6 LN6 NCAP6 FOOT VSS khuta_clockgen_path
XP6 CKN LP5 LN5 NCAP5 FOOT VSS khuta_clockgen_path
XP5 CKN LP4 LN4 NCAP4 FOOT VSS khuta_clockgen_path
XP4 CKN LP3 LN3 NCAP3 FOOT VSS khuta_clockgen_path
XP3 CKN LP2 LN2 NCAP2 FOOT VSS khuta_clockgen_path
XP2 CKN LP1 LN1 NCAP1 FOOT VSS khuta_clockgen_path

* C0 is one unit and settles within picoseconds, so bit 1 opens on its capture flag.
XB1 CKN CAP1 B1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 B1 NCAP0 FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR CLOCK
* Fanout of about 2.5 a stage, because the drawn CKN and CKC wiring doubled the
* clock edges with the first sizes.
XC1 CKN CKNB VDD VSS khuta_inv wp=2 wn=1
XC2 CKNB CK2 VDD VSS khuta_inv wp=5.04 wn=2.52
XC3 CK2 CKC VDD VSS khuta_inv wp=8 wn=4

* READY DETECT
* QP and QN see mirrored gates, because an unequal Miller load on the comparator
* outputs was seen to bias decisions in the loop by a few millivolts.
* The NAND falls only with both first-stage outputs above about 0.85 VDD, which
* ends the pulse only once the comparator holds no memory of its decision. A
* standard PMOS would let it fall at VDD - |Vtp|, near 0.75 VDD, so its pull-ups
* are LVT against a weak NMOS stack.
XAH AP AN AHIB VDD VSS khuta_clockgen_ready
XRD QP QN AHIB READY VDD VSS khuta_clockgen_nor3
XQN QP QN QNOR VDD VSS khuta_clockgen_nor2

* PULSE LATCH
XPX QP QN PULSE PX VDD VSS khuta_clockgen_nor3
XPL READY PX PULSE VDD VSS khuta_nor2 wp=3.36 wn=1
XPB PULSE PULSEB VDD VSS khuta_inv wp=6 wn=3
.ends

* One bit path: detector pair on the two ground halves, then the close switch.
.subckt khuta_clockgen_path CKN GP GN NCAP FOOT VSS
XDP CKN GP D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN CKN GN D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL D NCAP FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Two mirrored NMOS stacks of doubled length, so AP and AN see equal loads
.subckt khuta_clockgen_ready AP AN Y VDD VSS
XPA Y AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA1 Y AP N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1 N1 AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2 Y AN N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA2 N2 AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* NOR2 with QP and QN in both stack positions
.subckt khuta_clockgen_nor2 A B Y VDD VSS
XPA1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB1 Y B N1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB2 N2 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA2 Y A N2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* NOR3 with C on top and A, B mirrored below it. The 1 um pull-downs start the recharge
* pulse within a gate delay of a decision.
.subckt khuta_clockgen_nor3 A B C Y VDD VSS
XPC N0 C VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XPA1 N1 A N0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPB1 Y B N1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPB2 N2 B N0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPA2 Y A N2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
