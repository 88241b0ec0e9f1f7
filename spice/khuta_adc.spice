* KHUTA converter core. Net names: TOPP/TOPN are the DAC top plates, BPjH/BPjL the
* VREF and ground halves of Cj on the P side (BNj* on the N side), BP8T/BN8T the
* input-tracking units.
.subckt khuta_adc INP INN VCM VREF CLK EN CAL T5 T4 T3 T2 T1 T0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

* CONTROL INPUT BUFFERS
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

* SAMPLING
XSWP INP TOPP TRACKON GP GPS VDD VSS khuta_bootstrap
XSWN INN TOPN TRACKON GN GNS VDD VSS khuta_bootstrap

* DAC ARRAYS
XDACP TOPP BP8H BP8T BP8L BP7H BP7L BP6H BP6L BP5H BP5L BP4H BP4L BP3H BP3L BP2H BP2L BP1H BP1L BP0 VSS khuta_cdac
XDACN TOPN BN8H BN8T BN8L BN7H BN7L BN6H BN6L BN5H BN5L BN4H BN4L BN3H BN3L BN2H BN2L BN1H BN1L BN0 VSS khuta_cdac

* INPUT-TRACKING UNITS
* They follow their own input in track and return to VREF at the sampling instant,
* held at VREF throughout calibration.
XTGP INP BP8T TRK TRKB VDD VSS khuta_tgate
XTGN INN BN8T TRK TRKB VDD VSS khuta_tgate
XTDP NLI9 BP8T TRKB TRK VREF VDD VSS khuta_driver_track wp=32 wn=4.9
XTDN PLI9 BN8T TRKB TRK VREF VDD VSS khuta_driver_track wp=32 wn=4.9

* DAC DRIVERS
* VREF halves switch through the NMOS (0.15 um a unit) and ground halves through the
* LVT PMOS (1 um a unit, about 70 ps with cap high at ss_cold). The holding device
* of each half must also be strong (0.25 um LVT PMOS or 0.05 um NMOS a unit),
* because every top-plate step couples almost fully onto the held bottom plates.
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

* COMPARATOR AND TRIM
XCMP TOPP TOPN CKC QP QN AP AN VDD VSS khuta_comparator
XTRM AP AN T5I T4I T3I T2I T1I T0I CALI VDD VSS khuta_trim
XCAL TOPP TOPN VCM CALI VDD VSS khuta_calswitch

* SEQUENCER
XSEQ CLK EN CALI GPS GNS QP QN AP AN
+ BP8L BP7L BP6L BP5L BP4L BP3L BP2L BP1L BN8L BN7L BN6L BN5L BN4L BN3L BN2L BN1L
+ CKC TRACKON TRK TRKB
+ PHI9 PHI8 PHI7 PHI6 PHI5 PHI4 PHI3 PHI2 PHI1
+ NHI9 NHI8 NHI7 NHI6 NHI5 NHI4 NHI3 NHI2 NHI1
+ PLI9 PLI8 PLI7 PLI6 PLI5 PLI4 PLI3 PLI2
+ NLI9 NLI8 NLI7 NLI6 NLI5 NLI4 NLI3 NLI2
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS khuta_sequencer

* VREF DECOUPLING
* 500 pF of thin-oxide NMOS in 200 um x 8 um fingers keeps the channel ESR near 1 ohm.
XDEC VREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7600 l=8 nf=38 ad=2204 as=2204 pd=15352 ps=15352
.ends
