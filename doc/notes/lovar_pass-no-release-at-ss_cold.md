# lovar_pass: MP2 is never released at ss_cold

In the sign-off run on the schematics, the comparator did not switch MP2 in at ss_cold (1.8 V,
-40 C) on any bench. The loadstep and handover benches found no switch-in, so MP1 alone carried the
load: dropout read 1565 mV at 20 mA, PSRR at 20 mA 0.98 dB and the lowest trimmed VOUT 1.176 V.
The stability and ringing benches stopped because their loads are set from the switch-in they
search for. At tt and ff_hot the same benches switch in at 1.39 mA.

The cause has not been found yet. Nothing was simulated at ss_cold after the run. Candidates to
check first are the comparator's trip point, which sits about 0.6 V below VIN (a large share of a
1.8 V supply), and the sense cascode's headroom to VOUT at -40 C. The fix is open, and every row
it blocks stands in signoff/pending.
