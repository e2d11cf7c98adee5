lovar_bias lockout thresholds from a slow VIN sweep
.include spice/lovar.spice
.options method=trap reltol=1e-4

vin vin 0 pwl(0 0 10u 2.0 40u 2.0 140u 0.8 240u 2.0)
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src DVDD 1k
ven en_src 0 {dvdd}
ren en_src EN 1k
vref vref_src 0 0.6
rref vref_src VREF 10k

xdut vin 0 DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare bias_sense threshold
+ lovar_bias

xea bias_ea bias_ea 0 0 sg13_hv_nmos w=2u l=2u
xshift bias_shift bias_shift 0 0 sg13_hv_nmos w=2u l=2u
xcompare bias_compare bias_compare 0 0 sg13_hv_nmos w=2u l=2u
xthreshold threshold threshold vin vin sg13_hv_pmos w=2u l=4u

.control
save v(vin) v(enable_vin) v(xdut.uvlo_ok)
tran 20n 240u 0 100n
let enable_excess = v(enable_vin) - 0.5*v(vin)
let uvlo_excess = v(xdut.uvlo_ok) - 0.5*v(vin)
meas tran t_enable_fall when enable_excess=0 fall=1 from=40u
meas tran t_enable_rise when enable_excess=0 rise=1 from=140u
meas tran t_uvlo_fall when uvlo_excess=0 fall=1 from=40u
meas tran t_uvlo_rise when uvlo_excess=0 rise=1 from=140u
let enable_fall_v = 2.0 - 1.2*(t_enable_fall - 40e-6)/100e-6
let enable_rise_v = 0.8 + 1.2*(t_enable_rise - 140e-6)/100e-6
let uvlo_fall_v = 2.0 - 1.2*(t_uvlo_fall - 40e-6)/100e-6
let uvlo_rise_v = 0.8 + 1.2*(t_uvlo_rise - 140e-6)/100e-6
echo "enable_fall_v = $&enable_fall_v"
echo "enable_rise_v = $&enable_rise_v"
echo "uvlo_fall_v = $&uvlo_fall_v"
echo "uvlo_rise_v = $&uvlo_rise_v"
.endc
.end
