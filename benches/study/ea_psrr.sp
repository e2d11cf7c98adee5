lovar error amplifier supply ripple path with no load
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vsupply supply 0 pwl(0 0 1u {vdd})
vripple VIN supply sin(0 50m 10k 60u)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control 0
xload VOUT load_control load_sink

.control
save v(VIN) v(VOUT) v(xdut.gate_small) v(xdut.feedback) v(xdut.reference_soft)
+ @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] @n.xdut.xea.xmro.nsg13_hv_nmos[ids] @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids]
tran 50n 260u uic

* peak-to-peak over the last whole period
let gate_drop = v(VIN) - v(xdut.gate_small)
let offset = v(xdut.feedback) - v(xdut.reference_soft)
meas tran vin_max max v(VIN) from=160u to=260u
meas tran vin_min min v(VIN) from=160u to=260u
meas tran vout_max max v(VOUT) from=160u to=260u
meas tran vout_min min v(VOUT) from=160u to=260u
meas tran gate_max max gate_drop from=160u to=260u
meas tran gate_min min gate_drop from=160u to=260u
meas tran offset_max max offset from=160u to=260u
meas tran offset_min min offset from=160u to=260u
meas tran catch_max max @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] from=160u to=260u
meas tran catch_min min @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] from=160u to=260u
meas tran discharge_max max @n.xdut.xea.xmro.nsg13_hv_nmos[ids] from=160u to=260u
meas tran discharge_min min @n.xdut.xea.xmro.nsg13_hv_nmos[ids] from=160u to=260u
meas tran mp1_max max @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] from=160u to=260u
meas tran mp1_min min @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] from=160u to=260u
let vout_pp_uv = (vout_max - vout_min)*1e6
let psrr_db = 20*log10((vin_max - vin_min)/(vout_max - vout_min))
let gate_pp_mv = (gate_max - gate_min)*1e3
let offset_pp_uv = (offset_max - offset_min)*1e6
let catch_pp_na = (catch_max - catch_min)*1e9
let discharge_pp_ua = (discharge_max - discharge_min)*1e6
let mp1_pp_ua = (mp1_max - mp1_min)*1e6
echo "vout_pp_uv = $&vout_pp_uv"
echo "psrr_db = $&psrr_db"
echo "gate_pp_mv = $&gate_pp_mv"
echo "offset_pp_uv = $&offset_pp_uv"
echo "catch_pp_na = $&catch_pp_na"
echo "discharge_pp_ua = $&discharge_pp_ua"
echo "mp1_pp_ua = $&mp1_pp_ua"
.endc
.end
