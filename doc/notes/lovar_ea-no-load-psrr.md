# lovar_ea: supply rejection with no load at ff_hot

The psrr bench read 38.94 dB at 10 kHz with no load at ff_hot (limit 40 dB, extracted), against
59.0 dB at tt. Five sizes of the cascode bias diode XMNB3 are recorded in the note on the fold node
bias, and none met both this row and regulation at 20 mA.

The path from VIN to VOUT was probed with the bench's 50 mV ripple at 10 kHz, no load and code 16
(benches/study/ea_psrr.sp, schematic, peak-to-peak over the last whole period):

| quantity | XMPR 1 um by 2 um | XMPR 2 um by 2 um |
|---|---|---|
| VOUT ripple | 1139 uV | 722 uV |
| rejection | 38.87 dB | 42.83 dB |
| feedback less reference | 568 uV | 360 uV |
| drop from VIN to gate_small | 0.39 mV | 0.48 mV |
| XMCATCH current | 2.46 nA | 0.28 nA |
| VOUT discharge | 55 nA | 43 nA |
| MP1 current | 45 nA | 25 nA |

With no load at ff_hot the release catch held VOUT as a shunt regulator of low gain (see the note
on VOUT with no load). The ripple current that reaches the output then had to be taken up by the
catch's discharge mirror, whose gain from the amplifier's input is that of the amplifier's
transconductance times the mirror ratio, so the error ripple was large. With the catch kept off at
no load the loop through MP1 held VOUT, the error ripple fell by 4 dB and the row was met without a
change of XMNB3. The gate drop's own ripple rose slightly, and how the remaining ripple divides
between MP1, the parked MP2 and the discharge was not probed further.

| attempt | change | psrr_noload_db | corner | run | netlist |
|---|---|---|---|---|---|
| 1 | XMPR 2 um by 2 um, XMRD 0.3 um by 0.45 um, XMRO 60 um by 0.45 um (the no-load fix) | 42.83 dB (38.88 dB before) | ff_hot | build/runs/d_psrr_ff (build/runs/b_psrr_ff) | schematic |
| 1 | the same | 42.93 dB (38.94 dB before), 59.03 dB at tt | ff_hot | build/runs/f_psrr_ff_hot, build/runs/f_psrr_tt | extracted |

The change is attempt 3 of the note on VOUT with no load, which was not kept because of the mismatch
rows, so the row stays missed at 38.94 dB.
