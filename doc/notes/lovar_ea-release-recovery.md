# lovar_ea: slow recovery after the 20 to 0 mA release

The load-step bench gave 2.8 us at tt, 2.8 us at ss_cold and 4.6 us at ff_hot from the 20 to 0 mA
release edge until VOUT stayed within 2% of its settled level (limit 2 us). After the release VOUT
falls only through the divider and the catch's discharge mirror, since MP1 is off or nearly so.

A probe of that edge (benches/study/ea_release.sp, schematic) found two limits:

- The discharge mirror was slow. XMRO's gate (20 um by 1 um, later 100 um by 1 um) was charged from
  the few tens of nA that XMCATCH passes, so at tt the discharge reached 0.8 uA 0.5 us after the edge
  with 96 nA in the catch, where the 1:100 ratio asks for 9.6 uA.
- At ff_hot gate_small stayed 0.32 to 0.35 V below VIN for microseconds after the release, with MP1
  still carrying 7 to 12 uA, about as much as the discharge took. The boost keeps the folded branches
  at about 14 uA there, and vcp, which follows them, left the PMOS mirror too little room to lift
  gate_small.

The discharge mirror is now XMRD 0.5 um by 0.45 um and XMRO 50 um by 0.45 um, a ratio of 100 at a
fifth of the gate area, which gave 1.74 us at tt and 3.12 us at ff_hot in the study. XMPB3 is
now 1 um by 8 um, so that vcp sits lower and the mirror stays in saturation while it lifts
gate_small. With XMPB3 at 2 and 4 um by 2 um the study gave 6.0 and 7.9 us at ff_hot, at 1 um by
4 um 2.45 us, and at 1 um by 8 um 2.19 us at ff_hot and 1.72 us at ss_cold. At ss_cold and 20 mA vcp
then sits 0.12 V above ground and the output cascode still has 0.7 V across it.

| attempt | change | release_recovery | corner | run | netlist |
|---|---|---|---|---|---|
| 1 | XMRO 1:100, 100 um by 1 um (the change of the note on VOUT with no load) | 2.32 us | tt | build/runs/ls_tt_a1 | schematic |
| 1 | the same with the 3 um NMOS cascodes and the vcn capacitor | 3.34 us | ff_hot | build/runs/ls_ff_a3 | schematic |
| 2 | XMRD and XMRO at 0.45 um, XMPB3 1 um by 8 um, with the 3 um cascodes | 1.78, 2.00, 2.20 us | tt, ss_cold, ff_hot | build/runs/final_loadstep | schematic |
| 2 | the same without the 3 um cascodes, which were undone (see the note on the DC gain) | 1.93, 2.24, 2.57 us | tt, ss_cold, ff_hot | build/runs/final2_loadstep | schematic |

The row is met at tt (1.93 us) and still missed at ss_cold (2.24 us) and ff_hot (2.57 us). In that
last run the largest step deviation is 157, 133 and 180 mV at tt, ss_cold and ff_hot (limit 200 mV),
against 169 mV at ff_hot with the 1:100 mirror alone, and the release peak is 1.337, 1.314 and 1.375 V
(limit 1.4 V). The remaining time at ff_hot is set by MP1's current at the highest gate voltage the
amplifier reaches while the boost decays, which the dynamic bias sets.

These changes were undone with those of the note on VOUT with no load, because with them mismatch
sample 4 read 1.2270 V at no load at tt (limit 1.218 V), a row that had been met. The release
recovery stays pending at its earlier figures.

## With the lower catch threshold

Attempt 3 of the note on VOUT with no load moved catch_ref closer to VIN, which weakened the
catch in the release. The load-step bench was run with each step of that attempt (schematic).
The settling figure is the largest over the four release edges. The release peak stayed at 1.335,
1.318 and 1.371 V at tt, ss_cold and ff_hot in every run.

| change | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|
| none (XMPR 1 um by 2 um, XMRD 1 um by 1 um, XMRO 20 um by 1 um) | 2.90 us | 3.07 us | 4.69 us | build/runs/b_ls_* |
| XMPR 4 um by 1 um | 3.64 us | | | build/runs/a1_ls_tt |
| XMPR 4 um by 1 um, XMRD 0.5 um by 0.45 um, XMRO 50 um by 0.45 um (1:100) | 3.64 us | | 5.00 us | build/runs/a1b_ls_* |
| XMPR 2 um by 2 um, the same mirror | 2.97 us | | 4.70 us | build/runs/a3_ls_* |
| XMPR 2 um by 2 um, XMRO 100 um by 0.45 um (1:200) | 2.91 us | 3.03 us | | build/runs/c_ls_* |
| XMPR 2 um by 2 um, XMRD 0.3 um by 0.45 um, XMRO 60 um by 0.45 um (1:200), not kept | 2.63 us | 2.58 us | 4.58 us | build/runs/d_ls_* |

A wider mirror at the same diode did not speed the discharge, because its gate is charged by the
catch's few nA. The narrow diode does, at a cost in matching. Its 0.135 um2 of gate spread the
discharge ratio from 140 to 350 over six mismatch seeds at 105 C, which changes only how fast the
release ends. With the drawn cells extracted that version gave 2.749, 2.695 and 4.522 us at tt,
ss_cold and ff_hot (build/runs/f_loadstep_*), against 2.738, 2.895 and 4.630 us before
(build/runs/h_loadstep). The gain seen in the schematic at tt did not carry over to the extracted
cell, whose mirror gate also carries the wiring of the twelve XMRO units, and tt is 11 ns slower.
That was not probed further. The row is still missed at every corner, and the attempt was not kept
(see the note on VOUT with no load).
