# lovar_bias: threshold current lagged the soft start

The threshold loop was first compensated with 0.49 pF at its output. The OTA's 0.25 uA tail slews that node at
about 0.5 V/us from its clamped state, so after enable the threshold current stayed near zero for 1.4 us at tt and
2.2 us at ss_cold, while reference_soft rose past 0.2 V (bias bench waveforms, schematic). During that
time the handover comparator in lovar_pass would see no threshold at all. The capacitor is now 54 fF. In the study
deck bias_threshold (schematic), a 0.2 V step on VIN leaves the current within 0.2% of its value from 0.3 us after
the step at tt, ss_cold and ff_hot, and 1 us after enable the current is within 6 nA of reference_soft / 1.5 MOhm
at tt.
