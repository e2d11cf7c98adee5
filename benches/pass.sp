lovar_pass alone: pass devices, handover comparator and gate_large drive
.include spice/lovar.spice

xdut vin 0 vout gate_small gate_large sense_small_drain sense_large_drain sense threshold bias_shift bias_compare enable_vin enable_vin_n lovar_pass
vsense_small sense_small_drain 0 1.2
vsense_large sense_large_drain 0 1.2

vvin vin 0 {vdd}
vout vout_force 0 1.2
rout vout_force vout 1

* gate_small from a source impedance
vgate gate_drive 0 0.3
rgate gate_drive gate_small 100k

* enable at VIN level
ven enable_drive 0 {vdd}
ren enable_drive enable_vin 1k
renn enable_vin_n 0 1k

* bias currents into the pins
ishift vin bias_shift 0.5u
icompare vin bias_compare 0.5u
ithreshold vin threshold_diode 0.4u
xmt1 threshold_diode threshold_diode 0 0 sg13_hv_nmos w=2u l=2u
xmt2 threshold threshold_diode 0 0 sg13_hv_nmos w=2u l=2u

* a copy of MP2 on its terminal voltages: the drawn cell joins MP1 and MP2 at VOUT, so MP2's share
* is read from the copy and MP1's is the rest
erep_gate rep_gate 0 gate_large 0 1
erep_out rep_out 0 vout 0 1
vrep_mp2 rep_drain rep_out 0
xrep_mp2 rep_drain rep_gate vin vin sg13_hv_pmos w=2560u l=0.4u ng=128

* sense current through a kit NMOS mirror
* slow ramp up and down for the thresholds, then a 20 uA/us ramp for the decision time
isense vin sense_diode pwl(0 0.3u 2u 0.3u 14u 1.5u 16u 1.5u 28u 0.3u 30u 0.3u 30.1u 2.3u)
xms1 sense_diode sense_diode 0 0 sg13_hv_nmos w=2u l=2u
xms2 sense sense_diode 0 0 sg13_hv_nmos w=2u l=2u

.save v(gate_large) v(xdut.large_on) v(gate_small) v(gate_drive) v(sense) i(vout) i(vrep_mp2)
+ @n.xms2.nsg13_hv_nmos[ids]

.csparam vin_level={vdd}

.control
set num_threads=1

* MP1 ceiling with MP2 parked
set vin_v = "$&vin_level"
alter vout 1.0
op
let i_small = abs(i(vout))
let i_small_max_ma = i_small * 1e3
echo "i_small_max_ma = $&i_small_max_ma"

* gate_small where MP1 alone carries 1.2 mA
* the parked array is read at the end of the sweep, with gate_small at VIN, because a
* separate operating point there does not converge at ss_cold
alter vout 1.2
dc vgate 0.2 $vin_v 5m
let i_mp1 = abs(i(vout))
meas dc gate_switch_in find v(gate_drive) when i_mp1=1.2m fall=1
let i_off = abs(i(vout))
let ioff_ua = i_off[length(i_off) - 1] * 1e6
echo "ioff_ua = $&ioff_ua"
alter vgate $&gate_switch_in

tran 2n 30.3u
let half = $vin_v / 2
let i_sense = abs(@n.xms2.nsg13_hv_nmos[ids])
let i_mp2 = abs(i(vrep_mp2))
let i_mp1 = abs(i(vout)) - i_mp2

* thresholds from the slow ramp
meas tran t_in when v(xdut.large_on)=half rise=1
meas tran t_out when v(xdut.large_on)=half fall=1
meas tran i_in find i_sense at=t_in
meas tran i_out find i_sense at=t_out
let i_switch_in_ua = i_in * 1e6
let i_switch_out_ua = i_out * 1e6
let ratio = i_in / i_out
echo "i_switch_in_ua = $&i_switch_in_ua"
echo "i_switch_out_ua = $&i_switch_out_ua"
echo "ratio = $&ratio"

* release: gate_large falls from VIN toward the clamp level
let t_settled = t_in + 1.5u
meas tran gate_settled find v(gate_large) at=t_settled
let level_20 = $vin_v - 0.2 * ($vin_v - gate_settled)
let level_80 = $vin_v - 0.8 * ($vin_v - gate_settled)
meas tran t_20 when v(gate_large)=level_20 fall=1
meas tran t_80 when v(gate_large)=level_80 fall=1
let slew_v_per_us = 0.6 * ($vin_v - gate_settled) / (t_80 - t_20) * 1e-6
echo "slew_v_per_us = $&slew_v_per_us"
meas tran i_mp1_release find i_mp1 at=t_settled
meas tran i_mp2_release find i_mp2 at=t_settled
let i_mp2_release_pct = 100 * i_mp2_release / i_mp1_release
echo "i_mp2_release_pct = $&i_mp2_release_pct"

* decision time on the fast ramp
meas tran t_cross when i_sense=i_in rise=1 td=30u
meas tran t_decided when v(xdut.large_on)=half rise=1 td=30u
let t_decide_ns = (t_decided - t_cross) * 1e9
echo "t_decide_ns = $&t_decide_ns"
.endc

.end
