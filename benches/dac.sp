KHUTA DAC testbench: each capacitor's step against its binary share of C8's step
.param vin=0.5

* SUPPLIES AND STATIC PINS
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VLO lo 0 0
VHI hi 0 {vdd}

* TOP-PLATE LOAD
* Every block on TOPP and TOPN is held as it is during a conversion: sampling and
* tracking switches off with their inputs at VCM, comparator in reset, trim bank at
* mid code (100000), calibration switches off.
XSWP vcm topp lo gp gps vdd 0 khuta_bootstrap
XSWN vcm topn lo gn gns vdd 0 khuta_bootstrap
XDACP topp bp8h bp8t bp8l bp7h bp7l bp6h bp6l bp5h bp5l bp4h bp4l bp3h bp3l bp2h bp2l bp1h bp1l bp0 0 khuta_cdac
XDACN topn bn8h bn8t bn8l bn7h bn7l bn6h bn6l bn5h bn5l bn4h bn4l bn3h bn3l bn2h bn2l bn1h bn1l bn0 0 khuta_cdac
XTGP vcm bp8t lo hi vdd 0 khuta_tgate
XTGN vcm bn8t lo hi vdd 0 khuta_tgate
XCMP topp topn ckc qp qn ap an vdd 0 khuta_comparator
XTRM ap an hi lo lo lo lo lo 0 vdd 0 khuta_trim
XCAL topp topn vcm lo vdd 0 khuta_calswitch

* PHASES
* Four sampling instants S: VCM at 5 and 55 ns, +vin at 167 ns and -vin at 244 ns. The
* top plates hold the value sampled at S, bottom plates move at S + 2 ns and every 5 ns
* after, and the top-plate difference is read 0.2 ns before each 5 ns mark:
*   slots 4 to 13    VCM, then C8 moves on a 1 and C7 to C0 on a 0 (an input just above zero)
*   slots 14 to 23   VCM, then the mirror path, C8 on a 0 and C7 to C0 on a 1
*   slots 0 and 1    +vin after the tracking units return to VREF, then after C8 on a 1
*   slots 2 and 3    -vin after the tracking units return to VREF, then after C8 on a 0
* The comparator input pair holds part of the sampled charge, and how much depends on
* its tail node, which floats in reset. In the converter the tail is pulled low at
* every decision, and the last decision of a conversion comes about 60 ns before the
* next sampling instant. So 65 ns before each of the last two sampling instants the
* switches close on VCM, the comparator takes one decision 60 ns before S, and the
* input is applied 25 ns before S, as at the start of the converter's track phase.
* With the tail that low the top-plate capacitance depends on the difference, so the
* input is read only as the small residue left after C8, which gives the gain at the
* scale of C8's own step. The steps are read first, with the tail parked high by an
* operating point taken on +vin, where the top-plate capacitance stays constant.
Vckc ckc 0 pwl(0n 0 105n 0 105.1n {vdd} 106.5n {vdd} 106.6n 0 182n 0 182.1n {vdd} 183.5n {vdd} 183.6n 0)

* SAMPLING
* An ideal switch sets the top plates and then floats them, so no switch charge enters
* the steps.
.model sample sw vt=0.5 vh=0.1 ron=1 roff=1e14
Vctl ctl 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 52n 0 52.1n {vdd} 55n {vdd} 55.1n 0 102n 0 102.1n {vdd} 167n {vdd} 167.1n 0 179n 0 179.1n {vdd} 244n {vdd} 244.1n 0)
Vsp sp 0 pwl(0n {vcm+vin/2} 2n {vcm+vin/2} 2.1n {vcm} 142n {vcm} 142.1n {vcm+vin/2} 168n {vcm+vin/2} 168.1n {vcm} 219n {vcm} 219.1n {vcm-vin/2} 245n {vcm-vin/2} 245.1n {vcm})
Vsn sn 0 pwl(0n {vcm-vin/2} 2n {vcm-vin/2} 2.1n {vcm} 142n {vcm} 142.1n {vcm-vin/2} 168n {vcm-vin/2} 168.1n {vcm} 219n {vcm} 219.1n {vcm+vin/2} 245n {vcm+vin/2} 245.1n {vcm})
SP sp topp ctl 0 sample
SN sn topn ctl 0 sample

* BOTTOM PLATES
* Reset state: H halves, tracking units and C0 on VREF, L halves on ground. A 1 takes the
* P side's H half (with its tracking units for C8) to ground and the N side's L half to
* VREF, as PHI and NLI of the bit cell drive them, and a 0 does the mirror. C0 has no L
* half, so a 1 takes BP0 alone to ground. The tracking units follow their own input
* (VCM, then VCM +- vin/2) while the switches are closed before the last two sampling
* instants.
Vbp8h bp8hs 0 pwl(0n {vref} 7n {vref} 7.1n 0 52.5n 0 52.6n {vref} 174n {vref} 174.1n 0 179.5n 0 179.6n {vref})
Rbp8h bp8hs bp8h 10
Vbp8t bp8ts 0 pwl(0n {vref} 7n {vref} 7.1n 0 52.5n 0 52.6n {vref} 102.5n {vref} 102.6n {vcm} 142n {vcm} 142.1n {vcm+vin/2} 169n {vcm+vin/2} 169.1n {vref} 174n {vref} 174.1n 0 179.5n 0 179.6n {vcm} 219n {vcm} 219.1n {vcm-vin/2} 246n {vcm-vin/2} 246.1n {vref})
Rbp8t bp8ts bp8t 10
Vbp8l bp8ls 0 pwl(0n 0 57n 0 57.1n {vref} 102.5n {vref} 102.6n 0 251n 0 251.1n {vref})
Rbp8l bp8ls bp8l 10
Vbp7h bp7hs 0 pwl(0n {vref} 62n {vref} 62.1n 0 102.5n 0 102.6n {vref})
Rbp7h bp7hs bp7h 10
Vbp7l bp7ls 0 pwl(0n 0 12n 0 12.1n {vref} 52.5n {vref} 52.6n 0)
Rbp7l bp7ls bp7l 10
Vbp6h bp6hs 0 pwl(0n {vref} 67n {vref} 67.1n 0 102.5n 0 102.6n {vref})
Rbp6h bp6hs bp6h 10
Vbp6l bp6ls 0 pwl(0n 0 17n 0 17.1n {vref} 52.5n {vref} 52.6n 0)
Rbp6l bp6ls bp6l 10
Vbp5h bp5hs 0 pwl(0n {vref} 72n {vref} 72.1n 0 102.5n 0 102.6n {vref})
Rbp5h bp5hs bp5h 10
Vbp5l bp5ls 0 pwl(0n 0 22n 0 22.1n {vref} 52.5n {vref} 52.6n 0)
Rbp5l bp5ls bp5l 10
Vbp4h bp4hs 0 pwl(0n {vref} 77n {vref} 77.1n 0 102.5n 0 102.6n {vref})
Rbp4h bp4hs bp4h 10
Vbp4l bp4ls 0 pwl(0n 0 27n 0 27.1n {vref} 52.5n {vref} 52.6n 0)
Rbp4l bp4ls bp4l 10
Vbp3h bp3hs 0 pwl(0n {vref} 82n {vref} 82.1n 0 102.5n 0 102.6n {vref})
Rbp3h bp3hs bp3h 10
Vbp3l bp3ls 0 pwl(0n 0 32n 0 32.1n {vref} 52.5n {vref} 52.6n 0)
Rbp3l bp3ls bp3l 10
Vbp2h bp2hs 0 pwl(0n {vref} 87n {vref} 87.1n 0 102.5n 0 102.6n {vref})
Rbp2h bp2hs bp2h 10
Vbp2l bp2ls 0 pwl(0n 0 37n 0 37.1n {vref} 52.5n {vref} 52.6n 0)
Rbp2l bp2ls bp2l 10
Vbp1h bp1hs 0 pwl(0n {vref} 92n {vref} 92.1n 0 102.5n 0 102.6n {vref})
Rbp1h bp1hs bp1h 10
Vbp1l bp1ls 0 pwl(0n 0 42n 0 42.1n {vref} 52.5n {vref} 52.6n 0)
Rbp1l bp1ls bp1l 10
Vbp0 bp0s 0 pwl(0n {vref} 97n {vref} 97.1n 0 102.5n 0 102.6n {vref})
Rbp0 bp0s bp0 10
Vbn8h bn8hs 0 pwl(0n {vref} 57n {vref} 57.1n 0 102.5n 0 102.6n {vref} 251n {vref} 251.1n 0)
Rbn8h bn8hs bn8h 10
Vbn8t bn8ts 0 pwl(0n {vref} 57n {vref} 57.1n 0 102.5n 0 102.6n {vcm} 142n {vcm} 142.1n {vcm-vin/2} 169n {vcm-vin/2} 169.1n {vref} 179.5n {vref} 179.6n {vcm} 219n {vcm} 219.1n {vcm+vin/2} 246n {vcm+vin/2} 246.1n {vref} 251n {vref} 251.1n 0)
Rbn8t bn8ts bn8t 10
Vbn8l bn8ls 0 pwl(0n 0 7n 0 7.1n {vref} 52.5n {vref} 52.6n 0 174n 0 174.1n {vref} 179.5n {vref} 179.6n 0)
Rbn8l bn8ls bn8l 10
Vbn7h bn7hs 0 pwl(0n {vref} 12n {vref} 12.1n 0 52.5n 0 52.6n {vref})
Rbn7h bn7hs bn7h 10
Vbn7l bn7ls 0 pwl(0n 0 62n 0 62.1n {vref} 102.5n {vref} 102.6n 0)
Rbn7l bn7ls bn7l 10
Vbn6h bn6hs 0 pwl(0n {vref} 17n {vref} 17.1n 0 52.5n 0 52.6n {vref})
Rbn6h bn6hs bn6h 10
Vbn6l bn6ls 0 pwl(0n 0 67n 0 67.1n {vref} 102.5n {vref} 102.6n 0)
Rbn6l bn6ls bn6l 10
Vbn5h bn5hs 0 pwl(0n {vref} 22n {vref} 22.1n 0 52.5n 0 52.6n {vref})
Rbn5h bn5hs bn5h 10
Vbn5l bn5ls 0 pwl(0n 0 72n 0 72.1n {vref} 102.5n {vref} 102.6n 0)
Rbn5l bn5ls bn5l 10
Vbn4h bn4hs 0 pwl(0n {vref} 27n {vref} 27.1n 0 52.5n 0 52.6n {vref})
Rbn4h bn4hs bn4h 10
Vbn4l bn4ls 0 pwl(0n 0 77n 0 77.1n {vref} 102.5n {vref} 102.6n 0)
Rbn4l bn4ls bn4l 10
Vbn3h bn3hs 0 pwl(0n {vref} 32n {vref} 32.1n 0 52.5n 0 52.6n {vref})
Rbn3h bn3hs bn3h 10
Vbn3l bn3ls 0 pwl(0n 0 82n 0 82.1n {vref} 102.5n {vref} 102.6n 0)
Rbn3l bn3ls bn3l 10
Vbn2h bn2hs 0 pwl(0n {vref} 37n {vref} 37.1n 0 52.5n 0 52.6n {vref})
Rbn2h bn2hs bn2h 10
Vbn2l bn2ls 0 pwl(0n 0 87n 0 87.1n {vref} 102.5n {vref} 102.6n 0)
Rbn2l bn2ls bn2l 10
Vbn1h bn1hs 0 pwl(0n {vref} 42n {vref} 42.1n 0 52.5n 0 52.6n {vref})
Rbn1h bn1hs bn1h 10
Vbn1l bn1ls 0 pwl(0n 0 92n 0 92.1n {vref} 102.5n {vref} 102.6n 0)
Rbn1l bn1ls bn1l 10
Vbn0 bn0s 0 pwl(0n {vref} 47n {vref} 47.1n 0 52.5n 0 52.6n {vref})
Rbn0 bn0s bn0 10

.option reltol=1e-6 vntol=1e-9 abstol=1e-14
.tran 20p 257n

.control
set num_threads=1
run
let difference = v(topp) - v(topn)
let tops = vector(24)
* Reading times (see PHASES)
let slot = 0
while slot < 24
  if slot < 4
    let at = 173.8n + 77n * floor(slot / 2) + 5n * (slot - 2 * floor(slot / 2))
  else
    if slot < 14
      let at = 6.8n + 5n * (slot - 4)
    else
      let at = 56.8n + 5n * (slot - 14)
    end
  end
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
