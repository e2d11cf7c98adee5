# lovar_pass: handover time

On the 0 to 20 mA edge of the load-step bench, MP2 must carry a tenth of the load within 100 ns of the load
crossing 1.2 mA. The first cut took 184 ns at tt, 199 ns at ss_cold and 183 ns at ff_hot (schematic), and 205,
229 and 190 ns from the extracted cells.

## Where the time went

A study of the edge alone (handover study deck, schematic, tt) split the 184 ns as follows.

| stage | time | cause |
|---|---|---|
| crossing to large_on | 89 ns | the sense node idled at VIN and had to fall 0.62 V to the trip point of XMC1, and the comparator trips only at about 2.1 mA of MP1 current |
| large_on to MP2 at a tenth | 95 ns | gate_large followed large_drive through XRF from VIN, and the shifter gave MP2 current only once MP1 carried 3.4 mA |

The logic from decision to large_on took under 10 ns at every corner and was left alone.

The late trip comes from the scale of the threshold. The sense devices and the mirror in the dynamic bias deliver
1/1786 of MP1's current to the sense node, and each threshold unit copies the whole 0.4 uA of the bias block, so
three units make 1.2 uA, which the sense chain reaches near 2.1 mA. The handover and stability benches report
switch-in near 1.4 mA because they read the load from the bench current at the sink's nominal ratio of 10, while
the sink delivers 13.9 times its control current at 1 mA (load-step bench, tt).

## Changes tried

Three changes address the two stages.

- XMK4 (with XMK1 to XMK3) limits the sense node about 0.25 V above the trip point instead of VIN. Its gate sits two diodes below VIN, the first a copy of XMC1 at a tenth of its current, so the limit follows the trip point over the corners and is off at the trip point. It adds the threshold current, 1.2 uA, to the idle current.
- The release follower XMF moves from large_drive to gate_large, so that gate_large falls to the clamp level within a few nanoseconds instead of waiting for XRF.
- The offset XMB2 is cut from 6.5 uA, which moves MP2's onset from about 3.4 mA of MP1 current at tt to 2.4 mA (3.5 uA) or 1.9 mA (2 uA).

None of them is in the block now, because each attempt that shortened the handover broke a row of the handover
bench that the first cut meets. The row stays at the first cut's figures.

## Attempts

| attempt | change | tt | ss_cold | ff_hot | run, schematic |
|---|---|---|---|---|---|
| 1 | sense limit (XMK4 1 um), follower on gate_large, offset 3.5 uA | 107.6 ns | 105.6 ns | 113.1 ns | build/runs/loadstep_h1_* |
| 2 | attempt 1, XMK4 4 um, and a switch across XRF for 80 ns after large_on | 91.6 ns | 94.6 ns | not run | build/runs/study_handover_h2_* |
| 3 | attempt 1, XMK4 4 um, threshold units at 0.2 uA, offset 2 uA | 55.3 ns | 52.6 ns | 61.0 ns | build/runs/loadstep_h3_* |

Attempt 1 was undone because it broke the handover bench's row of one change per crossing. On the 200 us ramp at
tt the comparator changed state four times, two per crossing (build/runs/handover_h1_tt), where the first cut
changes once. Which of the three changes lets the comparator chatter has not been probed. Its figures in the
study of the edge alone were 108.3, 107.5 and 113.1 ns (build/runs/study_handover_h1_*).

Attempt 2 was undone. With XRF shorted, the large path's pole sat near the loop crossover again, and VOUT rang
from 1.05 V to 1.37 V at tt within the window.

Attempt 3 was undone because it broke the handover bench's mismatch row. With units of 0.2 uA, switch-in fell to
0.88 mA of load and switch-out to 0.55 mA at tt (slow-ramp study, build/runs/study_switch_in_h3_tt), and at tt
mismatch sample 1 never switched out before the bench's ramp ended at its 0.3 mA floor
(build/runs/handover_h3_tt). A unit between the two, near 0.27 uA, would put switch-in near 1.2 mA and leave the
ramp's floor clear, but it would be a fourth attempt on this row and was not simulated. Apart from that row, attempt 3 broke no row
that was run: the phase margins at tt and ff_hot rose by 1 to 5 degrees, release recovery fell from 2.8 to 2.4 us
at tt, and dropout and idle current stayed within their limits.

## Threshold units of 0.27 uA

The handover bench now reads its thresholds from the metered load (note on the load sink's ratio), which put
switch-in at 1.88 mA at tt against the plan's 1.2 mA. XMT0 widened from 2 to 3 um, so that each threshold unit
carried 0.27 uA, gave switch-in and switch-out of 1.23 and 0.78 mA at tt on the schematic and a handover time of
168.1, 177.6 and 171.8 ns at tt, ss_cold and ff_hot (build/runs/v_loadstep_*, schematic). In the clean-clone run
(extracted) the comparator glitched at switch-out at ss_cold, so the change was undone (note on the load sink's
ratio). Attempt 3 above stays the best figure of this row.
