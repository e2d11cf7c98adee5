lovar_bias threshold loop: tracking after enable and a 0.2 V VIN step
.include spice/lovar.spice
.options method=trap reltol=1e-4

vin vin 0 pwl(0 {vdd} 30u {vdd} 30.01u {vdd+0.2})
vdvdd dvdd_src 0 pwl(0 0 10n {dvdd})
rdvdd dvdd_src DVDD 1k
ven en_src 0 pwl(0 0 10n {dvdd})
ren en_src EN 1k
vref vref_src 0 0.6
rref vref_src VREF 10k

xdut vin 0 DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare bias_sense threshold
+ lovar_bias

xea bias_ea bias_ea 0 0 sg13_hv_nmos w=2u l=2u
xshift bias_shift bias_shift 0 0 sg13_hv_nmos w=2u l=2u
xcompare bias_compare bias_compare 0 0 sg13_hv_nmos w=2u l=2u
vth th_diode threshold 0
xthreshold th_diode th_diode vin vin sg13_hv_pmos w=2u l=4u

.control
save i(vth) v(reference_soft) v(enable_vin)
tran 2n 34u 0 10n

* error against reference_soft over the nominal 1.5 MOhm, 1 and 2 us after enable
meas tran t_enable when v(enable_vin)=1 rise=1
let error = i(vth) - v(reference_soft)/1.5e6
let t_1us = t_enable + 1e-6
let t_2us = t_enable + 2e-6
meas tran error_1us find error at=$&t_1us
meas tran error_2us find error at=$&t_2us
let error_1us_na = 1e9*error_1us
let error_2us_na = 1e9*error_2us

* settling after the VIN step at 30 us
meas tran before find i(vth) at=29.9u
meas tran late_max max i(vth) from=30.3u to=33u
meas tran late_min min i(vth) from=30.3u to=33u
let settle_ppm = 1e6*(late_max - late_min)/before
let before_ua = 1e6*before
echo "error_1us_na = $&error_1us_na"
echo "error_2us_na = $&error_2us_na"
echo "before_ua = $&before_ua"
echo "settle_ppm = $&settle_ppm"
.endc
.end
