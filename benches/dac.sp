KHUTA DAC testbench: each capacitor's step against its binary share of C8's step
.param vin=0.5

* SUPPLIES AND STATIC PINS
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VLO lo 0 0
VHI hi 0 {vdd}

* TOP-PLATE LOAD
* Every block on TOPP and TOPN is held as it is during a conversion: sampling and
* tracking switches off with their inputs at VCM, comparator clock low, trim bank at mid
* code (100000), calibration switches off.
XSWP vcm topp lo gp gps vdd 0 khuta_bootstrap
XSWN vcm topn lo gn gns vdd 0 khuta_bootstrap
XDACP topp bp8h bp8t bp8l bp7h bp7l bp6h bp6l bp5h bp5l bp4h bp4l bp3h bp3l bp2h bp2l bp1h bp1l bp0 0 khuta_cdac
XDACN topn bn8h bn8t bn8l bn7h bn7l bn6h bn6l bn5h bn5l bn4h bn4l bn3h bn3l bn2h bn2l bn1h bn1l bn0 0 khuta_cdac
XTGP vcm bp8t lo hi vdd 0 khuta_tgate
XTGN vcm bn8t lo hi vdd 0 khuta_tgate
XCMP topp topn lo qp qn ap an vdd 0 khuta_comparator
XTRM ap an hi lo lo lo lo lo 0 vdd 0 khuta_trim
XCAL topp topn vcm lo vdd 0 khuta_calswitch

* SLOTS
* Every slot is 5 ns, and the top-plate difference is read 0.1 ns before its end.
*   0 to 3    sample +vin, tracking units to VREF, sample -vin, tracking units to VREF
*   4         sample VCM with every bottom plate in its reset state
*   5 to 13   C8 moves on a 1, then C7 to C0 on a 0 (an input just above zero)
*   14        reset and sample VCM again
*   15 to 23  the mirror path, C8 on a 0 and C7 to C0 on a 1

* SAMPLING
* An ideal switch sets the top plates and then floats them, so no switch charge enters
* the steps.
.model sample sw vt=0.5 vh=0.1 ron=1 roff=1e14
Vctl ctl 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0 20n 0 20.1n {vdd} 23n {vdd} 23.1n 0
+ 70n 0 70.1n {vdd} 73n {vdd} 73.1n 0)
Vsp sp 0 pwl(0 {vcm+vin/2} 10.5n {vcm+vin/2} 10.6n {vcm-vin/2} 20.5n {vcm-vin/2} 20.6n {vcm})
Vsn sn 0 pwl(0 {vcm-vin/2} 10.5n {vcm-vin/2} 10.6n {vcm+vin/2} 20.5n {vcm+vin/2} 20.6n {vcm})
SP sp topp ctl 0 sample
SN sn topn ctl 0 sample

* BOTTOM PLATES
* Reset state: H halves, tracking units and C0 on VREF, L halves on ground. A 1 takes the
* P side's H half (with its tracking units for C8) to ground and the N side's L half to
* VREF, as PHI and NLI of the bit cell drive them, and a 0 does the mirror. C0 has no L
* half, so a 1 takes BP0 alone to ground. The tracking units follow their own input
* (VCM +- vin/2) in slots 0 to 3.
Vbp8h bp8hs 0 pwl(0n {vref} 25n {vref} 25.1n 0 70.5n 0 70.6n {vref})
Rbp8h bp8hs bp8h 10
Vbp8t bp8ts 0 pwl(0n {vcm+vin/2} 5n {vcm+vin/2} 5.1n {vref} 10.5n {vref} 10.6n {vcm-vin/2} 15n {vcm-vin/2} 15.1n {vref} 25n {vref} 25.1n 0 70.5n 0 70.6n {vref})
Rbp8t bp8ts bp8t 10
Vbp8l bp8ls 0 pwl(0n 0 75n 0 75.1n {vref})
Rbp8l bp8ls bp8l 10
Vbp7h bp7hs 0 pwl(0n {vref} 80n {vref} 80.1n 0)
Rbp7h bp7hs bp7h 10
Vbp7l bp7ls 0 pwl(0n 0 30n 0 30.1n {vref} 70.5n {vref} 70.6n 0)
Rbp7l bp7ls bp7l 10
Vbp6h bp6hs 0 pwl(0n {vref} 85n {vref} 85.1n 0)
Rbp6h bp6hs bp6h 10
Vbp6l bp6ls 0 pwl(0n 0 35n 0 35.1n {vref} 70.5n {vref} 70.6n 0)
Rbp6l bp6ls bp6l 10
Vbp5h bp5hs 0 pwl(0n {vref} 90n {vref} 90.1n 0)
Rbp5h bp5hs bp5h 10
Vbp5l bp5ls 0 pwl(0n 0 40n 0 40.1n {vref} 70.5n {vref} 70.6n 0)
Rbp5l bp5ls bp5l 10
Vbp4h bp4hs 0 pwl(0n {vref} 95n {vref} 95.1n 0)
Rbp4h bp4hs bp4h 10
Vbp4l bp4ls 0 pwl(0n 0 45n 0 45.1n {vref} 70.5n {vref} 70.6n 0)
Rbp4l bp4ls bp4l 10
Vbp3h bp3hs 0 pwl(0n {vref} 100n {vref} 100.1n 0)
Rbp3h bp3hs bp3h 10
Vbp3l bp3ls 0 pwl(0n 0 50n 0 50.1n {vref} 70.5n {vref} 70.6n 0)
Rbp3l bp3ls bp3l 10
Vbp2h bp2hs 0 pwl(0n {vref} 105n {vref} 105.1n 0)
Rbp2h bp2hs bp2h 10
Vbp2l bp2ls 0 pwl(0n 0 55n 0 55.1n {vref} 70.5n {vref} 70.6n 0)
Rbp2l bp2ls bp2l 10
Vbp1h bp1hs 0 pwl(0n {vref} 110n {vref} 110.1n 0)
Rbp1h bp1hs bp1h 10
Vbp1l bp1ls 0 pwl(0n 0 60n 0 60.1n {vref} 70.5n {vref} 70.6n 0)
Rbp1l bp1ls bp1l 10
Vbp0 bp0s 0 pwl(0n {vref} 115n {vref} 115.1n 0)
Rbp0 bp0s bp0 10
Vbn8h bn8hs 0 pwl(0n {vref} 75n {vref} 75.1n 0)
Rbn8h bn8hs bn8h 10
Vbn8t bn8ts 0 pwl(0n {vcm-vin/2} 5n {vcm-vin/2} 5.1n {vref} 10.5n {vref} 10.6n {vcm+vin/2} 15n {vcm+vin/2} 15.1n {vref} 75n {vref} 75.1n 0)
Rbn8t bn8ts bn8t 10
Vbn8l bn8ls 0 pwl(0n 0 25n 0 25.1n {vref} 70.5n {vref} 70.6n 0)
Rbn8l bn8ls bn8l 10
Vbn7h bn7hs 0 pwl(0n {vref} 30n {vref} 30.1n 0 70.5n 0 70.6n {vref})
Rbn7h bn7hs bn7h 10
Vbn7l bn7ls 0 pwl(0n 0 80n 0 80.1n {vref})
Rbn7l bn7ls bn7l 10
Vbn6h bn6hs 0 pwl(0n {vref} 35n {vref} 35.1n 0 70.5n 0 70.6n {vref})
Rbn6h bn6hs bn6h 10
Vbn6l bn6ls 0 pwl(0n 0 85n 0 85.1n {vref})
Rbn6l bn6ls bn6l 10
Vbn5h bn5hs 0 pwl(0n {vref} 40n {vref} 40.1n 0 70.5n 0 70.6n {vref})
Rbn5h bn5hs bn5h 10
Vbn5l bn5ls 0 pwl(0n 0 90n 0 90.1n {vref})
Rbn5l bn5ls bn5l 10
Vbn4h bn4hs 0 pwl(0n {vref} 45n {vref} 45.1n 0 70.5n 0 70.6n {vref})
Rbn4h bn4hs bn4h 10
Vbn4l bn4ls 0 pwl(0n 0 95n 0 95.1n {vref})
Rbn4l bn4ls bn4l 10
Vbn3h bn3hs 0 pwl(0n {vref} 50n {vref} 50.1n 0 70.5n 0 70.6n {vref})
Rbn3h bn3hs bn3h 10
Vbn3l bn3ls 0 pwl(0n 0 100n 0 100.1n {vref})
Rbn3l bn3ls bn3l 10
Vbn2h bn2hs 0 pwl(0n {vref} 55n {vref} 55.1n 0 70.5n 0 70.6n {vref})
Rbn2h bn2hs bn2h 10
Vbn2l bn2ls 0 pwl(0n 0 105n 0 105.1n {vref})
Rbn2l bn2ls bn2l 10
Vbn1h bn1hs 0 pwl(0n {vref} 60n {vref} 60.1n 0 70.5n 0 70.6n {vref})
Rbn1h bn1hs bn1h 10
Vbn1l bn1ls 0 pwl(0n 0 110n 0 110.1n {vref})
Rbn1l bn1ls bn1l 10
Vbn0 bn0s 0 pwl(0n {vref} 65n {vref} 65.1n 0 70.5n 0 70.6n {vref})
Rbn0 bn0s bn0 10

.option reltol=1e-6 vntol=1e-9 abstol=1e-14
.tran 20p 120n

.control
set num_threads=1
run
let difference = v(topp) - v(topn)
let tops = vector(24)
let slot = 0
while slot < 24
  let at = (slot + 1) * 5n - 0.1n
  * meas keeps seven digits, so the rest is read against the first reading.
  meas tran coarse find difference at=$&at
  let residual = difference - coarse
  meas tran fine find residual at=$&at
  let tops[slot] = coarse + fine
  let slot = slot + 1
end

* STEPS
* Each step is the mean of the two paths, which cancels the top-plate level.
let steps = vector(9)
let k = 0
while k < 9
  let sign = -1
  if k = 8
    let sign = 1
  end
  let first = sign * (tops[12 - k] - tops[13 - k])
  let second = sign * (tops[23 - k] - tops[22 - k])
  let steps[k] = (first + second) / 2
  let k = k + 1
end

* ERROR AGAINST THE BINARY SHARE
* One LSB is the code width at the top plates (step of C8 / 256).
let lsb = steps[8] / 256
let share = steps[8]
let step_error_lsb = 0
let k = 7
while k >= 0
  let share = share / 2
  let error = abs(steps[k] - share) / lsb
  if error > step_error_lsb
    let step_error_lsb = error
  end
  let k = k - 1
end
print step_error_lsb

* TOP-PLATE READINGS FOR THE MODEL BENCH
set numdgt=12
let slot = 0
while slot < 24
  let top_$&slot = tops[slot]
  print top_$&slot
  let slot = slot + 1
end
.endc
.end
