KHUTA model bench: sampled noise of the bootstrapped switches on the DAC
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vonp on onlow dc 0 pulse(0 {vdd} 30n 100p 100p 30n 100n)
vonl onlow 0 0
vckc ckc 0 0
vcal cal 0 0

* INPUTS
vinp sp 0 {vcm} ac 1
vinn sn 0 {vcm}
rinp sp inp 100
rinn sn inn 100

* SWITCHES
xswp inp topp on gp gsp vdd 0 khuta_bootstrap
xswn inn topn on gn gsn vdd 0 khuta_bootstrap

* GATE HOLD
* The boot capacitor is open at DC, which leaves the gates near VDD in an operating point
* with ON high, and the switches all but off at ss_cold. Each gate is held instead at the
* level it reaches in a track phase of a short transient, through an inductor that is
* open for the noise. The hold is switched out during the transient, because the
* inductor's leakage current stalls its first step at ff_hot.
vgp holdp 0 0
vgn holdn 0 0
vhold hold 0 0
sgp holdp hp hold 0 holdswitch
sgn holdn hn hold 0 holdswitch
lgp hp gp 1e9
lgn hn gn 1e9
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* DAC ARRAYS
* The bottom plates are held by the drivers, so they are quiet nodes here.
xdacp topp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 khuta_cdac
xdacn topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 khuta_cdac

* TOP-PLATE LOAD
xcmp topp topn ckc qp qn ap an vdd 0 khuta_comparator
xtrm ap an vdd 0 0 0 0 0 0 vdd 0 khuta_trim
xcsw topp topn cm cal vdd 0 khuta_calswitch
vcmr cm 0 {vcm}

.control
set num_threads=1
save all
let supply=0
let levelp=0
let leveln=0

* BOOSTED GATES
* 30 ns of hold charge the boot capacitors, and the gates are read late in the track phase.
tran 10p 58n
let supply=v(vdd)[0]
meas tran levelp find v(gp) at=55n
meas tran leveln find v(gn) at=55n
alter vgp dc=$&levelp
alter vgn dc=$&leveln
alter vonl dc=$&supply
alter vhold dc=1

* NOISE IN TRACK
op
print v(on) v(gp) v(gn) v(inp) v(topp) v(topn)
noise v(topp,topn) vinp dec 20 1 100g
setplot noise1
wrdata ktc.dat onoise_spectrum
setplot noise2
print onoise_total
.endc

.end
