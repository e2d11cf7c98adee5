lovar start-up from enable and from the supply, 1 mA, middle code
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16 iload=1m
.options method=trap trtol=1 reltol=1e-4

* start-up from enable, VIN present
vin_en VIN_EN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 5u 0 5.01u {dvdd})
xpins_en VREF_EN DVDD EN_EN T4_EN T3_EN T2_EN T1_EN T0_EN en_pulse pins
xen VIN_EN 0 VOUT_EN VREF_EN DVDD EN_EN T4_EN T3_EN T2_EN T1_EN T0_EN lovar
cl_en VOUT_EN 0 100p
iload_en 0 load_en {iload/10}
xload_en VOUT_EN load_en load_sink

* start-up from a VIN ramp, EN high
vin_ramp VIN_RAMP 0 pwl(0 0 5u 0 15u {vdd})
ven_high en_high 0 pwl(0 0 1u {dvdd})
xpins_ramp VREF_RAMP DVDD EN_RAMP T4_RAMP T3_RAMP T2_RAMP T1_RAMP T0_RAMP en_high pins
xramp VIN_RAMP 0 VOUT_RAMP VREF_RAMP DVDD EN_RAMP T4_RAMP T3_RAMP T2_RAMP T1_RAMP T0_RAMP lovar
cl_ramp VOUT_RAMP 0 100p
iload_ramp 0 load_ramp {iload/10}
xload_ramp VOUT_RAMP load_ramp load_sink

.control
save v(VOUT_EN) v(VOUT_RAMP) @n.xen.xbias.xmref.nsg13_hv_nmos[ids] @n.xramp.xbias.xmref.nsg13_hv_nmos[ids]
tran 50n 160u uic

* settled value after enable
meas tran vout_v avg v(VOUT_EN) from=150u to=160u
let err_en = abs(v(VOUT_EN)/vout_v - 1)
meas tran t_en_end when err_en=0.01 cross=last
let t_en_us = (t_en_end - 5u)*1e6
let final_en = err_en[length(err_en)-1]
if final_en > 0.01
  let t_en_us = 1000
end

* settled value after the supply ramp
meas tran vout_ramp_v avg v(VOUT_RAMP) from=150u to=160u
let err_ramp = abs(v(VOUT_RAMP)/vout_v - 1)
meas tran t_vin_end when err_ramp=0.01 cross=last
let t_vin_us = (t_vin_end - 5u)*1e6
let final_ramp = err_ramp[length(err_ramp)-1]
if final_ramp > 0.01
  let t_vin_us = 1000
end

* extremes of both runs
meas tran peak_en max v(VOUT_EN)
meas tran peak_ramp max v(VOUT_RAMP)
meas tran min_en min v(VOUT_EN)
meas tran min_ramp min v(VOUT_RAMP)
let vout_peak_v = peak_en
if peak_ramp > peak_en
  let vout_peak_v = peak_ramp
end
let vout_min_v = min_en
if min_ramp < min_en
  let vout_min_v = min_ramp
end

* reference current after either start-up
let iref_en = @n.xen.xbias.xmref.nsg13_hv_nmos[ids]
let iref_ramp = @n.xramp.xbias.xmref.nsg13_hv_nmos[ids]
let iref_ua = abs(iref_en[length(iref_en)-1])*1e6
if abs(iref_ramp[length(iref_ramp)-1])*1e6 < iref_ua
  let iref_ua = abs(iref_ramp[length(iref_ramp)-1])*1e6
end

echo "vout_v = $&vout_v"
echo "t_en_us = $&t_en_us"
echo "t_vin_us = $&t_vin_us"
echo "vout_peak_v = $&vout_peak_v"
echo "vout_min_v = $&vout_min_v"
echo "iref_ua = $&iref_ua"
.endc
.end
