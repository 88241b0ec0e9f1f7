* The cells of bench settle
* khuta_comparator, extracted by Magic
.subckt khuta_comparator INP INN CKC QP QN AP AN VDD VSS
X0 AP CKC VDD VDD sky130_fd_pr__pfet_01v8 ad=0.34 pd=2.34 as=0.68 ps=4.68 w=2 l=0.15
X1 VDD AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.51 pd=3.68 as=0.51 ps=3.68 w=1.5 l=1
X2 AP INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.765 pd=4.84 as=0.765 ps=4.84 w=4.5 l=0.48
X3 tail CKC VSS VSS sky130_fd_pr__nfet_01v8 ad=0.374 pd=2.88 as=0.374 ps=2.88 w=1.1 l=0.15
X4 QP lp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.255 pd=1.84 as=0.255 ps=1.84 w=1.5 l=0.15
X5 VSS lp QP VSS sky130_fd_pr__nfet_01v8 ad=0.34 pd=2.68 as=0.34 ps=2.68 w=1 l=0.15
X6 VDD CKC n1 VDD sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.34 as=0.34 ps=2.68 w=1 l=0.15
X7 n1 AN lp VDD sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.34 as=0.34 ps=2.68 w=1 l=0.15
Cw0 AP VDD 1e-15
Cw1 QP VSS 2e-15
Cw2 AP lp 5e-16
.ends khuta_comparator
* khuta_trim, extracted by Magic
.subckt khuta_trim AP AN T5 T4 T3 T2 T1 T0 VDD VSS
X0 t5b T5 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X1 t5b T5 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X2 t5b AP t5b VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.48 as=0.28 ps=2.48 w=0.95 l=0.15
Cw0 AP t5b 1e-16
Cw1 t5b VSS 1e-16
.ends khuta_trim
* khuta_clockgen, extracted by Magic
.subckt khuta_clockgen START NCAP9 NCAP8 NCAP7 NCAP6 NCAP5 NCAP4 NCAP3 NCAP2 NCAP1 NCAP0 CAP1 LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1 QP QN AP AN CLRB QNOR CKC VDD VSS
X0 VDD pulseb ckn VDD sky130_fd_pr__pfet_01v8 ad=0.68 pd=4.68 as=0.68 ps=4.68 w=2 l=0.15
X1 VDD ckn cknb VDD sky130_fd_pr__pfet_01v8 ad=0.68 pd=4.68 as=0.68 ps=4.68 w=2 l=0.15
X2 VSS ckn cknb VSS sky130_fd_pr__nfet_01v8 ad=0.34 pd=2.68 as=0.34 ps=2.68 w=1 l=0.15
X3 CKC cknb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.15
X4 CKC cknb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.68 pd=4.68 as=0.34 ps=2.34 w=2 l=0.15
X5 ready QP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4284 pd=3.2 as=0.2142 ps=1.6 w=1.26 l=0.15
X6 pulseb ready VDD VDD sky130_fd_pr__pfet_01v8 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.15
X7 ckn LP8 xp9_d VSS sky130_fd_pr__nfet_01v8 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.15
X8 xp9_d NCAP8 foot VSS sky130_fd_pr__nfet_01v8 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.15
X9 foot pulseb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.15
Cw0 ckn VSS 3e-15
Cw1 ckn VDD 1e-15
Cw2 CKC cknb 5e-16
.ends khuta_clockgen
.subckt khuta_inv A Y VDD VSS wp=0.84 wn=0.42 lenp=0.15 lenn=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends
.subckt khuta_bitcell ARM QP QN QNOR CKCB CLR GATE BP BN CAP NCAP PHI NLI NHI PLI VDD VSS wa=0.84 wb=0.84
XCN CAP NCAP VDD VSS khuta_inv
.ends
