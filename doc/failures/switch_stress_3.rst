Sampling switch stress, third attempt
-------------------------------------

The bootstrap bench now takes the track control from the timing block itself, and a
post script reads every device of both switches and of the START inverters from the
simulated netlist. It showed that the 2.10 V at ff_hot is not GS above VDD but the
START inverter's output: the sensed gate switches in about 60 ps, the inverter's PMOS
is long and weak for its low threshold, and the charge through the gate-drain
capacitances pushes the output 120 mV above VDD at the start of track and 90 mV below
VSS at its end. About 40 kohm of poly resistor into each inverter and 10 fF on its
output held that to 47 mV, and the bench figure fell from 2.10 to 2.03 V. It also
made START and TRK 0.7 ns (ff_hot) to 1.45 ns (ss_cold) later. The input-tracking
units then stayed on the input 3.2 ns after the clock edge, followed the settle
bench's input step at 2 ns, and had not returned to VREF at the MSB edge:
msb_excess_lsb read 2.66 LSB at ss_cold against 0.25. A 5 fF output capacitor alone
still cost 0.67 ns at ss_cold, and a resistor alone up to 80 kohm left the output
80 mV over VDD, since the weak PMOS cannot hold it even against a slow edge. Neither
went in; the timing block is unchanged.

Analysis: at ff_hot the row's limit equals the supply, 1.98 V. Every device between
the rails sees the full supply in steady state (the boost capacitor reads 1.9801 V),
and every logic node of the switch that switches within a few hundred picoseconds is
pushed 20 to 50 mV past a rail for under 100 ps (ONB, the hold delay, the pull-down
stack: 2.00 to 2.03 V on the bench). So the row can only be met if no node ever
passes a rail, which these gates do not meet at these edge rates, and the START
inverters cannot be slowed without delaying TRK. The row stays printed as unmet with
its best figure, 2.10 V at ff_hot (1.93 V tt, 1.76 V ss_cold, bootstrap bench on the
current design). The differences that the boost itself sets hold with margin: the
switch's gate to drain 1.66 V and the sense device's drain to source 1.02 V (bench,
ff_hot).
