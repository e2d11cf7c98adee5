lovar_ea alone: DC gain from feedback to gate_small

xdut VIN 0 VOUT feedback reference_soft gate_small bias_ea boost enable_vin enable_vin_n lovar_ea

vvin VIN 0 {vdd}
vout VOUT 0 1.2

* inputs at the reference level through the source impedance
vfeedback feedback_drive 0 0.6 ac 1
rfeedback feedback_drive feedback 10k
vreference reference_drive 0 0.6
rreference reference_drive reference_soft 10k

* enable at VIN level
ven enable_drive 0 {vdd}
ren enable_drive enable_vin 1k
renn enable_vin_n 0 1k

* 1 uA into bias_ea through a kit pmos mirror
ibias bias_diode 0 1u
xmb1 bias_diode bias_diode VIN VIN sg13_hv_pmos w=2u l=2u
xmb2 bias_ea bias_diode VIN VIN sg13_hv_pmos w=2u l=2u

* MP1's gate
cgate gate_small 0 5p

.csparam vin_level={vdd}

.control
set num_threads=1

* gain where MP1's gate sits 1 V below VIN
let level = vin_level - 1.0

* balance point from a DC sweep, at its last crossing, because at ss_cold single points of the sweep
* land on a second solution with gate_small high well below the balance
dc vfeedback 0.57 0.63 10u
meas dc balance when v(gate_small)=level cross=last
let offset_mv = (balance - 0.6) * 1e3
echo "offset_mv = $&offset_mv"

* gain from the sweep itself, over 0.2 V of output around that point, because an operating point at
* the balance lands on another solution at ss_cold
let level_low = level - 0.1
let level_high = level + 0.1
meas dc input_low when v(gate_small)=level_low cross=last
meas dc input_high when v(gate_small)=level_high cross=last
let span = abs(input_high - input_low)
if span < 20e-6
  echo "the output jumps across 0.2 V within two sweep steps, so it has no finite gain there"
  quit 1
end
let gain_db = db(0.2 / span)
echo "gain_db = $&gain_db"
.endc

.end
