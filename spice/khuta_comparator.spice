.subckt khuta_comparator INP INN CKC QP QN AP AN VDD VSS

* INPUT STAGE
xin_p AP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=0.48 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 15.4 um2 for mean + 3 sigma within 7.5 mV at ff_hot over ten samples; fingers of 4
xin_n AN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=0.48 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xin_p
xtail TAIL CKC VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ pair in moderate inversion; 2.5 ns at 1 mV at ss_cold with the drawn wiring
xpre_ap AP CKC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ AP above 0.85 VDD 0.5 ns after CKC falls at ss_cold, drawn
xpre_an AN CKC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeq_a AP CKC AN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalizer

* FIRST-STAGE LOAD
* These gates invert over more of the AP and AN swing at high supply and temperature, which
* weakens the trim where the input pair makes it strongest.
xload_p VDD AP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trim 9.5 mV at ss_cold, 17.1 mV at ff_hot
xload_n VDD AN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INVERTERS
xinv_pn BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold sigma 11 mV, against 20 mV at 1 um from the narrow-device term
xinv_pp BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switching point below mid-rail, for first-stage gain; 4 um for 0.6 mV at the input
xinv_nn BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_np BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH
xlat_pp LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_np LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_pn LP LN SP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_nn LN LP SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_pi SP BP FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the cross pair, so the first inverter to rise wins
xlat_ni SN BN FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The foot opens the pull-down as soon as CKC falls, because BP and BN stay high until AP and
* AN recover. Without it the node that fell is still low at the next evaluation.
xfoot FOOT CKC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_lp LP CKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LP, LN and QP, QN reset in 0.37 ns at ss_cold
xpre_ln LN CKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFERS
xout_pn QP LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_pp QP LP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 40 fF in 0.14 ns (10 to 90%) at ss_cold
xout_nn QN LN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_np QN LN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends khuta_comparator
