lovar breakup criterion: one full-size pass device driven by the error amplifier
.include benches/lib/load.spice
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven enable_vin 0 {vdd}
venn enable_vin_n 0 0
vref vref_src 0 0.6
rref vref_src reference_soft 10k
ibias VIN bias_ea 1u
xea VIN 0 VOUT feedback reference_soft gate bias_ea boost enable_vin enable_vin_n lovar_ea
xdivider VIN 0 DVDD VOUT feedback 0 0 0 0 DVDD lovar_divider

* MP1 and MP2 as one device, 136 fingers of the 20 um unit
xpass VOUT gate VIN VIN sg13_hv_pmos w=2720u l=0.4u ng=136
cl VOUT 0 100p
xload VOUT load_control load_sink

* 0.1 to 20 mA steps from zero load, 1 us edges, 40 us dwell (bench current is a tenth)
iload 0 load_control pwl(0 0
+ 30u 0 31u 10u 70u 10u 71u 0
+ 110u 0 111u 20u 150u 20u 151u 0
+ 190u 0 191u 50u 230u 50u 231u 0
+ 270u 0 271u 100u 310u 100u 311u 0
+ 350u 0 351u 200u 390u 200u 391u 0
+ 430u 0 431u 500u 470u 500u 471u 0
+ 510u 0 511u 1m 550u 1m 551u 0
+ 590u 0 591u 2m 630u 2m 631u 0)

.control
save v(VOUT)
tran 50n 670u
compose sizes values 0.1 0.2 0.5 1 2 5 10 20
let k = 0
foreach step 0p1 0p2 0p5 1 2 5 10 20
  let size = sizes[k]
  let t_up = 30e-6 + k*80e-6
  let t_down = t_up + 40e-6
  let t_end = t_up + 80e-6
  let k = k + 1
  meas tran level find v(VOUT) at=$&t_up
  meas tran low min v(VOUT) from=$&t_up to=$&t_down
  meas tran high max v(VOUT) from=$&t_down to=$&t_end
  let dev = level - low
  if high - level > dev
    let dev = high - level
  end
  let dev_mv = dev*1000
  let criterion = dev_mv/size
  echo "dev_$step = $&dev_mv"
  echo "bc_$step = $&criterion"
end
.endc
.end
