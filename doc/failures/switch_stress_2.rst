Sampling switch stress, second attempt
--------------------------------------

A bench of both switches (the bootstrap bench), with full-scale steps, top plates that
start at ground as at power-up and the DAC reset's push, showed that the convert bench's
2.20 V came from the first track after power-up, and that devices no row covered were
over the limit too: XM7 and XM8 reached 2.39 V at ff_hot because the bottom plate BB
dipped 0.4 V below ground at the start of track, and the pull-down cascode XM9 2.20 V
at ss_cold. The staged boost now holds BB at ground with a wide device on a delayed
copy of ONB, lifts it through a narrow XM5, pulls the gate down through a three-device
stack under the boosted plate, and holds GS at VDD during track. The switch's gate to
drain is 1.66 V and the sense device's drain to source 1.15 V at the worst corner. The
START inverters of the timing block still see 2.10 V at ff_hot, as before, so the
bootstrap_stress row stays pending (the third attempt below found the cause).

Several steps on the way failed:

- Releasing BB on a NAND of ON and the sensed gate never released it at ss_cold,
  because GS only reached VDD - Vt, near the gate's threshold.
- A device from BB to VIN gated by ON lifted BB before the boost had reached the gate
  and put 2.08 V on XM1, XM3 and XM9A.
- 300 fF on BB slowed its fall at the end of track, so the boosted plate stayed high
  while the gate fell (up to 2.35 V). It is now 75 fF with a 4 um XM2.
- A PMOS pulling P low during track fought XM8B and drew current from the input through
  XM5, a tracking error of 2 to 7 mV.
- A long-channel delay inverter and a NAND driving XM2 had their own nodes kicked up to
  0.7 V beyond the rails, and were replaced by a minimum inverter with a 34 fF load.
- XM5 at 0.42/1 left 2.7 mV of settling error 10 ns into track at ss_cold, so it is
  0.42/0.5.
