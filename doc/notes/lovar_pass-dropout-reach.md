# lovar_pass: gate_large short of dropout

With MP1 at 12 fingers and MP2 running at 1.5 times the replica's density less the offset, gate_large stopped at 0.57 V at ss_cold with VIN 1.5 V and gate_small at 0.3 V. MP1 then carries only about 1.3 times the onset current, so the excess left after the offset was too small to pull XMD's gate down. MP1 was raised to 16 fingers and the mirror ratio to 16 units (four times the density), and gate_large reached 0.24 V with gate_small at 0.3 V and 0.13 V with gate_small at 0.24 V, with 31 mA in the pass devices at VOUT 1.2 V (scratch DC sweep at ss_cold, VIN 1.5 V, schematic).

The mirror was later cut back to 4 units, with XRF behind it, to stop the large-state oscillation. The dropout row then read 400 mV at ss_cold (limit 300 mV), with gate_small at 0.28 V and gate_large at 0.48 V where VOUT had fallen 1%.

## Cause

The dropout bench was probed at ss_cold where VOUT had fallen 1% (VIN 1.59 V, schematic). MP1 carried 4.4 mA with its gate at the EA's floor and 0.4 V across it, so it sat in triode. Its replica XMR1 sat in triode too and carried 15.2 uA, 1.1 times MP1's current over 320. After the 4.8 uA offset, the fourfold mirror sank 39.6 uA from large_drive, of which the pull-up XMU1 supplied 10.8 uA, which left 28.8 uA in XMD and gate_large at 0.48 V.

The replica follows MP1's current, and MP1's current falls as VIN falls, because the EA's floor leaves MP1 less gate drive at a lower VIN. A linear shifter therefore drives gate_large less hard in dropout than at 20 mA with 1.8 V, and raising its gain would raise the large state's loop gain, which the large-state oscillation forbids.

## Fix

XMA, a 16 um PMOS from VOUT with its gate on gate_small, feeds the excess mirror. It conducts only once MP1's gate sits a threshold below MP1's drain, which is the condition for MP1 to leave saturation, so it tracks the pass device over the corners. With its well on VIN, its threshold falls as VIN approaches VOUT. At ss_cold and 20 mA it carries 0.1 nA with 1.8 V and 11 uA at the dropout point, so the loop in regulation does not see it.

| attempt | change | dropout at ss_cold | gate_small, gate_large | run |
|---|---|---|---|---|
| 1 | MP1 to 16 fingers, shifter mirror to 16 units (described above, later cut to 4 units) | 400 mV after the cut | 0.28 V, 0.48 V | clean-clone CI, extracted |
| 2 | XMA added, 16 um | 236.5 mV | 0.26 V, 0.28 V | build/runs/dropout_a2_ss, schematic |
| 3 | XMA cut to 4 um | 381.5 mV | 0.28 V, 0.46 V | build/runs/dropout_a3_ss, schematic |

Attempt 3 tried to shrink the small cost that XMA's gate adds to gate_small in regulation (see below), and was undone, because at the EA's floor a 4 um device passes too little current. XMA stays at 16 um.

XMA adds about 1.5 to 4 mV to every edge of the load-step bench, including the 0 to 1 mA edges where it carries no current, and release recovery grew from 2.81 to 2.90 us at tt and from 2.97 to 3.07 us at ss_cold (schematic). This is read as the capacitance of its gate on gate_small: with the 4 um device of attempt 3 the same bench gave 156.7 mV and 2.83 us at tt (build/runs/loadstep_a3_tt), against 155.9 mV and 2.81 us without XMA.

Note that the figure is now set by the undervoltage lockout rather than by the pass devices. At ss_cold the lockout dropped enable at VIN 1.43 V, and VOUT was still 1.192 V at VIN 1.432 V, so the dropout of the pass devices themselves is below the 236 mV that the row reads.
