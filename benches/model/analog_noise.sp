KHUTA model bench: comparator input noise in evaluation
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vckc ckc 0 {vdd}

* DIFFERENTIAL INPUT
vcm cm 0 {vcm}
vd d 0 0 ac 1
eip inp cm d 0 0.5
ein cm inn d 0 0.5

* COMPARATOR AND TRIM BANK AT CODE 32
xcmp inp inn ckc qp qn ap an vdd 0 khuta_comparator
xtrm ap an vdd 0 0 0 0 0 0 vdd 0 khuta_trim

* LOADS
cqp qp 0 40f  $ bit cell inputs and ready NOR
cqn qn 0 40f
cdp ap 0 2f   $ ready detector input
cdn an 0 2f

* FIRST-STAGE HOLD
* AP and AN integrate towards ground in evaluation and have no DC level of their own.
* They are held at 0.75 VDD, halfway between the precharge level and the inverters'
* switching point, through inductors that vanish above a few hertz, so the operating
* point is the one midway through the evaluation and the noise sees the bare nodes.
vhold hold 0 {0.75*vdd}
lhp hold ap 1e9
lhn hold an 1e9

* The input-referred spectrum is averaged afterwards over the first stage's integration
* window. ngspice has no periodic noise analysis, so the result is an estimate.

.control
set num_threads=1
save all
op
print v(ap) v(an)
noise v(ap,an) vd dec 20 1k 100g
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
setplot noise2
print onoise_total inoise_total
.endc

.end
