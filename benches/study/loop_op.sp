lovar loop quantities: boost, folded branch and gm at the stability bench's four loads
* Each copy is settled by a transient as in the stability bench, and the device states at its end are
* read: the boost into the ea's master diode, the output cascode's current and gm (gm_c), MP1's gm
* (gm_p) and the fold node. i_small and i_large are bench currents, a tenth of the load.
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16 i_small=113u i_large=100u
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})

.subckt settled_copy VIN DVDD en load
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 lovar
cl VOUT 0 100p
xload VOUT load load_sink
.ends settled_copy

iload_0 0 l0 dc 1n
iload_1 0 l1 pwl(0 1n 20u 1n 60u {i_small})
iload_2 0 l2 pwl(0 1n 20u 1n 21u 300u 40u 300u 50u {i_large})
iload_3 0 l3 pwl(0 1n 20u 1n 21u 2m)
x0 VIN DVDD en_pulse l0 settled_copy
x1 VIN DVDD en_pulse l1 settled_copy
x2 VIN DVDD en_pulse l2 settled_copy
x3 VIN DVDD en_pulse l3 settled_copy

.control
save v(VIN) v(x0.VOUT) v(x1.VOUT) v(x2.VOUT) v(x3.VOUT)
foreach k 0 1 2 3
  save v(x{$k}.xreg.xea.fold_b) v(x{$k}.xreg.xea.tail) v(x{$k}.xreg.xpass.large_on)
  save v(x{$k}.xreg.boost) v(x{$k}.xreg.xdynamic.boost_limit) v(x{$k}.xreg.xdynamic.boost_drain) v(x{$k}.xreg.xdynamic.boost_gate) v(x{$k}.xreg.bias_sense)
end
tran 50n 100u uic
foreach k 0 1 2 3
  let vout = v(x{$k}.VOUT)[length(time)-1]
  let boost_ua = 1e6*@n.x{$k}.xreg.xdynamic.xme.nsg13_hv_nmos[ids]
  let branch_ua = 1e6*@n.x{$k}.xreg.xea.xmnc2.nsg13_hv_nmos[ids]
  let gm_c_us = 1e6*@n.x{$k}.xreg.xea.xmnc2.nsg13_hv_nmos[gm]
  let gm_p_ms = 1e3*@n.x{$k}.xreg.xpass.xmp1.nsg13_hv_pmos[gm]
  let mp1_ma = 1e3*abs(@n.x{$k}.xreg.xpass.xmp1.nsg13_hv_pmos[ids])
  let mp2_ma = 8e3*abs(@n.x{$k}.xreg.xpass.xmp2a.nsg13_hv_pmos[ids])
  let fold_b = v(x{$k}.xreg.xea.fold_b)[length(time)-1]
  let tail = v(x{$k}.xreg.xea.tail)[length(time)-1]
  let headroom = tail - fold_b
  let large_on = v(x{$k}.xreg.xpass.large_on)[length(time)-1]
  let sense_ua = 1e6*@n.x{$k}.xreg.xdynamic.xmn0a.nsg13_hv_nmos[ids]
  let n_boost = v(x{$k}.xreg.boost)[length(time)-1]
  let n_limit = v(x{$k}.xreg.xdynamic.boost_limit)[length(time)-1]
  let n_drain = v(x{$k}.xreg.xdynamic.boost_drain)[length(time)-1]
  let n_gate = v(x{$k}.xreg.xdynamic.boost_gate)[length(time)-1]
  let n_bias = v(x{$k}.xreg.bias_sense)[length(time)-1]
  echo "copy $k nodes: sense_ua $&sense_ua boost $&n_boost boost_limit $&n_limit boost_drain $&n_drain boost_gate $&n_gate bias_sense $&n_bias"
  echo "copy $k: vout $&vout mp1_ma $&mp1_ma mp2_ma $&mp2_ma boost_ua $&boost_ua branch_ua $&branch_ua gm_c_us $&gm_c_us gm_p_ms $&gm_p_ms fold_b $&fold_b headroom $&headroom large_on $&large_on"
end
.endc
.end
