# lovar_ea: VOUT jumped to 2.3 V at enable

At enable the NMOS cascode bias came up before the PMOS mirror, and the output cascode charged cb
(4.5 pF from VOUT to the output-side fold node) from the pass gate. gate_small fell from VIN to 1.2 V
within 20 ns, MP1 turned fully on and VOUT reached 2.3 V at tt before the loop took hold. The 1 uA
power-down pull-up on gate_small could not hold the gate against that current.

The pull-up is now 40 um wide and is released about 0.8 us after enable_vin by a slow ramp
(0.6 pF charged by a long PMOS) and two inverters, so cb charges from the pull-up while the bias
settles. The start-up from enable at tt then peaks at the settled VOUT with no overshoot.
