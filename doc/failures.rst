Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix
that went in.

Bit cells took more than one decision
-------------------------------------

Bit 9 captured the QN decision meant for bit 8, so both halves of C8 moved and the
search ran away (code 1022 for a 0.3 V input). The decision latches were set by
their arming flag and a comparator output, and the arming flag stays set for the
rest of the conversion. Each decision latch is now blocked by the other one (an
AOI31 with the opposite latch's inverse as third input), so a bit takes exactly one
decision.

DAC steps 15 to 27 percent too large
------------------------------------

The residue moved by 551 mV for C8 and 308 mV for C7 instead of about 490 and 245 mV.
Only the switching device of each driver had been sized, and the held bottom plates
sat on minimum devices. Every top-plate step couples almost fully onto the held
plates, which then recovered with a 1.5 ns time constant. The holding device of each
half is now sized per unit as well (0.25 um LVT PMOS or 0.05 um NMOS).

Standard PMOS pull-up on VREF too weak
--------------------------------------

With 1.0 V of gate drive a standard PMOS measured 8.5 kohm um at ss_cold (1.6 kohm
um at tt), which would need about 1 mm of width for C8. The pull-ups are LVT PMOS
(L = 0.35 um, 1.2 kohm um at ss_cold).

MSB decided on the raw sample
-----------------------------

The first comparison came before the input-tracking units had returned to VREF, so
the MSB saw the unattenuated input. START is now taken from the sampled condition
and the tracking switch control together, so the comparator is clocked only once the
tracking drivers have taken over.

Gate length parameter named ln
------------------------------

ngspice reads ``ln`` inside a brace expression as the natural logarithm, and the
gate library did not load. The length parameters are named ``lenp`` and ``lenn``.

Tracking driver missing from the simulated netlist
--------------------------------------------------

The sign-off takes each listed cell and what it instantiates from its file, so a
second subcircuit in a block file that no listed cell uses is dropped. The tracking
driver is listed as a cell of its own.
