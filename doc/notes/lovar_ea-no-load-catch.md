# lovar_ea: VOUT high with no load at ff_hot

The accuracy bench read 1.2189 V at ff_hot (limit 1.218 V), at 3.3 V, 105 C and no load. At that
corner MP1 still carries about 10 uA with its gate 0.34 V below VIN, more than the output draws with
no load, so gate_small must rise further. There the release catch starts to conduct (XMCATCH from
gate_small, gate on catch_ref) and takes the amplifier's excess current before gate_small gets
higher. The catch's discharge mirror then holds VOUT, and it only does so with an input error large
enough to push the excess into the catch, so the catch acts as a shunt regulator of low gain.

Probe at ff_hot, code 16, no load (benches/study/ea_headroom.sp, schematic):

| quantity | value |
|---|---|
| VOUT at 0 mA and at 1 mA | 1.2189 V and 1.2011 V |
| feedback less reference at 0 mA | 9.5 mV |
| gate_small below VIN | 0.343 V |
| MP1 current | 11.1 uA |
| XMCATCH current and VOUT discharge (1:20) | 64 nA and 1.45 uA |

A weaker catch (XMCATCH 1 um by 2 um) or a lower catch threshold (XMPR 4 um by 1 um) kept the catch
off and gave 1.2048 V and 1.2043 V at no load, but with XMCATCH weaker the 20 to 0 mA release at tt
took 3.5 us in place of 2.75 us (benches/study/ea_release.sp, scratch netlists, not kept). A larger
discharge ratio raises the shunt's gain instead and also speeds the release: 1:60 gave 1.2164 V and
1:100 gave 1.2148 V at no load, with the tt release at 2.42 us and 2.24 us in the same study.

| attempt | change | figure | corner | run | netlist |
|---|---|---|---|---|---|
| 1 | XMRO 100 um by 1 um (1:100) | vout_accuracy_high 1.2148 V | ff_hot | build/runs/acc_ff_a1 | schematic |
| 2 | with the changes of the note on the release recovery (XMRO 50 um by 0.45 um, XMRD 0.5 um by 0.45 um, 1:100, XMPB3 1 um by 8 um) and the 3 um cascodes, later undone | vout_accuracy_high 1.2141 V | ff_hot | build/runs/final_acc_ff_hot | schematic |
| 2 | the same without the 3 um cascodes | vout_accuracy_high 1.2158 V | ff_hot | build/runs/final2_acc_ff_hot | schematic |

The catch still conducts with no load at ff_hot, and the residue grows at 105 C in mismatch samples
whose catch threshold or MP1 lies to the other side (see the note on mismatch sample 4). A catch that
does not depend on a gate-to-VIN threshold, for example one keyed on a replica of MP1's current, would
remove the conflict, but it was not tried.

## Undone

With attempt 2 in place the accuracy bench over mismatch read 1.2270 V at tt sample 4 (limit 1.218 V,
met at 1.2135 V before), from 1.218 to 1.227 V at no load at every temperature and supply, against
1.1965 V at 1 mA (run build/runs/c_acc_mc, extracted, together with the lovar_pass changes of the
notes on dropout reach and handover time). That sample's untrimmed VOUT was 1.1655 V, so it was
trimmed up seven codes. The cause was not probed. Because the mismatch row had been met, attempt 2
was undone and lovar_ea is back at its earlier sizes; vout_accuracy_high at ff_hot and the release
recovery stay pending.
