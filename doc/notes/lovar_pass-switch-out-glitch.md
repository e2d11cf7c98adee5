# lovar_pass: large_on glitch at switch-out

The handover bench meters the load, and with threshold units of 0.4 uA it puts switch-in at 1.88 to
1.96 mA and switch-out at 1.14 to 1.24 mA, above the specification's bands of 0.9 to 1.5 mA and
0.6 to 1.0 mA. Widening the threshold diode XMT0 from 2 to 3 um, so that each unit carries 0.27 uA,
brought both into their bands (attempt 1, note on the load sink's ratio). From the extracted cells at
ss_cold, however, large_on fell at switch-out, rose again for about 6 ns and fell once more, and the
bench counted two changes for that crossing. The schematic showed one. The block is back at 2 um and
both threshold rows stay open.

## Cause

Attempt 1 was rebuilt, and the handover deck of its sign-off run was run again with the comparator's
nets saved (ss_cold, extracted, build/runs/p1_handover_ss_cold, 1.334 and 0.818 mA, two changes a
crossing). Through the switch-out crossing sense rose steadily, by 60 mV in 150 ns, and threshold
moved by less than 15 mV, so neither turned the comparator back. The glitch was in the logic behind it.

| node | what it did |
|---|---|
| decision | fell at 3.3 V/us, the 0.5 uA of XMC2 into its load, then stood near 0.79 V, the nand's switching point, for about 150 ns |
| large_on_n | crept up from 0 to 0.87 V in that time, the inverter's switching point |
| large_on | fell to 0.887 V, rose to 0.962 V and fell to 0 V, crossing half of VIN three times in 20 ns |

The extraction gave the cause. Every net runs in a Metal3 channel across the 190 um cell, and two
neighbouring tracks couple about 16 fF there. decision lay between large_on_n (16.4 fF) and
replica_source (15.6 fF), out of about 45 fF on decision in all, so decision was held at the nand's
threshold by its own output and large_on_n rose only as fast as the 0.5 uA let it. There is no
regeneration anywhere in the path. large_on and large_on_n lie side by side too (16.6 fF). As large_on
fell to 0.887 V it dragged large_on_n, whose nand was still in its linear region, down from 0.874 to
0.855 V, below the inverter's switching point, and large_on rose again. decision rose by 9 mV in the
same 30 ns, which bias_compare beside large_on (15.8 fF) would explain, but bias_compare was not saved
in this probe. With units of 0.4 uA the same layout changes once a crossing at every corner (run
build/runs/d_handover). That run was not probed, so why the larger units escape is not known.

## Attempts

Attempts 2 and 3 kept the units of 0.27 uA and made the decision regenerative. A Schmitt trigger read
decision, its output trip drove large_on through a nor with enable_vin_n, and an inverter made
large_on_n for the replica switch alone.

| device | type, w/l (um) | drain, gate, source |
|---|---|---|
| XMH1 | PMOS 2/0.4 | trip_upper, decision, VIN |
| XMH2 | PMOS 2/0.4 | trip, decision, trip_upper |
| XMH3 | PMOS 1/0.4 | VSS, trip, trip_upper |
| XMH4 | NMOS 1/0.5 | trip_lower, decision, VSS |
| XMH5 | NMOS 1/0.5 | trip, decision, trip_lower |
| XMH6 | NMOS 0.5/0.5 | VIN, trip, trip_lower |
| XML1, XML2 | PMOS 8/0.4, in series | nor_mid and large_on, enable_vin_n and trip |
| XML3, XML4 | NMOS 2/0.5 | large_on, trip and enable_vin_n, VSS |
| XML5, XML6 | PMOS 1/0.4, NMOS 1/0.5 | inverter, large_on to large_on_n |

A DC sweep of the trigger alone (scratch deck, not kept) put its thresholds at 0.99 and 1.46 V at tt,
0.67 and 1.13 V at ss_cold and 1.38 and 1.88 V at ff_hot. The channel's tracks were reordered, so that
sense, threshold, decision and the two bias lines lay together, away from every switching track and
interleaved with VIN, the enable pair and VSS. In attempt 2 unit_source came to lie beside large_on_n,
which dragged it from 1.8 to 0.70 V at every switch-in, and at switch-out XMT4 lifted it by 1.1 V and
threshold by 40 mV through XMT3's gate. Attempt 3 moved unit_source between clamp_middle and
clamp_bottom. It then idled at 1.53 V in the large state and lifted threshold by 20 mV.

| attempt | change | switch-in at tt, ss_cold, ff_hot | switch-out | changes a crossing | run, extracted |
|---|---|---|---|---|---|
| 1 | XMT0 from 2 to 3 um | 1.26, 1.33, 1.24 mA | 0.74, 0.82, 0.70 mA | 2 at ss_cold | clean-clone CI run; build/runs/p1_handover_ss_cold |
| 2 | attempt 1, Schmitt trigger, nor and inverter, tracks reordered | 1.259, 1.331, 1.239 mA | 0.743, 0.820, 0.709 mA | 1 | build/runs/a2_handover_* |
| 3 | attempt 2, unit_source between the clamp tracks | 1.259, 1.331, 1.239 mA | 0.743, 0.820, 0.709 mA | 1 | build/runs/a3_handover_* |

In the probe of attempt 3 at ss_cold large_on fell from VIN to 0 V in 2 ns once trip flipped. sense
then dipped by 36 mV, coupled from a Metal2 column of large_on that runs beside one of sense, and
decision rose by 28 mV, 0.5 V under the trigger's rising threshold.

Both attempts were undone, because each cost a row that the block meets today.

- The stability bench found no operating point in regulation for its zero-load copy at ss_cold under
  any of its solver settings (build/runs/a3_stability_ss_cold, and copies of attempts 2 and 3 with the
  fourth setting that the bench has since gained), so pm_no_load had no value there. The
  unchanged block converges with the second setting and reads 71.96 deg. Which node stops the solve
  was not found; an operating point of that deck without solver options fell through gmin and source
  stepping to 0 V. In the small state trip_lower is held only by XMH6 running in deep subthreshold,
  a node the old nand did not have, but that was not shown to be the cause.
- In attempt 3 the mismatch run at tt stopped at sample 9 with a time step too small, at 96.3 us,
  just as decision reached the trigger's rising threshold (build/runs/a3_handover_tt_mc), so the
  hysteresis ratio over the samples had no value. The other nine samples changed once a crossing with
  ratios of 1.65 to 1.79. The same sample ran through with the gear method (scratch copy of the deck),
  and with attempt 2's netlist under the bench's own settings (1.673 and 1.066 mA, ratio 1.57), so the
  trapezoidal method loses its step at the trigger's flip depending on the parasitics.

Attempt 3's other figures are set beside those of the unchanged block below.

| figure | attempt 3, tt, ss_cold, ff_hot | unchanged block | run, extracted |
|---|---|---|---|
| step deviation | 153.1, 130.0, 163.3 mV | 154.8, 160.8, 163.8 mV | build/runs/a3_loadstep_*, f_loadstep_* |
| release peak | 1.3248, 1.3088, 1.3602 V | 1.3252, 1.3092, 1.3608 V | the same |
| release recovery | 2.733, 2.890, 4.635 us | 2.738, 2.895, 4.630 us | the same |
| handover time | 182.7, 200.0, 175.2 ns | 205.8, 230.4, 190.9 ns | the same |
| phase margin at tt, zero load, handover small, handover large, 20 mA | 64.67, 30.56, 32.53, 25.13 deg | 64.42, 27.50, 29.23, 25.72 deg | build/runs/a3_stability_tt, f_stability_tt |
| dropout at ss_cold, idle current at tt | 236.4 mV, 17.10 uA | 236.4 mV, 17.10 uA | build/runs/a3_dropout_ss_cold, a3_iq_tt, f_dropout_ss_cold, f_iq_tt |

Recovery at ff_hot grew by 5.6 ns. large_on fell 140 ns later after the 20 to 0 mA edge there,
presumably because decision has further to fall to the trigger's lower threshold, but decision was not
probed on that edge. The margin at 20 mA fell by 0.6 deg,
read as the 15 fF that the reordered channel put between gate_small and VOUT, where VIN had lain
before. The row of switch-in and switch-out has had its three attempts.
