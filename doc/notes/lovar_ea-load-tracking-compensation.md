# lovar_ea: one cb for zero load and the switch-in load

With current-buffer compensation the outer loop's second pole is gm_p*cb/(C_g*C_L) and its crossover
beta*gm_ea/cb, while the cb loop's damping is 0.5*sqrt(gm_c*C_g*C_L/(gm_p*cb^2)). MP1's gm_p grows
about a hundred times from zero load to the switch-in load, so the folded branch that carries cb's
current must grow with it, or no single cb holds both ends. The first cut kept that branch near
2.3 uA and had 22 deg of margin at zero load and 33 deg at the handover loads.

## Attempts

All figures are from the stability and load-step benches at tt on the schematics (signoff sim,
runs build/runs/stab_tt, a2_st_tt, a3c_stability_tt and the matching load-step runs).

| attempt | change | no load | below switch-in | above switch-out | 20 mA | 0 to 20 mA step |
|---|---|---|---|---|---|---|
| first cut, sense cascode from a fixed bias | cb 1 pF, tail 2 uA, boost a fortieth of the summed sense | 22.5 deg | 32.8 deg | 33.9 deg | 52.8 deg | 190 mV |
| 1 | tail 0.5 uA, cb 2 pF, boost 1.5 times MP1's sense current into the master diode, limiter near 10 uA | oscillates | | | | VOUT 1.0 to 1.7 V after the 0 to 1 mA edge |
| 2 | as 1, boost a fortieth of MP1's sense current, release path | 68.5 deg | 27.1 deg | 27.9 deg | 39.7 deg | 147 mV |
| 3 | as 1, boost one times MP1's sense current behind a 2 MOhm, 5 pF filter, master base 0.75 uA | 80.2 deg | 34.3 deg | 35.5 deg | 43.2 deg | 152 mV |
| 3, limiter near 3 uA (extracted cells, make test) | as 3, boost limited near 3 uA after ff_hot lost regulation at 20 mA | 67.4 deg | 25.5 deg | 27.4 deg | 23.8 deg | 147 mV |

Attempt 1 failed through a loop of its own, described in the note on the boost oscillation. Attempt
3 stands with its limiter cut near 3 uA: at ff_hot a boost of about 12 uA lifted the fold nodes until
the input pair lost its headroom and 20 mA no longer regulated (note on the fast and hot crossing).
The zero-load row is met, no-load Iq is 17.3 uA at tt, and the three loaded rows are short of 45 deg.

## Loop quantities of attempt 3

Operating point of the stability bench at tt. C_g is MP1's cgg plus about 0.2 pF of the other
devices and wiring on gate_small; C_L is 100 pF; beta is 0.5. The prediction uses the two formulas
above (outer loop at zero load, cb loop's damping elsewhere, with a margin of about 100 times the
damping for damping below 0.6).

| load | gm_p (MP1) | gm_c | gm_ea | cb | predicted | simulated |
|---|---|---|---|---|---|---|
| zero | 85 uS | 49 uS | 7.6 uS | 2 pF | 67 deg (damping of the cb loop 1.2) | 80.2 deg |
| 1.26 mA, small state | 9.1 mS | 179 uS | 7.8 uS | 2 pF | damping 0.26, about 26 deg | 34.3 deg |
| 0.91 mA, large state | 7.8 mS | 168 uS | 7.8 uS | 2 pF | damping 0.28, about 28 deg | 35.5 deg |
| 20 mA | 15.6 mS (MP2 80 mS behind its gate path) | 211 uS | 8.0 uS | 2 pF | damping 0.22, about 22 deg | 43.2 deg |

The damping of 0.4 at the switch-in load needs gm_c near 430 uS, about 40 uA in the folded branch,
against the 16 uA that the limited boost gives there. The next attempt raises the limiter and the
boost ratio behind the filter, which the review of the changed loop also proposed, and checks the
EA's cascode bias at that current at ss_cold.

## Side effects

The smaller tail lowers the EA's own DC gain from 57 to 48 dB at tt (the block's own row in
signoff/lovar_ea.toml asks for 60 dB), and PSRR at 10 kHz and zero load was 55.8 dB in the review's
own AC run.
