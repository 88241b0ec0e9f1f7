Sampling switch stress, first attempt
-------------------------------------

A short bench of one bootstrapped switch, with a full-scale step between samples and
the top plate pushed 0.5 V at the start of track as the DAC reset does, reproduced
the converter's 2.18 V gate to drain at ff_hot and 2.05 V on the gate-sense NMOS at
ss_cold. A staged boost was tried on that bench: the gate first rises to about
0.89 VDD with the boost capacitor's bottom plate held at VSS, a slow device then lifts
the bottom plate to the input, and at the end of track the bottom plate drops first,
the boost device turns off next and the gate pull-down starts last. It brought the
switch to 1.70 V and the sense device to 1.84 V, but the largest difference over every
device of the block stayed at 2.05 V at ff_hot, GS fell 0.2 to 0.6 ns later, and the
staging depends on an RC delay. It was not taken into the converter, because the whole
converter had not been run with it at every corner. Both rows stayed pending.
