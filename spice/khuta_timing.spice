* Clock input, track control, bit-cell clear, START and DONE of the sequencer.
.subckt khuta_timing CLK EN CAL GPS GNS CAP9 CAP0 CLR CLRB START TRACKON TRK TRKB CALB DONE VDD VSS

* CLOCK AND MODE INPUTS
XCI1 CLK CLKI VDD VSS khuta_inv wp=1.68 wn=0.84
XCI2 CLKI CLKBUF VDD VSS khuta_inv wp=3.36 wn=1.68
XENI EN ENB VDD VSS khuta_inv
XCAI CAL CALB VDD VSS khuta_inv

* TRACK CONTROL
XTO1 CLKBUF EN CALB TON VDD VSS khuta_nand3
XTO2 TON TRACKON VDD VSS khuta_inv wp=3.36 wn=1.68

* BIT-CELL CLEAR
XCL1 CLKI EN CLR VDD VSS khuta_nand2 wp=4 wn=4
XCL2 CLR CLRB VDD VSS khuta_inv

* SAMPLED
* Each sensed gate must fall below about 0.6 V, so the inverters have a strong NMOS
* and a long PMOS. START can then never precede either sampling instant.
XGP GPS GPL VDD VSS khuta_inv wp=0.42 wn=1 lenp=0.5
XGN GNS GNL VDD VSS khuta_inv wp=0.42 wn=1 lenp=0.5
XSA CLKI EN GPL GNL SAMPB VDD VSS khuta_nand4
XSB SAMPB SAMPLED VDD VSS khuta_inv wp=1.68 wn=0.84

* TRACKING UNITS
XTK SAMPLED ENB CAL TRK VDD VSS khuta_nor3
XTKB TRK TRKB VDD VSS khuta_inv wp=1.68 wn=0.84

* START
* START waits for the tracking units' drivers to take over, so the MSB is decided
* on the attenuated sample and not on the raw one.
XST SAMPB TRK START VDD VSS khuta_nor2

* DONE
* In calibration only bit 9 decides, so its capture flag stands in for bit 0's.
XDM CAP9 CAL CAP0 CALB DONEB VDD VSS khuta_aoi22
XDB DONEB DONE VDD VSS khuta_inv wp=2.52 wn=1.26
.ends
