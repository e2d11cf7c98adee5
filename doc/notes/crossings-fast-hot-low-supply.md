# Crossings: 20 mA does not regulate at ff, 105 C and VIN 1.8 V

The corner crossings (doc/crossings.md) ran each block's shortest bench at four crossings of the
specification's ranges. Three of them passed the load-step bench (150 to 156 mV). At fast and hot with
the lowest supply (ff, 105 C, VIN 1.8 V) the level before the 20 mA edges sagged to 0.998 V and the
20 to 0 mA release peaked at 1.79 V, a deviation of 794 mV, with the release path needing 10 us to
bring VOUT back. The same bench at ff_hot with VIN 3.3 V and at slow and cold with VIN 1.8 V held.

Not mended yet. The case is kept as a pending row. The first things to probe are gate_large and the
replica current at 20 mA there, since MP2's drive path sets the large state's floor at low VIN, and
the release catch's reference, whose margin to the regulated gate level shrinks when hot.

Probing the same failure at ff_hot (VIN 3.3 V, 20 mA, schematic) showed vcn at 1.93 V and fold_b at
0.97 V: the weak diode XMNB3 that sets vcn is sized for a few microamps, so the boost of about 12 uA
hot lifted the fold nodes until the input pair's source-drain voltage was 0.08 V and the EA lost its
gain. The boost limiter was then cut from about 10 to about 3 uA, which brought the ff_hot load-step
deviation from 1100 to 175 mV (run build/runs/a4_ls_ff_hot, schematic). The crossings were run before
that change and have not been rerun; the lasting fix is a cascode bias that tracks the branch current.

The crossings were rerun after the fold-node bias of lovar_ea was lowered (doc/notes/lovar_ea-fold-node-bias.md)
and its mirror enlarged (doc/notes/lovar_ea-offset-spread.md). The load-step bench at ff, 105 C and
VIN 1.8 V then gave 183 mV, its largest deviation still on the 20 to 0 mA release, and the four
crossings gave 133 to 183 mV (`make crossings` of 2026-12-25, doc/crossings.md, schematic). The
error amplifier's own gain row misses at every crossing, as at the corners.
