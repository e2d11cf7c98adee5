# Benches: stalled load ramps and a false pass in the stability bench

Three faults of the stability and trim benches were met while the loop was changed.

| failure | cause | fix |
|---|---|---|
| the settling transient stopped with a time step too small at the nodes load_0, load_1 or x0.xreg.xbias.good, with either integration method | the compliant sink's diode node has no conductance at zero bench current, so a ramp from zero stalls there | every bench current starts from 1 nA (10 nA of load), in the stability and ringing benches, and the settling runs with the trapezoidal method |
| at ss_cold every margin read 999 deg and passed | the operating point from the settled nodesets landed with VOUT near 0 V, the loop gain never reached unity, and the measurement returned its initial value | a loop gain with no unity crossing now stops the bench, and so does an operating point with VOUT more than 0.1 V from 1.2 V; a known-answer case covers the first |
| the trim search stopped on mismatch samples | time step too small inside the 32-code search: 5 of 30 samples with the trapezoidal method, and sample 1 at 96 us with gear | not fixed; the trapezoidal method is kept, and the tester procedure will replace the in-deck search |

The ss_cold operating point itself is not mended, so the stability rows have no value there.
