lovar_pass in the large state: gate_small to gate_large transfer of the drive path
.include spice/lovar.spice

xdut vin 0 vout gate_small gate_large sense_small_drain sense_large_drain sense threshold bias_shift bias_compare enable_vin enable_vin_n lovar_pass
vsense_small sense_small_drain 0 1.2
vsense_large sense_large_drain 0 1.2

vvin vin 0 {vdd}
vout vout 0 1.2
* gate levels are set for the tt corner
vgate gate_small 0 dc 1.48 ac 1
ren enable_vin vin 1k
renn enable_vin_n 0 1k
ishift vin bias_shift 0.5u
icompare vin bias_compare 0.5u
ithreshold threshold 0 0.4u

* sense held above switch-in, so large_on stays high
isense sense 0 3u

.control
set num_threads=1
foreach gate 1.48 1.52
  alter vgate dc=$gate
  op
  let i_pass_ma = 1e3 * abs(@n.xdut.xmp1.nsg13_hv_pmos[ids] + 8 * @n.xdut.xmp2a.nsg13_hv_pmos[ids])
  echo "i_pass_ma = $&i_pass_ma"
  ac dec 20 1k 1g
  let gain = mag(v(gate_large))
  let gain_dc = gain[0]
  let gain_pole = gain_dc / sqrt(2)
  echo "gain_dc = $&gain_dc"
  meas ac pole_hz when gain=gain_pole fall=1
end
.endc

.end
