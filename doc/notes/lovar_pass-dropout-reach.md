# lovar_pass: gate_large short of dropout

With MP1 at 12 fingers and MP2 running at 1.5 times the replica's density less the offset, gate_large stopped at 0.57 V at ss_cold with VIN 1.5 V and gate_small at 0.3 V. MP1 then carries only about 1.3 times the onset current, so the excess left after the offset was too small to pull XMD's gate down. MP1 was raised to 16 fingers and the mirror ratio to 16 units (four times the density), and gate_large now reaches 0.24 V with gate_small at 0.3 V and 0.13 V with gate_small at 0.24 V, with 31 mA in the pass devices at VOUT 1.2 V (scratch DC sweep at ss_cold, VIN 1.5 V, schematic).
