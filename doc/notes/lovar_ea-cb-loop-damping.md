# lovar_ea: cb loop ringing at 13 MHz

With cb at 4.5 pF, a 5% load step at the switch-in load (1.25 mA, small state) rang at about 13 MHz
with a damping of 0.07 (ringing bench, tt, schematic), against the 0.4 of the project's ringing rows.
The ring is the inner loop through cb. VOUT drives cb into the source of the output cascode, whose
1/gm_c with cb makes a pole at gm_c/cb, and the current reaches gate_small and MP1, which closes the
loop through the 100 pF. That loop crosses over near cb gm_p/(C_g C_L) and its damping is about

    zeta = 0.5 sqrt(gm_c C_g C_L / (cb^2 gm_p))

with gm_p the gm of MP1 and C_g the capacitance of gate_small. With about 1 uA in the cascode and
20 mS in MP1 this gives 0.05, close to what the bench read. The boost raises gm_c only at heavy load,
and the idle current of the EA cannot grow within the quiescent current budget.

benches/study/damping.sp steps the load by 5% at 0, 1.25 and 20 mA with 100 ns edges (tt, schematic, run with benches/study/run.tcl). The dampings below were read from its waveforms with the ringing bench's rule (first three extremes after the edge, a 5% band, peak-to-peak swings) by a one-off script that is not kept. "0.6 or more" is the rule's lower bound when only one extreme clears the band.

| cb | folded branch | 0 mA | 1.25 mA | 20 mA |
|---|---|---|---|---|
| 4.5 pF | 1 unit | 0.12 | 0.07 | 0.40 |
| 2 pF | 1 unit | 0.27 | 0.14 | 0.57 |
| 1 pF | 1 unit | 0.35 | 0.30 | 0.60 |
| 1 pF | 2 units, tail halved | 0.6 or more | 0.6 or more | 0.6 or more |

The last line is kept, although the ringing bench in the sign-off run later read 0.18 at zero load at tt with its own 20 uA step: cb is 1 pF and the tail is 2 uA, so that each folded branch carries two
units within the same EA current. The price is the loop's speed. The 0 to 20 mA edge of the
loadstep bench went from 157 mV to 213 mV at tt, above the 200 mV of the load-step row, and stands
as a miss.
