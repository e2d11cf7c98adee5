# Benches: the load sink's ratio is not 10

Every bench loads VOUT through a kit NMOS mirror (benches/lib/load.spice), whose output is taken as ten
times the bench current. Its output sits at VOUT, 1.2 V, while its diode sits at 0.38 V (tt, 0.1 mA),
and the lv devices at 0.5 um keep much of that difference as current. A DC run of the sink alone gave
these ratios at VOUT 1.2 V (scratch deck, not kept):

| bench current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 uA | 24.6 | 22.2 | 30.4 |
| 10 uA | 20.1 | 18.8 | 21.2 |
| 0.1 mA | 13.9 | 13.7 | 14.0 |
| 2 mA | 10.4 | 10.4 | 10.4 |

The load-step bench's meter agrees: its 1 mA dwell carries 1.393 mA and its 20 mA dwell 20.87 mA.
Lengthening the devices to 2 um brings 0.1 mA to 11.3, so length alone does not make the sink exact.

## Consequences

The handover and stability benches computed switch-in and switch-out from the bench current. They
printed 1.42 and 0.80 mA at tt, and the results named them within 25% of the plan's 1.2 and 0.8 mA.
Metered, the same thresholds were 1.88 and 1.16 mA (handover bench, run build/runs/v_handover_tt,
extracted), so switch-in was 57% above the plan's value. The plan's budget of 25% had no row of its
own, so nothing failed.

Loads that the benches call 1 mA and 20 mA are about 1.39 and 20.9 mA, so the step, accuracy and PSRR
rows are judged at slightly heavier loads than they name. At 105 C and zero bench current the sink still draws a few uA, so
the no-load figures at ff_hot are taken at that load. That errs on the side of the
specification and is left as it is. The stability and ringing benches place their loads as fractions of
the thresholds in bench current, which needs no conversion.

## Fix

The handover bench meters the load and reads both thresholds from it, and two project rows hold them
to 0.9 to 1.5 mA and 0.6 to 1.0 mA at every corner. In lovar_pass the threshold mirror's diode XMT0
was widened from 2 to 3 um, so that each unit carried 0.27 uA instead of 0.4 uA. The clean-clone CI
run of commit 8c2aae9 then read 1.26 and 0.74 mA at tt, 1.33 and 0.82 mA at ss_cold and 1.24 and
0.70 mA at ff_hot (extracted), but at ss_cold large_on fell at switch-out, rose again for 6 ns and
fell once more, so the bench counted two changes for that crossing, a row that had been met. The
smaller units leave the sense node less overdrive against the kick of the hysteresis switch (see
the note on the comparator kick). XMT0 is back at 2 um, the comparator changes once a crossing at
the three corners and over ten samples at tt, and the thresholds are 1.88 and 1.16 mA at tt, 1.96
and 1.24 mA at ss_cold and 1.89 and 1.14 mA at ff_hot (run build/runs/d_handover, extracted). Both
threshold rows are pending.
