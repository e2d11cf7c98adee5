* lovar: capacitorless 1.2 V LDO, top level

.subckt lovar VIN VSS VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VIN VSS DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare bias_sense threshold
+ lovar_bias
xea VIN VSS VOUT feedback reference_soft gate_small bias_ea boost enable_vin enable_vin_n
+ lovar_ea
xdynamic VIN VSS VOUT sense_small_drain sense_large_drain bias_sense boost sense enable_vin
+ lovar_dynamic_bias
xpass VIN VSS VOUT gate_small gate_large sense_small_drain sense_large_drain sense threshold bias_shift bias_compare enable_vin enable_vin_n
+ lovar_pass
xdivider VIN VSS DVDD VOUT feedback TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ lovar_divider
xassist VIN VSS VOUT gate_small boost
+ lovar_slew_assist
.ends lovar
