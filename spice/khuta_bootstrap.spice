.subckt khuta_bootstrap VIN VOUT ON G GS VDD VSS

* CLOCK PHASES
XIO ON ONB VDD VSS khuta_inv wp=3.36 wn=1.68
* ONDB lags ONB by 0.24 to 0.5 ns, the time XM3 needs to share the boost onto G.
XD1 ONB D1 VDD VSS khuta_inv
XCD VSS D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 D1 ONDB VDD VSS khuta_inv wp=1.68 wn=1.68

* SAMPLING SWITCH
XMS VOUT G VIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 120 ohm at ss_cold

* BOOST CAPACITOR
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against 30 fF on G
* About 75 fF on BB takes G's charge after XM2D lets go and sets the lift rate with XM5.
XCBB VSS BB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HOLD PHASE CHARGE
XM1 BT G VDD BT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 BB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XM2D holds BB near VSS while XM3 charges G, so the switch turns on before the top
* plate starts to move.
XM2D BB ONDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TRACK PHASE BOOST
XM3 G P BT BT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* XM5 is narrow and long so the top plate follows G and the switch's gate-to-drain
* difference stays near the boost, while settling 1 mV within 10 ns at ss_cold.
XM5 BB G VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XM7C keeps XM7's drain above |Vtp| when P follows a dip of BB.
XM7 Y ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM7C P VSS Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8 P ON BB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8B P G BB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GATE PULL-DOWN
* The stack shares the boosted part of G, so no device sees more than VDD. XM9A's
* gate is BT, which stays at or above G while G falls.
XM9A G BT X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 X1 VDD X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 X ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE SENSE
* GS is held at VDD in track, so no logic gate sees the boosted level.
XMG G VDD GS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ GS below 0.6 V 80 ps after the switch opens
XMGP GS ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 8 fF on GS keeps XMGP's channel charge at turn-off to some 30 mV.
XCGS VSS GS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
