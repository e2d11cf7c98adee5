lovar production trim at 27 C, 2.5 V and 1 mA: VOUT at the middle code, then every code
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.include benches/lib/trim_steps.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u 2.5)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN unused4 unused3 unused2 unused1 unused0 en_high pins
xsteps TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_steps
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control 0.1m
xload VOUT load_control load_sink

.control
option temp=27
save v(VOUT)
tran 50n 168u uic
meas tran untrimmed avg v(VOUT) from=38u to=39.5u
let vout_untrimmed_v = untrimmed
echo "vout_untrimmed_v = $&vout_untrimmed_v"

* the code nearest 1.200 V, each read at the end of its 4 us
let trim_code = 16
let vout_trimmed_v = untrimmed
let best = abs(untrimmed - 1.2)
let c = 0
while c < 32
  let t_read = 40e-6 + c*4e-6 + 2.8e-6
  let t_end = t_read + 1e-6
  meas tran level avg v(VOUT) from=$&t_read to=$&t_end
  if abs(level - 1.2) < best
    let best = abs(level - 1.2)
    let trim_code = c
    let vout_trimmed_v = level
  end
  let c = c + 1
end
echo "trim_code = $&trim_code"
echo "vout_trimmed_v = $&vout_trimmed_v"
.endc
.end
