* shaped like a convert run deck of the sign-off, cut to a few lines of each level
.include cells.spice
.subckt khuta_sequencer CLK QP QN CKC PHI9 D9 DONE VDD VSS
XTM CLK START DONE VDD VSS khuta_timing
X9 VDD QP QN CKC PHI9 VDD VSS khuta_bitcell wa=6.4 wb=25.6
XCB CKC CKCB VDD VSS khuta_inv wp=2.52 wn=1.26
XCG START CKC VDD VSS khuta_clockgen
XO9 BP9 O9 VDD VSS khuta_inv
XB9 O9 D9 VDD VSS khuta_inv wp=2.52 wn=1.26
CWP QP VSS 10f
.ends
.subckt khuta_adc INP INN VCM VREF CLK D9 DONE VDD VSS
XIC1 CAL CALX VDD VSS khuta_inv
XSWP INP TOPP TRACKON GP GPS VDD VSS khuta_bootstrap
XTDP NLI9 BP8T TRKB TRK VREF VDD VSS khuta_driver_track wp=32 wn=4.9
XDPH8 PHI9 BP8H VREF VSS khuta_driver wp=32.0 wn=19.2
XDP0 PHI1 BP0 VREF VSS khuta_driver
XCMP TOPP TOPN CKC QP QN AP AN VDD VSS khuta_comparator
XTRM AP AN T5I T4I T3I T2I T1I T0I CALI VDD VSS khuta_trim
XCAL TOPP TOPN VCM CALI VDD VSS khuta_calswitch
XSEQ CLK QP QN CKC PHI9 D9 DONE
+ VDD VSS khuta_sequencer
XDEC VREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7600 l=8
.ends
.control
save v(clk) i(vdd) i(vrefs)
run
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
meas tran ivref avg i(vrefs) from=$&tfrom to=$&tto
.endc
