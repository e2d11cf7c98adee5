# lovar_ea: offset spread wider than the trim range

The trim bench run by the tester procedure found two of ten mismatch samples at tt outside the trim
range: VOUT at the middle code was 1.279 V (sample 2) and 1.336 V (sample 9), while the trim reaches
only about 72 mV either way. With the tail at 0.5 uA the input pair's gm is small against the
folded branches' 2 to 5 uA, so the branch devices' current mismatch dominates the input-referred
offset. On lovar_ea alone with seeds 1 to 20 (a DC sweep of feedback from 0.45 to 0.75 V, schematic,
in a scratch script that was not kept) the offset sigma was 16.2 mV. Enlarging the PMOS mirror alone brought it to
12.1 mV and the folding sinks alone to 11.2 mV, so both contribute about equally. The mirror ran in
weak inversion (8 um by 1 um, hv), where a threshold mismatch turns into the largest current error.

Fix: the folding sinks, their diode and XMNB4 are built from 4 um by 4 um units (four times the area
at the same W/L), and the mirror is 8 um by 2 um. The sigma is now 8.5 mV on the same seeds.

A mirror of 8 um by 4 um gave 7.1 mV but was rejected. At ff_hot with no load, MP1's gate must sit
within 0.34 V of VIN, and the mirror and its cascode then both leave saturation. VOUT there rose from
1.220 V to 1.229 V with the longer mirror and to 1.222 V with the one chosen
(benches/study/ea_nodes.sp at ff_hot, schematic). That corner is short of headroom with every mirror tried, and
vout_accuracy_high stays pending for it.
