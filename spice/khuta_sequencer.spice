* Asynchronous sequencer. Bit k drives the DAC capacitor C(k-1).
.subckt khuta_sequencer CLK EN CAL GPS GNS QP QN AP AN
+ LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1
+ CKC TRACKON TRK TRKB
+ PHI9 PHI8 PHI7 PHI6 PHI5 PHI4 PHI3 PHI2 PHI1
+ NHI9 NHI8 NHI7 NHI6 NHI5 NHI4 NHI3 NHI2 NHI1
+ PLI9 PLI8 PLI7 PLI6 PLI5 PLI4 PLI3 PLI2
+ NLI9 NLI8 NLI7 NLI6 NLI5 NLI4 NLI3 NLI2
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

* TIMING
XTM CLK EN CAL GPS GNS CAP9 CAP0 CLR CLRB START TRACKON TRK TRKB CALB DONE VDD VSS khuta_timing

* BIT CELLS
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

* CLOCK NODE
XCB CKC CKCB VDD VSS khuta_inv wp=2.52 wn=1.26
XCG START NCAP9 NCAP8 NCAP7 NCAP6 NCAP5 NCAP4 NCAP3 NCAP2 NCAP1 NCAP0 CAP1
+ LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1
+ QP QN AP AN CLRB QNOR CKC VDD VSS khuta_clockgen

* CODE OUTPUTS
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

* Comparator output wiring to ten bit cells, estimated
CWP QP VSS 10f
CWN QN VSS 10f
.ends
