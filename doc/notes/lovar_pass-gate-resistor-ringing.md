# lovar_pass: VOUT rang at 10 MHz after a step from no load with an ideal sink

The load-step bench's settled edges used the compliant NMOS-mirror sink, whose current moves with VOUT
by about 2 mS at 20 mA. With an ideal current sink, the specification's load, the 0 to 20 mA edge
(1 us) from a no load held since start-up read 311.5 mV at ss, VIN 3.3 V, -40 C (load-step bench,
signoff sim at ss_cold with the high-supply deck, lovar_ea and lovar_pass extracted, 2 ns step, state
at 500 us carried as initial conditions), 186.8 mV at ss_cold and 71.5 mV on the 1 to 20 mA edge. A
start from the operating point did not solve without nodesets; with the 500 us state as nodesets it
read 311.5 mV as well. A figure of 868 mV from an operating point found by other means was not
reproduced here.

## Probed

Scratch decks, ss, VIN 3.3 V, -40 C, extracted lovar_ea and lovar_pass, 2 ns step, edge at 2 us.

- gate_small fell from 2.685 V to 2.06 V while VOUT dipped to 1.085 V; the comparator released MP2
  only at 2.204 us, when MP1 carried about 5 mA. The excess mirror then drives MP2 at eight times MP1's
  current less about 16.6 mA, far above the 6 mA that the load had reached, and VOUT rose to 1.34 V.
- From there VOUT rang at 9 to 12 MHz between 0.9 and 1.46 V for about 1 us, with gate_small swinging
  2.0 to 2.3 V and gate_large almost still. At each peak the slew assist's pull_gate fell from VIN by
  0.3 to 0.85 V and pulled gate_small up, which fed the ringing.
- With lovar_slew_assist emptied, the same deck read 329.7 mV (first peak 1.51 V, ringing for about
  1 us); at 3.3 V and 27 C 183.4 mV. So the ringing is the loop's own; the assist made it worse.
- With the schematic lovar_pass in place of the extracted one the overshoot was gone: 124.4 mV with
  both cells from schematics, 143.2 mV with lovar_ea extracted, 206.1 mV with only lovar_pass
  extracted. With the kit's pre-layout overlap caps on the extracted devices (pre_layout=1) it read
  170.1 mV. The margin was thin, and the drawn cell's capacitances decided it.

## Cause

MP2 takes eight times MP1's share behind the pole of XRF and MP2's 5 pF, which sat near 1 MHz with
30 kOhm. Near 10 MHz that path's current lags the gate by almost 90 degrees with a gain of about 0.7 of
MP1's, so across the 100 pF it acts like an inductance, and the loop rings there unless the load damps
it. The compliant sink did; an ideal sink does not. The note on the large-state oscillation had put
the pole between the crossover and the load pole as a compromise; this case showed the compromise
with too little margin.

## Attempts

| attempt | where | result |
|---|---|---|
| 1. The assist's kick node made the diode itself (XRK removed), so its current follows VOUT's slope, 0.5 pF, dead band four times idle | scratch, ss at 3.3 V -40 C, 3.3 V 27 C, 1.8 V -40 C | 190.3, 204.2 and 181.8 mV; the ringing stayed at 3.3 V and 27 C |
| 2. The same with 0.35 to 0.75 pF, dead band two to six times idle, gain one to three, idle doubled | scratch, the same three cases | 188.8 to 271.9 mV; every sizing read 201.7 mV or more at 3.3 V and 27 C, so the assist was left as it was |
| 3. XRF at 15, 45 and 60 kOhm, the assist as it was | scratch, the same three cases | 15 kOhm oscillated (518 to 1731 mV); 45 kOhm 120.3, 140.4 and 134.3 mV with a first peak of 1.302 V at 1.8 V; 60 kOhm 121.3, 140.4 and 135.3 mV with no overshoot |

## Fix

XRF is 60 kOhm, two rppd of 58 um in series, the second drawn above the first in its own substrate
ring; the pole of the large path sits near 0.5 MHz. The earlier note found 300 kOhm too slow on the
20 to 1 mA edge; at 60 kOhm the release peak moved by at most 2 mV and the recovery by at most
0.02 us at the three corners.

After the fix (signoff sim of each bench at each corner, lovar_ea and lovar_pass extracted, ideal sink
on the settled edges): the step row reads 157.7, 136.1 and 171.0 mV at tt, ss_cold and ff_hot, the
edge at VIN 3.3 V with ss at -40 C 121.3 mV, and the 20 mA damping 0.41, 0.51 and 0.39 (was 0.15,
0.23 and 0.14). The 0 to 20 mA edge from no load at the other crossings read 123.0 to 181.2 mV (scratch
decks, the drawn cell's extraction): ss 3.0 V and 2.5 V at -40 C 123.0 and 126.2 mV, ss 3.3 V and
1.8 V at 105 C 171.7 and 181.2 mV, ff 3.3 V and 1.8 V at 105 C 171.0 and 178.7 mV, ff at -40 C 129.0
and 138.6 mV, tt at 1.8, 2.5 and 3.3 V 151.0, 141.3 and 138.3 mV.

The cost is the handover time: gate_large follows more slowly, and MP2 carries a tenth of the load
242.5, 277.4 and 218.4 ns after the load crossed 1.2 mA (was 206, 230 and 191 ns; the row's limit is
100 ns and it was missed before).
