# Benches: stalled load ramps and a false pass in the stability bench

Three faults of the stability and trim benches were met while the loop was changed.

| failure | cause | fix |
|---|---|---|
| the settling transient stopped with a time step too small at the nodes load_0, load_1 or x0.xreg.xbias.good, with either integration method | the compliant sink's diode node has no conductance at zero bench current, so a ramp from zero stalls there | every bench current starts from 1 nA (10 nA of load), in the stability and ringing benches, and the settling runs with the trapezoidal method |
| at ss_cold every margin read 999 deg and passed | the operating point from the settled nodesets landed with VOUT near 0 V, the loop gain never reached unity, and the measurement returned its initial value | a loop gain with no unity crossing now stops the bench, and so does an operating point with VOUT more than 0.1 V from 1.2 V; a known-answer case covers the first |
| the trim search stopped on mismatch samples | time step too small inside the 32-code search: 5 of 30 samples with the trapezoidal method, and sample 1 at 96 us with gear | not fixed; the trapezoidal method is kept, and the tester procedure will replace the in-deck search |

The ss_cold operating point itself is not mended, so the stability rows have no value there.

## The compensation fault at ss_cold

The clean-clone CI run of the commit that undid the smaller threshold units found no operating
point in regulation for the zero-load copy at ss_cold with cb cut to a fifth (the planted
compensation fault), under any of the three settings. Every setting ended in ngspice's transient
operating point with VOUT near 0 V, so the fault's run gave no figure and the fault counted as not
caught. The settling transient of that copy had reached 1.20098 V by 45 us and held it to 150 us
(a scratch copy of the settling deck, schematic), so the copy regulates and only the operating-point
solve failed. Five further settings were tried on the zero-load copy alone (scratch copies of its
AC deck): a shunt of 1 GOhm, a gmin of 1e-15, the KLU solver, and looser tolerances (abstol 1e-11,
vntol 1e-5) with a shunt of 1 TOhm all failed; the looser tolerances with a 100 GOhm shunt and 2000
iterations converged at 1.20121 V. That setting is now tried last, after the three of before, so the
figures of copies that converged before do not change. With it the fault's stability run at ss_cold
gave 18.14 deg at zero load (a patched copy of the project, run f_ss2, extracted cells).

## Nodesets taken before the boost filter settled

With the slew assist added, the zero-load copy at ss_cold again found no operating point under any of
the four settings, and a setting with the relative tolerance loosened as well found it once and missed
it on the next netlist. The cause was in the nodesets, not the solver. At zero load MP1's sensed
current is a few nA, so the boost filter of lovar_dynamic_bias charges through a very high impedance:
its node stood at 0.305 V at 100 us, where the nodesets were taken, against 0.563 V at the operating
point. A copy settled alone to 200 us stood at 0.5105 V, and from its nodesets all four settings found
the operating point within 5 s (scratch decks from a signoff sim run of the stability bench at ss_cold,
extracted cells). The settling transient now runs to 200 us. The first setting then finds every copy
at tt, ss_cold and ff_hot, each stability run took 670 to 730 s against 770 to 1020 s before, and the
margins moved by less than 1 deg.
