# lovar_pass: gate_large undershoot on release

The first release clamp held the follower's gate (clamp_bottom) at VSS while parked and switched its bias stack on with large_on. On release the follower pulled gate_large down faster than the 50 nA stack could lift its gate, and gate_large fell from 2.5 V to 1.1 V at tt before it recovered, which would have turned MP2 hard on. The stack is now biased whenever the block is enabled, and a cap_cmim of 20 um by 20 um from clamp_bottom to VIN holds the gate while gate_large falls. gate_large now stays within 25 mV of its settled level after release in the pass bench at tt, ss_cold and ff_hot. The stack adds about 50 nA to the small-state current, which is the only current the shifter draws there.
