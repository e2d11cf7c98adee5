# lovar_dynamic_bias: a higher boost limit breaks the release at ff_hot

The boost adds a multiple of MP1's sensed current, behind the 2 MOhm and 5 pF filter, to the EA's
master diode, so that the folded branch that carries cb's current, and with it gm_c, grows with MP1's
gm. With the limiter near 3 uA the boost at the switch-in load is 2.1 uA at tt, the folded branch
8.6 uA and gm_c 121 uS (benches/study/loop_op.sp, schematic), and the margins at the handover loads
and at 20 mA miss 45 deg at every corner in the extracted sign-off run. Since XMNB3 of lovar_ea was
made eight times the cascode density, the fold nodes keep the input pair its headroom at a larger
boost, so three attempts raised the limiter and the boost ratio. Every one of them improved the
margins and the dampings and broke the load-step rows at ff_hot, so the limiter stays near 3 uA.

## Attempts

Margins are from the stability bench and dampings from the ringing bench, and the release figures
from the load-step bench at ff_hot (signoff sim, one corner a run, runs under build/runs/). "sch" is
the schematic, "ext" the extracted lovar_ea and lovar_pass. The stability bench finds no operating
point at zero load at ss_cold on the schematic with any of its solver settings (VOUT at -8 mV), with
the baseline as well (run b0_stab_ss_cold), so ss_cold is given from the extracted cells only.

| attempt | change | corner | no load | below switch-in | above switch-out | 20 mA | damping below switch-in | damping above switch-out | damping at 20 mA | runs |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | ratio 1, XML 12 units (limit near 3 uA) | tt ext | 65.0 deg | 27.0 deg | 28.6 deg | 25.1 deg | 0.36 | 0.60 | 0.16 | clean-clone CI |
| baseline | | ss_cold ext | 72.4 deg | 24.8 deg | 25.8 deg | 34.1 deg | 0.27 | 0.32 | 0.25 | clean-clone CI |
| baseline | | tt sch | 66.7 deg | 30.4 deg | 31.6 deg | 40.3 deg | 0.60 | 0.60 | 0.42 | b0_stab_tt, b0_ring_tt |
| 1 | ratio 2 (XMN1 20 units), XML 40 units | tt sch | 66.5 deg | 36.9 deg | 38.3 deg | 44.3 deg | 0.60 | 0.60 | 0.60 | a1_stab_tt, a1_ring_tt |
| 1 | | tt ext | 64.9 deg | 33.6 deg | 35.5 deg | 33.3 deg | not run | not run | not run | a1x_stab_tt |
| 1 | | ss_cold ext | 72.4 deg | 31.4 deg | 32.7 deg | 44.3 deg | not run | not run | not run | a1x_stab_ss_cold |
| 1 | | ff_hot sch | 82.4 deg | 42.0 deg | 43.7 deg | 44.7 deg | not run | not run | not run | a1_stab_ff_hot |
| 2 | ratio 3 (XMN1 30 units), XML 40 units | tt sch | 66.4 deg | 38.1 deg | 39.8 deg | 44.8 deg | not run | not run | not run | a2_stab_tt |
| 2 | | tt ext | 64.8 deg | 34.9 deg | 37.1 deg | 34.2 deg | 0.60 | 0.60 | 0.38 | a2x_stab_tt, a2x_ring_tt |
| 2 | | ss_cold ext | 72.3 deg | 32.5 deg | 33.9 deg | 46.6 deg | 0.37 | 0.60 | 0.56 | a2x_stab_ss_cold, a2x_ring_ss_cold |
| 2 | | ff_hot sch | 82.4 deg | 43.9 deg | 45.9 deg | 45.5 deg | not run | not run | not run | a2_stab_ff_hot |
| 3 | ratio 1, XML 24 units | tt sch | 66.6 deg | 32.7 deg | 33.9 deg | 41.8 deg | not run | not run | not run | a3_stab_tt |

The same attempts on the load-step bench at ff_hot (schematic), against the baseline:

| attempt | step deviation (at most 200 mV) | release peak (at most 1.4 V) | release recovery | run |
|---|---|---|---|---|
| baseline | 169 mV | 1.366 V | 4.7 us | b0_ls_ff_hot |
| 1 | 1222 mV | 2.422 V | 14.9 us | a1_ls_ff_hot |
| 2 | 1890 mV | 3.091 V | 19.1 us | g_loadstep_ff_hot |
| 3 | 223 mV | 1.420 V | 6.8 us | a3_ls_ff_hot |

Attempt 2 also lowered the accuracy bench's lowest VOUT at ff_hot to 1.1689 V (at least 1.182) and
lengthened the release recovery at tt to 5.9 us, against 1.1948 V and 2.8 us with the limiter near
3 uA (runs g_accuracy_ff_hot, g_loadstep_tt, f_accuracy_ff_hot, f_loadstep_tt). All three
were undone, and the limiter stays at 12 units with a ratio of one. The dampings of attempt 2 show
what the loop gains from the boost alone: of the damping rows only the one below switch-in at ss_cold
(0.37) and the one at 20 mA at tt (0.38) stayed short, extracted.

## Cause

The filter that keeps the boost from oscillating also holds it for about 10 us after a release. At
ff_hot with attempt 1, a 20 to 0 mA release left gate_small 0.44 V below VIN while the boost was still
10 uA and the folded branch 34 uA, and MP1 kept about 50 uA into the unloaded output; gate_small came
within 0.29 V of VIN only once the boost had decayed, 10 us later. With the limiter near 3 uA the
same release left gate_small 0.31 V below VIN at a boost of 3.5 uA, and MP1 at 6 uA
(benches/study/release_probe.sp, ff_hot, schematic, build/study/a1_release_ff_hot and
b0_release_ff_hot). The EA's pmos output stack needs more source-drain voltage at the larger branch
current, so gate_small cannot reach the level that turns MP1 off at ff_hot, and the release catch does
not engage until it does. The limiter's current follows the bias block's, which is largest at ff_hot,
so every larger limit arrives there first.

Before the bench runs, two stronger boosts were probed with benches/study/loop_op.sp and not taken
further: XMN1 30 units with XML 80 units lifted VOUT to 1.2248 V just below switch-in at ff_hot, and a
limiter in strong inversion (XMB0, XMN3 and 48 units of XML at 0.5 um by 20 um) gave 15.7 uA at
ff_hot and lowered VOUT at 20 mA at ss_cold to 1.1868 V.

## Loop quantities

Operating points of the stability bench's loads, settled by a transient (benches/study/loop_op.sp,
schematic, build/study/).

| corner | limiter | boost below switch-in | folded branch | gm_c | boost at 20 mA | gm_c at 20 mA |
|---|---|---|---|---|---|---|
| tt | baseline | 2.1 uA | 8.6 uA | 121 uS | 2.6 uA | 133 uS |
| tt | attempt 2 | 6.8 uA | 22.9 uA | 217 uS | 8.3 uA | 240 uS |
| ss_cold | attempt 2 | 4.8 uA | 15.5 uA | 208 uS | 5.8 uA | 213 uS |
| ff_hot | attempt 2 | 8.9 uA | 31.1 uA | 217 uS | 11.6 uA | 247 uS |

The margin also grows more slowly with gm_c than the cb loop's formula says. From the baseline to
attempt 2 gm_c grew 1.8 times at tt and the margin below switch-in went from 30.4 to 38.1 deg, where
the formula predicts about 46 deg. The probed inner loop crosses near 300 kHz at every load, next to
the outer loop's crossover (290 kHz), so the two loops share the margin.

A larger boost can only be kept once it falls with the load as fast as MP1's current does, or once
the EA's output stack lets gate_small reach VIN at its boosted current. Both are open.

A smaller cb was tried on a copy of lovar_ea outside the sources (XCB at 32 um by 32 um, about
1.5 pF), with the boost limiter near 3 uA, on the schematic. At tt the margins were 55.7 deg at zero
load, 38.4 and 40.0 deg at the handover loads and 47.9 deg at 20 mA, and at ff_hot 79.4, 43.7, 45.4
and 48.0 deg, and the ringing bench at tt read 0.60 at every load. The load-step bench at ff_hot then gave 202.7 mV (at most 200) with a release peak of
1.3997 V, so that cb costs the step deviation there as well.
