# lovar_ea: one cb cannot hold zero load and the loaded margins

The loaded margins (below switch-in, above switch-out, 20 mA) are set by the cb loop, whose damping
falls as 1/cb, while the zero-load margin needs cb large, because MP1's gm is smallest there. The
compensation fault (cb cut to a fifth) showed how far apart the two ends are: with 0.4 pF the loaded
margins rose to 73 to 87 deg at every corner while the zero-load margin fell to 14 to 18 deg.

A sweep of cb alone, with every other size as it is, gave these margins. The 1.2, 1.0 and 0.6 pF rows
are signoff sim runs of the stability and ringing benches on scratch copies of the project with XCB
(and, for the extracted runs, the layout script's XCB) resized, not kept. The 2 pF row is from runs
h_stability and h_ringing, the 0.4 pF rows from the planted fault's runs (the clean-clone CI run of
2026-12-25 at tt, and the run on a patched copy at ss_cold in the note on the stability bench's
robustness).

| cb | corner | netlist | no load | below switch-in | above switch-out | 20 mA | damping no load, 20 mA |
|---|---|---|---|---|---|---|---|
| 2 pF (as built) | tt | extracted | 64.4 deg | 27.5 deg | 29.2 deg | 25.7 deg | 0.60, 0.16 |
| 1.2 pF | tt | schematic | 46.0 deg | 46.7 deg | 48.5 deg | 56.5 deg | |
| 1.2 pF | tt | extracted | 44.0 deg | 42.4 deg | 44.9 deg | 38.5 deg | 0.35, 0.39 |
| 1.2 pF | ss_cold | extracted | 52.8 deg | 38.7 deg | 40.9 deg | 47.7 deg | |
| 1.2 pF | ff_hot | extracted | 75.0 deg | 48.3 deg | 51.0 deg | 39.5 deg | |
| 1.0 pF | tt | schematic | 39.0 deg | 54.0 deg | 55.9 deg | 64.1 deg | |
| 0.6 pF | tt | schematic | 23.6 deg | 74.9 deg | 76.3 deg | 81.8 deg | |
| 0.4 pF (the fault) | tt | extracted | 14.3 deg | 76.8 deg | 75.2 deg | 73.1 deg | |
| 0.4 pF (the fault) | ss_cold | extracted | 18.1 deg | 79.2 deg | 80.5 deg | 81.3 deg | |

At 1.2 pF the zero-load margin at tt falls to 44.0 deg and the zero-load damping to 0.35, both met
rows at 2 pF, while three loaded figures still miss. cb stays at 2 pF, and this sweep counts as one
more recorded attempt on the margin and damping rows.

The extracted cells cost up to 18 deg at 20 mA against the schematic at the same cb (38.5 against
56.5 deg at tt), which was not probed; the wiring capacitance on gate_small and gate_large is the
first place to look.

## Next step

The sweep points to a cb that changes with load: about 2 pF at zero load and 0.6 pF or less from a
light load upwards, for example a second section of cb switched out by a light-load flag from MP1's
sensed current in lovar_dynamic_bias. That changes the plan's compensation, which asks for one cb
with the folded branch tracking the load, so it needs its own review before it is built. The
margins between zero load and the flag's threshold, and the charge that the switched section carries
when the flag changes, are what that design must show.
