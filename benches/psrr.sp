lovar supply rejection at 10 kHz, zero load and 20 mA
* The operating point of the whole regulator is reached by a transient from power-up, and the
* rejection is read from a 50 mV ripple on VIN, correlated with 10 kHz over its last whole period.
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vsupply supply 0 pwl(0 0 1u {vdd})
vripple VIN supply sin(0 50m 10k 60u)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})

xpins_0 VREF_0 DVDD EN_0 T4_0 T3_0 T2_0 T1_0 T0_0 en_high pins
x0 VIN 0 VOUT_0 VREF_0 DVDD EN_0 T4_0 T3_0 T2_0 T1_0 T0_0 lovar
cl_0 VOUT_0 0 100p
iload_0 0 load_0 0
xload_0 VOUT_0 load_0 load_sink

xpins_1 VREF_1 DVDD EN_1 T4_1 T3_1 T2_1 T1_1 T0_1 en_high pins
x1 VIN 0 VOUT_1 VREF_1 DVDD EN_1 T4_1 T3_1 T2_1 T1_1 T0_1 lovar
cl_1 VOUT_1 0 100p
iload_1 0 load_1 pwl(0 0 20u 0 30u 2m)
xload_1 VOUT_1 load_1 load_sink

.control
save v(VIN) v(VOUT_0) v(VOUT_1) v(x1.xpass.large_on)
tran 50n 260u uic
meas tran level_full find v(x1.xpass.large_on) at=255u
let state_full = level_full/v(VIN)[length(time)-1]
echo "state_full = $&state_full"
let phase = 2*pi*10k*(time - 60u)
let s_in = v(VIN)*sin(phase)
let c_in = v(VIN)*cos(phase)
let s_0 = v(VOUT_0)*sin(phase)
let c_0 = v(VOUT_0)*cos(phase)
let s_1 = v(VOUT_1)*sin(phase)
let c_1 = v(VOUT_1)*cos(phase)
foreach name s_in c_in s_0 c_0 s_1 c_1
  meas tran i_$name integ $name from=160u to=260u
end
let a_in = sqrt(i_s_in^2 + i_c_in^2)
let a_0 = sqrt(i_s_0^2 + i_c_0^2)
let a_1 = sqrt(i_s_1^2 + i_c_1^2)
let psrr_noload_db = 20*log10(a_in/a_0)
let psrr_full_db = 20*log10(a_in/a_1)
echo "psrr_noload_db = $&psrr_noload_db"
echo "psrr_full_db = $&psrr_full_db"
.endc
.end
