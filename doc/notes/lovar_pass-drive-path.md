# lovar_pass: drive path of gate_large

MP2's drive path is slow on purpose. Its dominant pole is the gate_large node itself (about 5 pF of MP2 gates) against the conductance of the diode XMD, which is 1/640 of MP2. In the study deck benches/study/pass_drive.sp at tt (schematic), the transfer from gate_small to gate_large has its pole at 5.0 MHz with 23 mA in the pass devices and at 2.6 MHz with 8.3 mA. Only tt was run. A fast path would need its pole at three times the Cb loop's crossover (tens to hundreds of MHz), which means about 1 mA of bias in the gate_large driver, so it was not pursued.

The shifter works in current, not as a voltage follower. A replica of MP1 (1/320) is switched on with large_on, a fixed offset of 6.5 uA (13 units of bias_shift) is subtracted from it, and the excess is mirrored 16 times into XMD. MP2 therefore conducts only once MP1 carries more than about 1.9 mA at tt, above the highest switch-in load, and takes the current continuously from there. The offset tracks process and temperature through the replica, and the mirror ratio makes MP2 run at four times the replica's density less the offset. That ratio is what pulls gate_large to about 0.2 V in dropout (ss_cold, VIN 1.5 V, gate_small at 0.3 V). A voltage follower with a fixed offset cannot reach it, because gate_large would sit one offset above the floor of gate_small.

The price is transconductance. At tt and 20 mA, gate_small moves gate_large with a gain of about 4 at low frequency, so the output stage's gm in the large state is several times that of one full-size device at the same current. The stability benches must show the margin with this path, because the doublet it forms (pole near 3 to 5 MHz, zero about 20 times MP1's share higher) sits close to the outer loop's crossover at load.

On release a PMOS follower (XMF, 80 um) pulls gate_large from VIN to the level where XMD runs at the density of XMS2. That leaves MP2 idling at 4.5 to 6.4% of MP1's current at the switch-in point. The follower's gate is held by a 50 nA stack that stays biased in the small state, and its drain is switched by large_on, so it draws nothing static while parked. The fall is fast at first and then slows to a subthreshold tail, so its 20 to 80% rate is 64 V/us at ss_cold but 18 V/us at tt and 2.4 V/us at ff_hot (pass bench). In a fast load step the replica mirror adds its own pull-down, which grows with MP1's overload.
