# lovar_ea: offset spread wider than the trim range

The trim bench run by the tester procedure found two of ten mismatch samples at tt outside the trim
range: VOUT at the middle code was 1.279 V (sample 2) and 1.336 V (sample 9), while the trim reaches
only about 72 mV either way. With the tail at 0.5 uA the input pair's gm is small against the
folded branches' 2 to 5 uA, so the branch devices' current mismatch dominates the input-referred
offset. On lovar_ea alone with seeds 1 to 20 (a DC sweep of feedback from 0.45 to 0.75 V,
schematic, in a scratch script that was not kept) the offset sigma was 16.2 mV. Enlarging the PMOS mirror alone brought it to
12.1 mV and the folding sinks alone to 11.2 mV, so both contribute about equally. The mirror ran in
weak inversion (8 um by 1 um, hv), where a threshold mismatch turns into the largest current error.

First fix: the folding sinks, their diode and XMNB4 were built from 4 um by 4 um units (four times the
area at the same W/L), and the mirror was made 8 um by 2 um. The sigma fell to 8.5 mV on the same seeds,
but the trim bench still read VOUT at the middle code with a sigma of 36.8 mV over ten samples (1.143
to 1.250 V, run build/runs/trim_mc). In the regulator at 1 mA the boost runs the folded branches at
about three times their no-load current, while the tail stays at 0.5 uA, so the branch mismatch weighs
three times more there than in the amplifier's own bench. Sample 9 read feedback 28 mV below the
reference with VOUT at 1.143 V, the whole error coming from the amplifier.

Second fix: the sink units are 8 um by 8 um and the mirror 16 um by 4 um, again four times the area at
the same W/L, which costs no headroom. The trim bench then read VOUT at the middle code with a sigma
of 8.2 mV (1.181 to 1.208 V over ten samples, run build/runs/trim_mc2, extracted lovar_ea), and every
sample trimmed to within 2.2 mV. The cell grew from 12,869 to 21,048 um2.

The mirror first kept W/L 4 (16 um by 4 um), chosen against W/L 2 for the no-load headroom at
ff_hot. The signoff run at ff_hot then showed the 20 to 0 mA release peaking at 1.51 V, a deviation of
307 mV (limit 200), where the earlier mirror of 8 um by 1 um had given 165 mV. With the load gone,
gate_small must rise to within a few tenths of a volt of VIN, and a mirror in strong inversion left
it 0.37 V short, so MP1 kept conducting. Schematic load-step runs at ff_hot with four mirrors and
both sink sizes (scratch copies of the loadstep deck, not kept) gave 309 to 313 mV for every mirror
of W/L 4 and 169 mV for W/L 8, whatever the sinks. The mirror is now 32 um by 4 um in four fingers,
W/L 8 at sixteen times the first area: 169 mV, a release peak of 1.366 V and recovery in 4.7 us
(schematic). With this mirror the trim bench read VOUT at the middle
code with a sigma of 14.2 mV (1.189 to 1.231 V over ten samples, run build/runs/v3_trim, extracted
lovar_ea), and every sample trimmed to within 2.3 mV.
