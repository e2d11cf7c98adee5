# Switch-in and switch-out of the large pass device on a slow load ramp, for the ringing and
# stability benches

namespace eval handover {}

# One regulator at code 16 on a ramp of 0.3 to 3 to 0.3 mA over 200 us (the bench current is a
# tenth), alone in its deck. ENABLE is the source of the enable pin. Returns i_on_ma and i_off_ma,
# the loads where large_on crosses half of VIN going up and going down.
proc handover::thresholds {folder header netlist root {enable "pwl(0 0 1u {dvdd})"}} {
    set deck [ngspice::head "lovar handover thresholds on a slow ramp" $header $netlist $root \
        ".param code=16" \
        ".options method=trap trtol=1 reltol=1e-4"]
    append deck "
vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_source 0 $enable
" {
xpins VREF DVDD EN T4 T3 T2 T1 T0 en_source pins
xs VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 lovar
cl VOUT 0 100p
iload 0 load pwl(0 30u 60u 30u 160u 300u 260u 30u)
xload VOUT load load_sink
.control
save v(VIN) v(xs.xpass.large_on)
tran 50n 270u uic
rusage all
let half = v(VIN)[length(time)-1]/2
meas tran t_on when v(xs.xpass.large_on)=$&half rise=1 from=55u
meas tran t_off when v(xs.xpass.large_on)=$&half fall=1 from=160u
let i_on_ma = 0.3 + 2.7*(t_on - 60e-6)/100e-6
let i_off_ma = 3 - 2.7*(t_off - 160e-6)/100e-6
print i_on_ma
print i_off_ma
.endc
.end
}
    set found [ngspice::run $folder thresholds $deck {i_on_ma i_off_ma}]
    dict create i_on_ma [dict get $found i_on_ma] i_off_ma [dict get $found i_off_ma]
}
