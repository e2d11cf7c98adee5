lovar load steps with 1 us edges: 0-1-0, 1-20-1 and 0-20-0 mA
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_pulse pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
xload VOUT load_control load_sink

* load sequence, bench current is a tenth of the load
* edges at 60, 91, 122, 153, 184, 215, 246 and 277 us
iload 0 load_control pwl(0 0 60u 0 61u 0.1m 91u 0.1m 92u 0 122u 0 123u 0.1m 153u 0.1m 154u 2m
+ 184u 2m 185u 0.1m 215u 0.1m 216u 0 246u 0 247u 2m 277u 2m 278u 0)

.control
save v(VOUT) v(VIN) v(xdut.xpass.large_on) @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids]
tran 20n 308u uic

* deviation after each edge from the level just before it
let dev_max_mv = 0
let k = 0
foreach name 0to1_mv 1to0_mv 0to1_again_mv 1to20_mv 20to1_mv 1to0_again_mv 0to20_mv 20to0_mv
  let t_before = 60e-6 + k*31e-6 - 0.1e-6
  let t_after = t_before + 30e-6
  let k = k + 1
  meas tran level find v(VOUT) at=$&t_before
  meas tran high max v(VOUT) from=$&t_before to=$&t_after
  meas tran low min v(VOUT) from=$&t_before to=$&t_after
  let dev = (high - level)*1000
  if (level - low)*1000 > dev
    let dev = (level - low)*1000
  end
  echo "dev_$name = $&dev"
  if dev > dev_max_mv
    let dev_max_mv = dev
  end
end
echo "dev_max_mv = $&dev_max_mv"

* ea cascode branch at the end of every dwell (0, 1, 0, 1, 20, 1, 0 and 20 mA), over its no-load value
let branch = @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids]
meas tran branch_noload find branch at=59u
let branch_min = branch_noload
foreach t_read 90 121 152 183 214 245 276
  let t_at = $t_read*1e-6
  meas tran branch_level find branch at=$&t_at
  if branch_level < branch_min
    let branch_min = branch_level
  end
end
let branch_noload_ua = branch_noload*1e6
let branch_min_ua = branch_min*1e6
let branch_ratio = branch_min/branch_noload
echo "branch_noload_ua = $&branch_noload_ua"
echo "branch_min_ua = $&branch_min_ua"
echo "branch_ratio = $&branch_ratio"

* handover time on the 0 to 20 mA edge: from the load at 1.2 mA to large_on at half VIN
let t_cross = 246e-6 + 1e-6*(1.2/20)
let half = v(VIN)[length(time)-1]/2
meas tran t_on when v(xdut.xpass.large_on)=$&half rise=1 from=246u
let t_handover_ns = (t_on - t_cross)*1e9
echo "t_handover_ns = $&t_handover_ns"
.endc
.end
