# lovar_pass: drive path of gate_large

MP2's drive path is slow on purpose. The shifter works in current: a 1/320 replica of MP1, switched on
with large_on, less a fixed offset of 6.5 uA (13 units of bias_shift), is mirrored into the diode XMD,
which is 1/640 of MP2. MP2 therefore conducts only once MP1 carries more than about 2 mA at tt, and
then takes the current continuously. A fast path would need its pole at three times the Cb loop's
crossover, tens of MHz, and about 1 mA of bias in the gate_large driver, so it was not pursued.

The block's first cut mirrored the excess 16 times into XMD, so that gate_large reached 0.24 V in
dropout at ss_cold. In the whole regulator that path oscillated at 20 mA (see the note on the
large-state oscillation). The mirror is now 4 units and an rppd (XRF) sits between the diode node
large_drive and MP2's gates: 30 kOhm at first, with the large path's pole near 1 MHz, now 60 kOhm
(see the note on the gate resistor's ringing). Dropout at tt reads
263 mV at 20 mA after the change (dropout bench, schematic); the ss_cold figure, where the row
applies, comes from the sign-off run.

On release a PMOS follower (XMF, 80 um) pulls large_drive from VIN to the level where XMD runs at the
density of its follower copy, leaving MP2 idling at about 5% of MP1's current at the switch-in point.
Behind XRF the fall of gate_large is slower than the plan's 50 V/us: 2.0 V/us at tt (20 to 80%, pass
bench, before the pull-up below was added). In the first cut MP2 was turned off by XMD alone, whose
current collapses as MP2 turns off, so VOUT overshot by 642 mV on the 20 to 0 mA edge. A steady
16 uA pull-up (XMU1) in the large state now turns MP2 off at a constant slew (see the note on the
turn-off overshoot).
