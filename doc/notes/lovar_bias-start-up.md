# lovar_bias: start-up ended before the reference was up

The first start-up pulled the reference's PMOS gate down through an NMOS until bias good asserted. During a 10 us
VIN ramp the NMOS diode node lagged the PMOS gate, so the replica in the bias-good detector read low current and bias
good asserted with only tens of nA flowing. The kick stopped, the reference then needed about 10 us to grow out of
that state, and the lockout, evaluated at the wrong current, let enable_vin rise at VIN 0.9 V (bias bench, tt,
schematic). A latched one-shot kick was tried next and failed differently, because the latch powered up in the
started state during the VIN ramp and the reference never left its off state.

The kick now drives about 1 uA (at 2.5 V) from VIN into the NMOS diode of the reference and stays on until bias
good asserts. With the NMOS side leading, the replica reads high until the PMOS side has caught up, so bias good
asserts only above half the nominal current.
