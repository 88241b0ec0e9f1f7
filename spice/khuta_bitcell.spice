* ARM   previous bit captured (tie high for the MSB)
* CKCB  inverse of the comparator clock
* GATE  low holds this bit's DAC drivers at reset (calibration)
.subckt khuta_bitcell ARM QP QN QNOR CKCB CLR GATE BP BN CAP NCAP PHI NLI NHI PLI VDD VSS wa=0.84 wb=0.84

* ARMING LATCH
* The bit arms in the reset phase after the previous capture, with CKC low and both
* comparator outputs back low. QNOR alone let a slow decision pass on: at mid-level it
* read as reset while the previous bit was already capturing.
XRA ARM CKCB QNOR RDY RX VDD VSS khuta_aoi31
XRB RX CLR RDY VDD VSS khuta_nor2

* DECISION LATCHES
* Each latch is blocked by the other, so a bit takes exactly one decision and the
* later decisions of the conversion pass it by.
XPA RDY QP XN BP XP VDD VSS khuta_aoi31
XPB XP CLR BP VDD VSS khuta_nor2
XNA RDY QN XP BN XN VDD VSS khuta_aoi31
XNB XN CLR BN VDD VSS khuta_nor2

* CAPTURE FLAG
XCP XP XN CAP VDD VSS khuta_nand2
XCN CAP NCAP VDD VSS khuta_inv

* PREDRIVERS
* PHI and NHI feed the fast NMOS pull-downs of the VREF halves, NLI and PLI the
* large LVT PMOS pull-ups of the ground halves, so the second stage gets the width.
XGP BP GATE GP VDD VSS khuta_nand2
XGN BN GATE GN VDD VSS khuta_nand2
XHP GP PHI VDD VSS khuta_inv wp={wa} wn={wa/2}
XHN GN NHI VDD VSS khuta_inv wp={wa} wn={wa/2}
XLN PHI NLI VDD VSS khuta_inv wp={wb} wn={wb/2}
XLP NHI PLI VDD VSS khuta_inv wp={wb} wn={wb/2}
.ends
