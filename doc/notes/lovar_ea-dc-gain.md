# lovar_ea: DC gain below its own row, and a jump at ss_cold

The EA's own row in signoff/lovar_ea.toml asks for 60 dB from feedback to gate_small with MP1's gate
as the load. The drawn cell's first configuration measured 57.4 dB at tt before the loop change; with
the tail cut from 2 to 0.5 uA for the zero-load margin, gm_ea fell about four times and the gain to
49.3 dB at tt and 48.2 dB at ff_hot (ea bench, schematic, build/runs/ea_tt and ea_ff_hot).

At ss_cold the block's DC transfer jumps: the output crosses 0.2 V around its balance point within
one 10 uV step of the input, at an input offset of about -30 mV, and an operating point at the balance
lands about 0.65 V away from the swept one. The bench now reads the gain from the sweep over 0.2 V of
output and stops without a figure where the output jumps, so the row shows no value at ss_cold rather
than a false one. The cause has not been found yet; the release catch and the PMOS cascode bias at
1.8 V are the first places to probe.

Probing the sweep point by point at ss_cold (schematic, scratch copies of the bench's deck, not kept)
showed that the transfer does not jump at the balance. gate_small stays near 0.07 V up to a feedback
voltage of 0.595 V and rises to 1.57 V by 0.605 V, but isolated sweep points below the balance (0.495
and 0.58 V, and 0.5703 V in the bench's 10 uV sweep) converge on a second solution with gate_small
at 0.8 to 1.3 V. The bench took its first crossing, which was one of those points. It now takes the
last crossing of each level and gives 51.5 dB at ss_cold (schematic), with the offset and gain of the
real transition. The second solution itself has not been explained.

After the matching change of lovar_ea-offset-spread.md the gain is 50.5 dB at tt and 48.3 dB at
ff_hot (signoff run of signoff/lovar_ea.toml, extracted), still short of the row.

Longer NMOS cascodes raise the gain without touching gm_ea, which the zero-load margin needs small. The ea bench run on scratch copies of the netlist (schematic) showed that the NMOS
output cascode set the output resistance. At tt, cascodes of 1, 1.5, 2 and 3 um (at the same W/L of
8) gave 59.4, 63.8, 66.7 and 70.2 dB against 52.3 dB at 0.5 um, while a PMOS cascode of 1 um added
nothing. At ff_hot 2 um gave 60.7 dB and 3 um 62.8 dB.

The longer cascodes slow the load step. The 0 to 20 mA edge at ff_hot gave 169, 176, 188 and 218 mV
for cascodes of 0.5, 1, 1.5 and 3 um (loadstep deck on scratch netlists, schematic). A likely path is
the cascodes' gate capacitance, which couples the fold nodes into vcn when cb pulls them down on the
step. 2 pF from vcn to VSS (XCV) brought the 3 um cascodes back to 184 mV.

| attempt | change | ea_dc_gain tt, ss_cold, ff_hot | side effect | run | netlist |
|---|---|---|---|---|---|
| 1 | XMNC1 and XMNC2 24 um by 3 um | 70.2, 67.8, 62.8 dB | step deviation 218 mV at ff_hot (limit 200), build/runs/ls_ff_a2 | scratch netlists | schematic |
| 2 | the same and XCV, 2 pF from vcn to VSS | 70.2, 67.8, 62.8 dB | step deviation 184 mV at ff_hot, build/runs/ls_ff_a3 | build/runs/ea_a2_ext | extracted |

With the release changes of the note on the release recovery and the 3 um cascodes, the step
deviation was 187 mV at tt and 192 mV at ff_hot (build/runs/final_loadstep, schematic) and the gain
70.7, 68.1 and 63.0 dB at tt, ss_cold and ff_hot (build/runs/final_ea_ext, extracted). The transfer at
ss_cold showed no jump with the longer cascodes. The stability bench then read the phase margins
below switch-in, above switch-out and at 20 mA as 21.7, 23.5 and 17.6 deg at tt and 18.3, 19.1 and
27.7 deg at ss_cold (build/runs/final_stab_tt_ext and final_stab_ss_ext, extracted), against 27.0,
28.6, 25.1 and 24.8, 25.8, 34.1 deg before. On the schematic at tt the same three margins were 23.3,
24.6 and 34.2 deg with the 3 um cascodes, 30.8, 32.1 and 40.3 deg with the release changes alone, and
30.4, 31.6 and 40.3 deg before any change (scratch copies of the netlist). The longer cascodes cost
those margins, which must not fall, so both attempts were undone and the cascodes are 4 um by 0.5 um
again. The row stays missed at about 50 dB.

A longer cascode that keeps the inner loop's damping would need the loop through cb studied with it,
which was not done.

## Attempt 3: the output cascode alone

The cascode that carries cb's current (XMNC2) sets the output resistance, while XMNC1 only serves the
mirror side, so the third attempt lengthened XMNC2 alone to 2 um (16 um wide, W/L 8) and left XMNC1,
vcn and cb as they are. The ea bench gave 66.7 dB at tt and 60.6 dB at ff_hot (schematic; at ss_cold
the schematic's transient operating point stopped with a time step too small) and 64.95 dB at ss_cold
(extracted). The stability bench at tt (extracted) then read 64.9 deg at zero load and 9.2, 10.6 and
5.5 deg below switch-in, above switch-out and at 20 mA, against 27.5, 29.2 and 25.7 deg. In weak
inversion the cascode's gm follows its current and not its size, so the loss comes from the 32 um2
of gate on fold_b, the node where cb's current enters, which adds a pole inside the cb loop. The
attempt was not kept. Runs: signoff sim of the ea and stability benches on a scratch copy of the
project, not kept.

| attempt | change | ea_dc_gain tt, ss_cold, ff_hot | side effect | netlist |
|---|---|---|---|---|
| 3 | XMNC2 alone 16 um by 2 um | 66.7, 64.95, 60.6 dB | loaded margins 9.2, 10.6 and 5.5 deg at tt | schematic (tt, ff_hot), extracted (ss_cold and the margins) |

The three attempts show that the gain cannot come from a longer cascode in the cb loop's path without
breaking that loop. A gain-boosted output cascode would need its amplifier's input at fold_b, which
sits at 0.13 to 0.4 V, below the threshold of an NMOS input, so it was not tried.

