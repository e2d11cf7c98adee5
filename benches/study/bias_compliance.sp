lovar_bias output currents against their compliance range
.include spice/lovar.spice
.options method=trap reltol=1e-4

vin vin 0 {vdd}
vdvdd dvdd_src 0 pwl(0 0 10n {dvdd})
rdvdd dvdd_src DVDD 1k
ven en_src 0 pwl(0 0 10n {dvdd})
ren en_src EN 1k
vref vref_src 0 0.6
rref vref_src VREF 10k

xdut vin 0 DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare bias_sense threshold
+ lovar_bias

* bias_ea swept 0.3 to 1.2 V, threshold swept from VIN - 0.3 V down to 0.5 V
vea bias_ea 0 pwl(0 0.7 40u 0.7 100u 0.3 160u 1.2)
vthreshold th_source 0 pwl(0 {vdd-1} 40u {vdd-1} 100u {vdd-0.3} 160u 0.5)
vth_meter th_source threshold 0
xshift bias_shift bias_shift 0 0 sg13_hv_nmos w=2u l=2u
xcompare bias_compare bias_compare 0 0 sg13_hv_nmos w=2u l=2u

.control
save v(vin) v(bias_ea) v(threshold) i(vea) i(vth_meter)
tran 20n 160u 0 100n
let iea = i(vea)*1e6
let ith = i(vth_meter)*1e6
let t_ea_04 = 100e-6 + 60e-6*(0.4 - 0.3)/0.9
let t_ea_07 = 100e-6 + 60e-6*(0.7 - 0.3)/0.9
let t_ea_10 = 100e-6 + 60e-6*(1.0 - 0.3)/0.9
meas tran ea_04_ua find iea at=$&t_ea_04
meas tran ea_07_ua find iea at=$&t_ea_07
meas tran ea_10_ua find iea at=$&t_ea_10
let vin_wave = v(vin)
let level_high = vin_wave[0] - 0.5
let level_mid = vin_wave[0] - 1.0
meas tran threshold_high_ua find ith when v(threshold)=$&level_high fall=1 from=100u
meas tran threshold_mid_ua find ith when v(threshold)=$&level_mid fall=1 from=100u
meas tran threshold_low_ua find ith when v(threshold)=0.8 fall=1 from=100u
.endc
.end
