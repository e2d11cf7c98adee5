lovar_bias alone: start-up from VIN and EN, power-down, DVDD absent and late
.include spice/lovar.spice
.options method=trap trtol=1 reltol=1e-4

* supplies and pins
* VIN ramps up at 0 and again at 100 us. DVDD is lost at 88 us and returns at 150 us, 50 us after
* the second ramp. EN drops at 40 us, returns at 50 us, and is driven high without DVDD from 130 us.
vin vin 0 pwl(0 0 10u {vdd} 92u {vdd} 93u 0 100u 0 110u {vdd})
vdut vin vin_dut 0
vdvdd dvdd_src 0 pwl(0 0 10n {dvdd} 88u {dvdd} 88.01u 0 150u 0 150.01u {dvdd})
rdvdd dvdd_src DVDD 1k
ven en_src 0 pwl(0 0 10n {dvdd} 40u {dvdd} 40.01u 0 50u 0 50.01u {dvdd} 92u {dvdd} 92.01u 0
+ 130u 0 130.01u {dvdd})
ren en_src EN 1k
vref vref_src 0 0.6
rref vref_src VREF 10k

xdut vin_dut 0 DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare bias_sense threshold
+ lovar_bias

* next stages
vea bias_ea ea_diode 0
xea ea_diode ea_diode 0 0 sg13_hv_nmos w=2u l=2u
vshift bias_shift shift_diode 0
xshift shift_diode shift_diode 0 0 sg13_hv_nmos w=2u l=2u
vcompare bias_compare compare_diode 0
xcompare compare_diode compare_diode 0 0 sg13_hv_nmos w=2u l=2u
vsense bias_sense sense_diode 0
xsense sense_diode sense_diode 0 0 sg13_hv_nmos w=2u l=2u
vthreshold threshold_diode threshold 0
xthreshold threshold_diode threshold_diode vin vin sg13_hv_pmos w=2u l=4u

* gate loads of the other blocks
cea enable_vin 0 50f
cean enable_vin_n 0 50f
csoft reference_soft 0 60f

.control
save v(reference_soft) v(enable_vin) i(vdut) i(vea) i(vshift) i(vcompare) i(vthreshold)
tran 10n 190u 0 50n

* settled after the VIN ramp, after EN returns, and after DVDD arrives late
meas tran ea_vin avg i(vea) from=35u to=40u
meas tran ea_en avg i(vea) from=82u to=87u
meas tran ea_late avg i(vea) from=185u to=190u
let iout_a = ea_vin
if ea_en < iout_a
  let iout_a = ea_en
end
if ea_late < iout_a
  let iout_a = ea_late
end
let iout_ua = 1e6*iout_a
meas tran threshold_a avg i(vthreshold) from=82u to=87u
let threshold_ua = 1e6*threshold_a
meas tran reference_soft_v avg v(reference_soft) from=82u to=87u

* soft start after EN returns at 50 us
let level_10 = 0.1*reference_soft_v
let level_90 = 0.9*reference_soft_v
meas tran t_10 when v(reference_soft)=$&level_10 rise=1 from=50u
meas tran t_90 when v(reference_soft)=$&level_90 rise=1 from=50u
let t_soft_us = 1e6*(t_90 - t_10)

* without DVDD, and 2 us after losing it
meas tran enable_lost_v max v(enable_vin) from=90u to=92u
meas tran enable_nodvdd_v max v(enable_vin) from=100u to=130u
meas tran enable_late_v max v(enable_vin) from=100u to=149.9u

* quiescent current less the sourced outputs
meas tran supply_a avg i(vdut) from=82u to=87u
meas tran shift_a avg i(vshift) from=82u to=87u
meas tran compare_a avg i(vcompare) from=82u to=87u
let iq_bias_ua = 1e6*(supply_a - ea_en - shift_a - compare_a)
meas tran off_a avg i(vdut) from=45u to=50u
let iq_off_ua = 1e6*off_a
let shift_ua = 1e6*shift_a
let compare_ua = 1e6*compare_a

echo "iout_ua = $&iout_ua"
echo "shift_ua = $&shift_ua"
echo "compare_ua = $&compare_ua"
echo "threshold_ua = $&threshold_ua"
echo "reference_soft_v = $&reference_soft_v"
echo "t_soft_us = $&t_soft_us"
echo "enable_nodvdd_v = $&enable_nodvdd_v"
echo "enable_late_v = $&enable_late_v"
echo "enable_lost_v = $&enable_lost_v"
echo "iq_bias_ua = $&iq_bias_ua"
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
