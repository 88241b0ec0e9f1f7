* VREF-supplied bottom-plate driver. The PMOS is LVT because 1.0 V of gate drive
* leaves a standard PMOS at 0.85 kohm um at ss_cold against 0.12 kohm um for LVT.
.subckt khuta_driver IN OUT VREF VSS wp=0.42 wn=0.42
XMP OUT IN VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

* Split-gate tristate driver for the input-tracking units. INB is the inverse of the
* bit's VREF-half predriver, so the output is high (VREF) until the MSB moves down.
.subckt khuta_driver_track INB OUT DRV DRVB VREF VDD VSS wp=26 wn=4
XPG INB DRV PG VDD VSS khuta_nand2 wp=4 wn=4
XNG INB DRVB NG VDD VSS khuta_nor2 wp=3.36 wn=0.84
XMP OUT PG VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends
