* ON high is track. G is the boosted gate, GS its copy for the START logic: GS is
* held at VDD in track and follows G down once G is below VDD - Vt, so no logic gate
* ever sees the boosted level.
* Track start is staged so that the switch's gate-to-drain difference stays near the
* boost while the top plate is still far from the input: while XM2D holds BB at VSS,
* XM3 shares the boost onto G (about 0.85 VDD); then the narrow XM5 lifts BB, and G
* with it, to VIN over 1 to 7 ns, and the top plate follows. At the end of track G is
* pulled down at once through a three-device stack whose upper gate is the boosted
* plate BT, so no device of the stack sees more than VDD.
.subckt khuta_bootstrap VIN VOUT ON G GS VDD VSS

* CLOCK PHASES
* ONB drives the 4 um XM2 and XM10 and the hold delay, so the inverter is 3.36/1.68.
XIO ON ONB VDD VSS khuta_inv wp=3.36 wn=1.68
* ONDB is ONB delayed by two stages and the 34 fF of XCD, 0.24 ns (ff_hot) to 0.5 ns
* (ss_cold): the time XM3 needs to share the boost onto G. A longer delay only starts
* the lift later.
XD1 ONB D1 VDD VSS khuta_inv
XCD VSS D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.68/1.68 holds ONDB within 40 mV of VSS while BB falls under the 10 um XM2D at the
* end of track.
XD2 D1 ONDB VDD VSS khuta_inv wp=1.68 wn=1.68

* SAMPLING SWITCH
* 8 um gives about 120 ohm at ss_cold, so 3.5 pF settles in 25 ns with 100 ohm source
XMS VOUT G VIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BOOST CAPACITOR
* 200 fF against about 30 fF on G keeps the boost near 0.85 VDD
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* About 75 fF on BB takes the charge that G still draws after XM2D lets go, and sets
* with XM5 the rate of the lift.
XCBB VSS BB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HOLD PHASE CHARGE
* 2 um recharges BT to VDD well within the 75 ns of hold.
XM1 BT G VDD BT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um brings BB from VIN to VSS within about 0.1 ns at the end of track, so BT drops
* while G falls, and holds BB in hold.
XM2 BB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 um holds BB within about 50 mV of VSS while XM3 charges G at the start of track.
XM2D BB ONDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TRACK PHASE BOOST
* 3 um shares the boost onto the 30 fF of G in about 0.1 ns, inside the hold delay.
XM3 G P BT BT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.42/0.5 lifts BB slowly enough that the top plate follows G and the switch's
* gate-to-drain difference stays near the boost, and fast enough that the top plate
* is within 1 mV of a full-scale step 10 ns into track at ss_cold.
XM5 BB G VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* P drives only the gate of XM3, so 0.84 um suffices for XM7, XM7C, XM8 and XM8B.
* XM7C, gate at VSS, keeps XM7's drain above |Vtp| when P follows a dip of BB.
XM7 Y ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM7C P VSS Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8 P ON BB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8B P G BB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GATE PULL-DOWN
* In track X1 sits a threshold below G and X a threshold below VDD, so the boosted
* part of G is shared and no device of the stack sees more than VDD. At the end of
* track XM9A's gate BT is at or above G, so X1 follows G down. 4 um each opens the
* switch within 20 ps of the former pull-down of two 2 um devices.
XM9A G BT X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 X1 VDD X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 X ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE SENSE
* XMGP holds GS at VDD in track, so XMG sees G - VDD (about 1.2 V) and not
* G - (VDD - Vt). 1.26 um brings GS from VDD below 0.6 V about 80 ps after the switch
* opens at ss_cold.
XMG G VDD GS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* Minimum size: GS is not timed at the start of track.
XMGP GS ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 8 fF on GS keeps XMGP's channel charge at turn-off to some 30 mV.
XCGS VSS GS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
