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

Not fixed. The gain can come back through longer cascodes in the folded branches without touching
gm_ea, which the zero-load margin needs small.
