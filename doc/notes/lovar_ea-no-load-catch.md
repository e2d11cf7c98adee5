# lovar_ea: VOUT high with no load at ff_hot

The accuracy bench read 1.2189 V at ff_hot (limit 1.218 V), at 3.3 V, 105 C and no load. At that
corner MP1 still carries about 10 uA with its gate 0.34 V below VIN, more than the output draws with
no load, so gate_small must rise further. There the release catch starts to conduct (XMCATCH from
gate_small, gate on catch_ref) and takes the amplifier's excess current before gate_small gets
higher. The catch's discharge mirror then holds VOUT, and it only does so with an input error large
enough to push the excess into the catch, so the catch acts as a shunt regulator of low gain.

Probe with no load, code 16 (benches/study/ea_headroom.sp, schematic, XMPR 1 um by 2 um):

| quantity | ff_hot | tt at 3.3 V and 105 C |
|---|---|---|
| VOUT at 0 mA and at 1 mA | 1.2189 V and 1.2011 V | 1.2080 V and 1.2012 V |
| feedback less reference at 0 mA | 9.5 mV | 4.0 mV |
| catch_ref below VIN | 0.864 V | 0.897 V |
| gate_small below VIN | 0.343 V | 0.368 V |
| MP1 current | 11.1 uA | 5.13 uA |
| XMCATCH current and VOUT discharge (1:20) | 64 nA and 1.45 uA | 17 nA and 0.37 uA |

## What sets the take-over point

XMCATCH's source is gate_small and its gate is catch_ref, one XMPR drop below VIN at a fixed 0.5 uA.
In weak inversion its current is about the reference current, scaled by the ratio of the two W/L,
times exp(-Vd/UT), where Vd is the drop from VIN to gate_small. The drop at which the catch takes
over is therefore set by the two sizes and the reference current, and it does not follow the PMOS
threshold. The drop MP1 needs with no load does follow it and is smallest fast and hot. At ff_hot
the output draws about 9.7 uA without the catch, which MP1 carries 0.337 V below VIN, 6 mV from the
drop where the catch already passed 64 nA. Each 33 mV of drop changes the catch current about
e-fold at 105 C.

The kit gives the hv PMOS a threshold sigma of 4.5 mV for 1 um2 of gate: 3.2 mV for XMPR at 1 um by
2 um (2.3 mV at 2 um by 2 um), 4.5 mV for XMCATCH and 0.4 mV for MP1. Six seeds of the mismatch models at tt, 3.3 V and 105 C with no load and
code 16 (the same deck, schematic, scratch runs under build/study/mc_tt105) gave these spreads:

| quantity | XMPR 1 um by 2 um | XMPR 2 um by 2 um |
|---|---|---|
| catch_ref below VIN | 0.886 to 0.922 V | 0.780 to 0.806 V |
| gate_small below VIN | 0.367 to 0.372 V | 0.366 to 0.372 V |
| XMCATCH current | 13.5 to 28.4 nA | 1.4 to 2.5 nA |

catch_ref alone spread over 36 mV in six seeds (26 mV at the new size), with XMNR's current in it,
while the drop MP1 needs moved by 5 mV, so the catch pair sets the spread. While the catch holds VOUT, the no-load
error follows its current, so every draw of the pair moved the no-load reading by several mV, on
top of the load-dependent offset described in the note on mismatch sample 4.

## Attempt 3

With XMPR at 2 um by 2 um, which puts catch_ref 113 mV closer to VIN at ff_hot (0.751 V), the catch
passed 7.0 nA there with no load and 1.7 nA at tt and 105 C, far from the shunt mode. The release
still needs the catch: after the 20 to 0 mA release at tt the amplifier lifts gate_small only to
0.23 V below VIN, where its PMOS cascode and mirror are in triode, and the catch passes about 15 nA
there. XMPR at 4 um by 1 um (catch_ref 0.579 V below VIN) left the catch off in the release too, and
recovery then rested on the divider alone. The discharge mirror was made faster to keep the
release as before, with XMRD 0.3 um by 0.45 um and XMRO 60 um by 0.45 um (1:200). Its gate area is
small, so the few nA of the catch charge it quickly. The release figures are in the note on the
release recovery.

| attempt | change | figure | corner | run | netlist |
|---|---|---|---|---|---|
| 1 | XMRO 100 um by 1 um (1:100) | vout_accuracy_high 1.2148 V | ff_hot | build/runs/acc_ff_a1 | schematic |
| 2 | with the changes of the note on the release recovery (XMRO 50 um by 0.45 um, XMRD 0.5 um by 0.45 um, 1:100, XMPB3 1 um by 8 um) and the 3 um cascodes, later undone | vout_accuracy_high 1.2141 V | ff_hot | build/runs/final_acc_ff_hot | schematic |
| 2 | the same without the 3 um cascodes | vout_accuracy_high 1.2158 V | ff_hot | build/runs/final2_acc_ff_hot | schematic |
| 3 | XMPR 4 um by 1 um | VOUT 1.2043 V at no load (probe), release 3.64 us at tt | ff_hot, tt | build/study/hr_ff_a1, build/runs/a1_ls_tt | schematic |
| 3 | XMPR 2 um by 2 um, XMRD 0.3 um by 0.45 um, XMRO 60 um by 0.45 um (1:200), not kept | vout_accuracy_high 1.2057 V | ff_hot | build/runs/d_acc_ff | schematic |

With these sizes and both drawn cells extracted, the benches gave the figures below (runs
build/runs/f_*). The earlier design's figures are in parentheses, from the runs build/runs/h_* and,
for the supply rejection, v3_psrr.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout_accuracy_high | 1.2054 V (1.2081 V) | 1.2051 V (1.2053 V) | 1.2057 V (1.2188 V) |
| vout_accuracy_low | 1.1969 V (1.1969 V) | 1.1980 V (1.1980 V) | 1.1950 V (1.1950 V) |
| load regulation | 0.22 mV/mA (0.24 mV/mA) | 0.14 mV/mA (0.14 mV/mA) | 0.36 mV/mA (1.01 mV/mA) |
| release_settle_us | 2.749 us (2.738 us) | 2.695 us (2.895 us) | 4.522 us (4.630 us) |
| release_peak_v | 1.3252 V (1.3252 V) | 1.3092 V (1.3092 V) | 1.3607 V (1.3608 V) |
| psrr_noload_db | 59.03 dB (59.0 dB) | | 42.93 dB (38.94 dB) |

The row was met at ff_hot. Over ten mismatch samples at tt the high reading reached 1.2198 V and the
low one 1.1808 V, both outside their rows, from the load-dependent offset of those samples' draws.
The note on mismatch sample 4 shows that the earlier sizes miss with the same draws too. Both
mismatch rows were met in the clean-clone run with the earlier sizes and their own draws, and a row
once met must not be missed, so attempt 3 was not kept and lovar_ea stays at its earlier sizes. The
offset that moves with load has to come down before the catch change can go in.

## Undone

With attempt 2 in place the accuracy bench over mismatch read 1.2270 V at tt sample 4 (limit 1.218 V,
met at 1.2135 V before), from 1.218 to 1.227 V at no load at every temperature and supply, against
1.1965 V at 1 mA (run build/runs/c_acc_mc, extracted, together with the lovar_pass changes of the
notes on dropout reach and handover time). That sample's untrimmed VOUT was 1.1655 V, so it was
trimmed up seven codes. Because the mismatch row had been met, attempt 2 was undone and lovar_ea went
back to its earlier sizes.
